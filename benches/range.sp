GILFI residue range: both input ends and both sides of the first threshold

.param vdd=3.3 vddd=1.2
.include rig.spice

* Floating-diffusion levels that put the column at 1.0, 2.0, 1.49 and 1.51 V at tt (DC sweep of
* the bench pixel); the column is printed, so a shifted sample shows.
.param t1=0.6u t2=1.55u t3=2.5u t4=3.45u
vfd fd 0 pwl(0 1.984 {t2 - 150n} 1.984 {t2 - 130n} 3.171 {t3 - 150n} 3.171 {t3 - 130n} 2.564
+ {t4 - 150n} 2.564 {t4 - 130n} 2.588)
vsleep sleep_a 0 0
vmode mode_a 0 {vddd}
vstart start_a 0 pwl(0 0
+ {t1} 0 {t1 + 0.1n} {vddd} {t1 + 5n} {vddd} {t1 + 5.1n} 0
+ {t2} 0 {t2 + 0.1n} {vddd} {t2 + 5n} {vddd} {t2 + 5.1n} 0
+ {t3} 0 {t3 + 0.1n} {vddd} {t3 + 5n} {vddd} {t3 + 5.1n} 0
+ {t4} 0 {t4 + 0.1n} {vddd} {t4 + 5n} {vddd} {t4 + 5.1n} 0)

.save v(vres) v(col) v(cmp_clk) v(fin) v(xfer)

.control
tran 1n 4.45u 0 1n

* the integrator output at every strobe and at every transfer
let lowest = 10
let highest = -10
let k = 1
while k le 24
  meas tran tstrobe when v(cmp_clk)=0.6 rise=$&k
  meas tran level find v(vres) at=$&tstrobe
  if level lt lowest
    let lowest = level
  end
  if level gt highest
    let highest = level
  end
  let k = k + 1
end
let k = 1
while k le 4
  meas tran tfin when v(fin)=0.6 fall=$&k
  meas tran column find v(col) at=$&tfin
  meas tran txfer when v(xfer)=0.6 fall=$&k
  meas tran level find v(vres) at=$&txfer
  echo conversion $&k column $&column residue $&level
  if level lt lowest
    let lowest = level
  end
  if level gt highest
    let highest = level
  end
  let k = k + 1
end
let vres_min_v = lowest - 1.0
let vres_max_v = highest - 1.0
print vres_min_v vres_max_v
.endc
