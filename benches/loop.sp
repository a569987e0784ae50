GILFI integrator loop gain in INIT, integration and transfer

.param vdd=3.3 vddd=1.2
.csparam vtop={vdd}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
von on 0 {vdd}
voff off 0 0
vclk clk 0 0

* references
vvcm vcm 0 {1.5 + 0}
vrefl vrefl 0 {1.0 + 0}
vin vin 0 {1.5 + 0}

* Each copy breaks the loop between the summing node x_* and the OTA's inverting input xt_*: the
* test signal reaches xt_* through 1 uF, and the loop returns on x_*. 1 MH from the output closes the
* loop below the sweep alone, so the OTA sits at its own operating point, and 10 GOhm holds the
* summing node. Larger values (1 F, 1 GH) left the extracted core's AC matrix so ill-conditioned
* that the loop gain changed with the sweep's step.
.include held.spice

* switch states: smp rfl cmx sx az fin fb next-stage
lb_init out_init xt_init 1e6
cb_init xt_init ac_init 1u
vt_init ac_init vcm dc 0 ac 1
rdc_init x_init vcm 1e10
xinit xt_init x_init out_init f_init on off off on off on on off on off on off off on off on
+ vin vcm vrefl clk pd pd_b vdda vddd held
lb_int out_int xt_int 1e6
cb_int xt_int ac_int 1u
vt_int ac_int vcm dc 0 ac 1
rdc_int x_int vcm 1e10
xint xt_int x_int out_int f_int off on on off off on on off off on off on on off off on
+ vin vcm vrefl clk pd pd_b vdda vddd held
lb_xfer out_xfer xt_xfer 1e6
cb_xfer xt_xfer ac_xfer 1u
vt_xfer ac_xfer vcm dc 0 ac 1
rdc_xfer x_xfer vcm 1e10
xxfer xt_xfer x_xfer out_xfer f_xfer off on off on off on off on off on off on on off on off
+ vin vcm vrefl clk pd pd_b vdda vddd held

.control
ac dec 40 1k 3g
let worst = 180
foreach phase init int xfer
  let phase_deg = 180 / pi * cph(-v(x_$phase))
  meas ac ugf when vdb(x_$phase)=0 fall=1
  meas ac phase_ugf find phase_deg at=$&ugf
  let margin = 180 + phase_ugf
  let start_deg = phase_deg[0]
  echo phase $phase loop phase at 1 kHz $&start_deg margin $&margin
  if margin lt worst
    let worst = margin
  end
end
let phase_margin_deg = worst
print phase_margin_deg
.endc
