GILFI integrator: capacitor ratio

.param vdd=3.3 vddd=1.2

* every switch open, OTA powered down, each floating plate held at AC ground
vdda vdda 0 {vdd}
vcm vcm 0 {1.5 + 0}
vcs xint.csb 0 dc 1.5 ac 1
vct xint.cst 0 dc 1.5
vci f 0 dc 1.5 ac 1
vcx x 0 dc 1.5
xint vcm vcm vcm vcm vcm f x x
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda 0 vdda 0 integrator

.control
ac lin 1 1meg 1meg
let cs_ff = 1e15 * abs(i(vct)) / (2 * pi * 1e6)
let cint_ff = 1e15 * abs(i(vcx)) / (2 * pi * 1e6)
let ratio_error_pct = 100 * (cint_ff / (2 * cs_ff) - 1)
print cs_ff cint_ff ratio_error_pct
.endc
