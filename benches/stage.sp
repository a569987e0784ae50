GILFI stage: reset and signal levels in both modes, digital CDS

.param vdd=3.3 vddd=1.2
.include rig.spice

* conversion starts: low-noise reset, low-noise signal, fast reset, fast signal
.param t1=0.6u t2=1.6u t3=2.6u t4=3.15u tend=3.7u

* floating diffusion: reset level, then the signal level after transfer
vfd fd 0 pwl(0 3.02 {t2 - 150n} 3.02 {t2 - 130n} 2.44 {t3 - 150n} 2.44 {t3 - 130n} 3.02
+ {t4 - 150n} 3.02 {t4 - 130n} 2.44)

vsleep sleep_a 0 0
vmode mode_a 0 pwl(0 {vddd} {t3 - 50n} {vddd} {t3 - 49.9n} 0)
vstart start_a 0 pwl(0 0
+ {t1} 0 {t1 + 0.1n} {vddd} {t1 + 5n} {vddd} {t1 + 5.1n} 0
+ {t2} 0 {t2 + 0.1n} {vddd} {t2 + 5n} {vddd} {t2 + 5.1n} 0
+ {t3} 0 {t3 + 0.1n} {vddd} {t3 + 5n} {vddd} {t3 + 5.1n} 0
+ {t4} 0 {t4 + 0.1n} {vddd} {t4 + 5n} {vddd} {t4 + 5.1n} 0)

.save v(col) v(vns) v(xdut.vo) v(fin) v(xfer) v(dout0) v(dout1) v(dout2) v(xfer_h) v(vdda)
+ v(xdut.smp_h) v(xdut.rfl_h) v(xdut.rfh_h) v(xdut.cmx_h) v(xdut.sx_h) v(xdut.az_h) v(xdut.fin_h) v(xdut.fb_h) v(xdut.prf_h)
+ v(xdut.smp_hb) v(xdut.rfl_hb) v(xdut.rfh_hb) v(xdut.cmx_hb) v(xdut.sx_hb) v(xdut.az_hb) v(xdut.fin_hb) v(xdut.fb_hb) v(xdut.prf_hb)
.csparam half_vdd={vdd / 2}

.control
tran 1n 3.7u 0 1n

* sample the column at the end of INIT and the residue when the next stage lets go
* The output resistor slows the next stage on purpose, so its capacitor must have caught up with
* the OTA's output by the middle of the xfer pulse. The lag is read against the OTA's output and not
* against the end of the pulse, because the column's next step reaches the held residue through the
* open switches while the pulse lasts.
let settle_worst = 0
let k = 1
while k <= 4
  meas tran tfin when v(fin)=0.6 fall=$&k
  meas tran txon when v(xfer)=0.6 rise=$&k
  meas tran txfer when v(xfer)=0.6 fall=$&k
  meas tran colv find v(col) at=$&tfin
  meas tran resv find v(vns) at=$&txfer
  let thalf = (txon + txfer) / 2
  meas tran halfv find v(vns) at=$&thalf
  meas tran halfo find v(xdut.vo) at=$&thalf
  if abs(halfo - halfv) gt settle_worst
    let settle_worst = abs(halfo - halfv)
  end
  meas tran b0 find v(dout0) at=$&txfer
  meas tran b1 find v(dout1) at=$&txfer
  meas tran b2 find v(dout2) at=$&txfer
  let code = (b0 gt 0.6) + 2 * (b1 gt 0.6) + 4 * (b2 gt 0.6)
  let recon = resv - 1.0 + code / 2
  if k = 1
    let col1 = colv
    let recon1 = recon
  end
  if k = 2
    let col2 = colv
    let recon2 = recon
  end
  if k = 3
    let col3 = colv
    let recon3 = recon
  end
  if k = 4
    let col4 = colv
    let recon4 = recon
  end
  echo conversion $&k column $&colv code $&code residue $&resv
  let k = k + 1
end

let xfer_settling_mv = 1000 * settle_worst
print xfer_settling_mv

* the next stage lets go before fb opens, both seen at the switch gates
meas tran xfer_off when v(xfer_h)=$&half_vdd fall=1
meas tran fb_off when v(xdut.fb_h)=$&half_vdd fall=1
let xfer_lead_ns = 1e9 * (fb_off - xfer_off)
print xfer_lead_ns

* switch gates after level shifting, for the non-overlap gaps and each switch's gate skew
wrdata gates.txt v(xdut.smp_h) v(xdut.rfl_h) v(xdut.rfh_h) v(xdut.cmx_h) v(xdut.sx_h) v(xdut.az_h) v(xdut.fin_h) v(xdut.fb_h) v(xdut.prf_h)
+ v(xdut.smp_hb) v(xdut.rfl_hb) v(xdut.rfh_hb) v(xdut.cmx_hb) v(xdut.sx_hb) v(xdut.az_hb) v(xdut.fin_hb) v(xdut.fb_hb) v(xdut.prf_hb) v(vdda)

* digital CDS against the column-line step times the gain of (M+2)/2
let error_low_noise = (recon1 - recon2) / (4 * (col1 - col2)) - 1
let error_fast = (recon3 - recon4) / (1.5 * (col3 - col4)) - 1
let cds_gain_error_pct = 100 * abs(error_low_noise)
if abs(error_fast) gt abs(error_low_noise)
  let cds_gain_error_pct = 100 * abs(error_fast)
end
print error_low_noise error_fast cds_gain_error_pct
.endc
