GILFI comparator: preamplifier output window over the whole input range

.param vdd=3.3 vddd=1.2
.option rshunt=1e11
.csparam vtop={vdd}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* powered, strobe held in reset
vpd pd 0 0
vpdb pd_b 0 {vdd}
vclk clk 0 0

* bias generator with the OTA's diode on its other output
xbias pd pd_b iota icmp vdda 0 bias
xmload iota iota 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

* threshold and tail reference on the VCM line
vvcm vcm_s 0 {1.5 + 0}
rvcm vcm_s vcm 100
vinp inp_s 0 1.5
rinp inp_s inp 1k

xcmp inp vcm vcm icmp clk out pd pd_b vdda 0 vddd 0 comparator
cout out 0 10f

.control
dc vinp 0 $&vtop 0.01
let pre_low = vecmin(v(xcmp.pre_p))
let pre_low_n = vecmin(v(xcmp.pre_n))
let pre_high = vecmax(v(xcmp.pre_p))
let pre_high_n = vecmax(v(xcmp.pre_n))
if pre_low_n lt pre_low
  let pre_low = pre_low_n
end
if pre_high_n gt pre_high
  let pre_high = pre_high_n
end
let pre_min_v = pre_low
let pre_max_v = pre_high
print pre_min_v pre_max_v
.endc
