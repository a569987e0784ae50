GILFI wake-up: a start given at power-down release against a settled conversion

.param vdd=3.3 vddd=1.2
.include rig.spice

* One release from power-down. The start comes 20 ns after it, so the timing generator holds it
* over its wake count; the second start, 1.5 us after release, gives the settled reference.
.param ta=0.3u
.param startA={ta + 20n} startC={ta + 1.5u}

vfd fd 0 {3.0 + 0}
vmode mode_a 0 {vddd}
vsleep sleep_a 0 pwl(0 {vddd} {ta} {vddd} {ta + 0.1n} 0)
vstart start_a 0 pwl(0 0
+ {startA} 0 {startA + 0.1n} {vddd} {startA + 5n} {vddd} {startA + 5.1n} 0
+ {startC} 0 {startC + 0.1n} {vddd} {startC + 5n} {vddd} {startC + 5.1n} 0)

.save v(pd) v(busy) v(xfer) v(vns) v(dout0) v(dout1) v(dout2)

.control
tran 1n 2.8u 0 1n

* release and the start of the first conversion
meas tran release_a when v(pd)=0.6 fall=1
meas tran begin_a when v(busy)=0.6 rise=1

* Vres1 + DOUT/2 of each conversion when the next stage lets go
let k = 1
while k le 2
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
    let recon_c = recon
  end
  let k = k + 1
end

* The first conversion counts if it is within the reconstruction limit of the settled one;
* otherwise only the settled start bounds the wake time, which then fails the row.
let error_a_mv = 1e3 * (recon_a - recon_c)
let wait_a = 1e6 * (begin_a - release_a)
let wake_us = 1e6 * (startC - ta)
if abs(error_a_mv) le 4
  let wake_us = wait_a
end
print error_a_mv wait_a wake_us
.endc

.csparam startC={startC}
.csparam ta={ta}
.end
