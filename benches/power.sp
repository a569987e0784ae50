GILFI active power at M = 6 over two back-to-back slots

.param vdd=3.3 vddd=1.2
.include rig.spice

* mid-scale input; the second start is held over and runs directly after the first slot
.param t1=0.6u
vfd fd 0 {2.55 + 0}
vsleep sleep_a 0 0
vmode mode_a 0 {vddd}
vstart start_a 0 pwl(0 0 {t1} 0 {t1 + 0.1n} {vddd} {t1 + 5n} {vddd} {t1 + 5.1n} 0
+ {t1 + 100n} 0 {t1 + 100.1n} {vddd} {t1 + 105n} {vddd} {t1 + 105.1n} 0)

.save v(busy) i(vdut_a) i(vdut_d)

.control
tran 1n 2.55u 0 1n
meas tran slot_start when v(busy)=0.6 rise=1
meas tran slot_end when v(busy)=0.6 fall=1
meas tran analog_ua avg i(vdut_a) from=$&slot_start to=$&slot_end
meas tran logic_ua avg i(vdut_d) from=$&slot_start to=$&slot_end
let slots = (slot_end - slot_start) / 930n
let active_mw = 1e3 * (vdd_value * analog_ua + vddd_value * logic_ua)
print slots active_mw
.endc
.csparam vdd_value={vdd}
.csparam vddd_value={vddd}
