GILFI power-down current

.param vdd=3.3 vddd=1.2
.include rig.spice

* held asleep from reset on; the input sits at mid-scale
vfd fd 0 {2.55 + 0}
vsleep sleep_a 0 {vddd}
vmode mode_a 0 {vddd}
vstart start_a 0 0

.save v(pd) i(vdut_a) i(vdut_d)

.control
tran 2n 3u 0 1n
meas tran pd_level find v(pd) at=2u
meas tran vdda_avg avg i(vdut_a) from=2u to=3u
meas tran vddd_avg avg i(vdut_d) from=2u to=3u
let vdda_ua = 1e6 * vdda_avg
let vddd_ua = 1e6 * vddd_avg
print pd_level vdda_ua vddd_ua
.endc
