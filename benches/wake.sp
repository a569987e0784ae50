GILFI wake-up: conversions 0.5 us and 1.0 us after power-down release against a settled one

.param vdd=3.3 vddd=1.2
.include rig.spice

* two releases from power-down, each long enough for the bias to collapse in between
.param ta=0.5u tb=3.0u
.param startA={ta + 0.5u} startB={tb + 1.0u} startC={tb + 2.5u}
vfd fd 0 {3.0 + 0}
vmode mode_a 0 {vddd}
vsleep sleep_a 0 pwl(0 {vddd} {ta} {vddd} {ta + 0.1n} 0 {ta + 1.5u} 0 {ta + 1.5001u} {vddd}
+ {tb} {vddd} {tb + 0.1n} 0)
vstart start_a 0 pwl(0 0
+ {startA} 0 {startA + 0.1n} {vddd} {startA + 5n} {vddd} {startA + 5.1n} 0
+ {startB} 0 {startB + 0.1n} {vddd} {startB + 5n} {vddd} {startB + 5.1n} 0
+ {startC} 0 {startC + 0.1n} {vddd} {startC + 5n} {vddd} {startC + 5.1n} 0)

.save v(pd) v(busy) v(xfer) v(vns) v(dout0) v(dout1) v(dout2)

.control
tran 1n 6.5u 0 0.5n

* release times and conversion starts
meas tran release_a when v(pd)=0.6 fall=1
meas tran release_b when v(pd)=0.6 fall=2
meas tran begin_a when v(busy)=0.6 rise=1
meas tran begin_b when v(busy)=0.6 rise=2

* Vres1 + DOUT/2 of each conversion when the next stage lets go
let k = 1
while k le 3
  meas tran txfer when v(xfer)=0.6 fall=$&k
  meas tran resv find v(vns) at=$&txfer
  meas tran b0 find v(dout0) at=$&txfer
  meas tran b1 find v(dout1) at=$&txfer
  meas tran b2 find v(dout2) at=$&txfer
  let recon = resv - 1.0 + ((b0 gt 0.6) + 2 * (b1 gt 0.6) + 4 * (b2 gt 0.6)) / 2
  if k = 1
    let recon_a = recon
  end
  if k = 2
    let recon_b = recon
  end
  if k = 3
    let recon_c = recon
  end
  let k = k + 1
end

* first conversion within the reconstruction limit of the settled one
let error_a_mv = 1e3 * (recon_a - recon_c)
let error_b_mv = 1e3 * (recon_b - recon_c)
let wait_a = 1e6 * (begin_a - release_a)
let wait_b = 1e6 * (begin_b - release_b)
let wake_us = 1e6 * (startC - tb)
if abs(error_b_mv) le 4
  let wake_us = wait_b
end
if abs(error_a_mv) le 4
  let wake_us = wait_a
end
print error_a_mv error_b_mv wait_a wait_b wake_us
.endc
.csparam startC={startC}
.csparam tb={tb}
