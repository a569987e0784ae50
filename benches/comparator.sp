GILFI comparator: preamplifier output window, tail settling and decision time

.param vdd=3.3 vddd=1.2
.option rshunt=1e11
.csparam vtop={vdd}
.csparam half={vddd/2}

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

xcmp inp vcm vcm icmp clk out pd pd_b pd pd_b vdda 0 vddd 0 comparator
cout out 0 10f

* power-down lines as the stage drives them: pd falls at 0.2 us and pd_preamp 160 clock steps
* (0.4 us) later, each through a kit buffer and a level shifter
vpd_logic pd_l 0 pwl(0 {vddd} 0.2u {vddd} 0.2001u 0)
vpdp_logic pdp_l 0 pwl(0 {vddd} 0.6u {vddd} 0.6001u 0)
xb_pd pd_r pd_l vddd 0 sg13g2_buf_2
xb_pdp pdp_r pdp_l vddd 0 sg13g2_buf_2
xls_pd pd_r pd_h pd_hb vdda 0 vddd 0 lshift
xls_pdp pdp_r pdp_h pdp_hb vdda 0 vddd 0 lshift

* power-up with the input at each end, each copy with its own bias generator
vlow in_low 0 0
vhigh in_high 0 {vdd}
xbias_low pd_h pd_hb iota_low icmp_low vdda 0 bias
xmload_low iota_low iota_low 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xcmp_low in_low vcm vcm icmp_low clk out_low pd_h pd_hb pdp_h pdp_hb vdda 0 vddd 0 comparator
xbias_high pd_h pd_hb iota_high icmp_high vdda 0 bias
xmload_high iota_high iota_high 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xcmp_high in_high vcm vcm icmp_high clk out_high pd_h pd_hb pdp_h pdp_hb vdda 0 vddd 0 comparator

* balanced copy for the tail current, both inputs at VCM
xbias_bal pd_h pd_hb iota_bal icmp_bal vdda 0 bias
xmload_bal iota_bal iota_bal 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xcmp_bal vcm vcm vcm icmp_bal clk out_bal pd_h pd_hb pdp_h pdp_hb vdda 0 vddd 0 comparator

* decision time: a powered copy strobed by a kit buffer, with its input 1 mV either side of VCM
xbias_dec 0 pd_b iota_dec icmp_dec vdda 0 bias
xmload_dec iota_dec iota_dec 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vdec dec_s 0 pwl(0 1.499 155n 1.499 156n 1.501 255n 1.501 256n 1.499 355n 1.499 356n 1.501
+ 455n 1.501 456n 1.499)
rdec dec_s dec 1k
vstrobe strobe_l 0 pulse(0 {vddd} 100n 100p 100p 4.9n 100n)
xb_strobe strobe strobe_l vddd 0 sg13g2_buf_2
xcmp_dec dec vcm vcm icmp_dec strobe out_dec 0 pd_b 0 pd_b vdda 0 vddd 0 comparator
cout_dec out_dec 0 10f

.save v(xcmp.pre_p) v(xcmp.pre_n) v(xcmp_low.pre_p) v(xcmp_low.pre_n) v(xcmp_high.pre_p)
+ v(xcmp_high.pre_n) v(strobe) v(out_dec) @n.xcmp_bal.xmt1.nsg13_hv_pmos[ids]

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
let dc_min_v = pre_low
let dc_max_v = pre_high

* Take the highest output over the whole power-up, and the lowest from 0.5 us after pd falls, when
* the earliest conversion can strobe: before that the preamplifier is held with its outputs at 0 V.
tran 1n 2.2u 0 2n
meas tran peak_low_pre_p max v(xcmp_low.pre_p) from=0 to=2.2u
meas tran floor_low_pre_p min v(xcmp_low.pre_p) from=0.7u to=2.2u
meas tran peak_low_pre_n max v(xcmp_low.pre_n) from=0 to=2.2u
meas tran floor_low_pre_n min v(xcmp_low.pre_n) from=0.7u to=2.2u
meas tran peak_high_pre_p max v(xcmp_high.pre_p) from=0 to=2.2u
meas tran floor_high_pre_p min v(xcmp_high.pre_p) from=0.7u to=2.2u
meas tran peak_high_pre_n max v(xcmp_high.pre_n) from=0 to=2.2u
meas tran floor_high_pre_n min v(xcmp_high.pre_n) from=0.7u to=2.2u
let rise_max_v = max(max(peak_low_pre_p, peak_low_pre_n), max(peak_high_pre_p, peak_high_pre_n))
let settled_min_v = min(min(floor_low_pre_p, floor_low_pre_n), min(floor_high_pre_p, floor_high_pre_n))
let pre_min_v = dc1.dc_min_v
if settled_min_v lt pre_min_v
  let pre_min_v = settled_min_v
end
let pre_max_v = dc1.dc_max_v
if rise_max_v gt pre_max_v
  let pre_max_v = rise_max_v
end
print dc1.dc_min_v dc1.dc_max_v settled_min_v rise_max_v pre_min_v pre_max_v

* Tail current at the first strobe, 243 clock steps after pd falls, against its value 2 us after
* pd falls. Read it as the channel current of MT1, which passes the whole tail to the pair: the sum
* of the load voltages misses what the output holds draw, up to 6 % of the tail at ff, 85 C.
let tail_current = @n.xcmp_bal.xmt1.nsg13_hv_pmos[ids]
meas tran tail_strobe find tail_current at=0.8075u
meas tran tail_settled find tail_current at=2.2u
let tail_error_pct = 100 * abs(tail_strobe / tail_settled - 1)
print tail_strobe tail_settled tail_error_pct

* The first strobe at 100 ns only sets the latch low. The input then moves 45 ns ahead of each
* later strobe, and each must flip dcmp within its 5 ns high time, so a wrong or missing decision
* fails its measure.
* A 1 ns step limit reads the delay within 0.03 ns of a 20 ps limit at tt, in a fifth of the time.
tran 10p 0.52u 0 1n
meas tran strobe1 when v(strobe)=$&half rise=1 from=198n to=203n
meas tran strobe2 when v(strobe)=$&half rise=1 from=298n to=303n
meas tran strobe3 when v(strobe)=$&half rise=1 from=398n to=403n
meas tran strobe4 when v(strobe)=$&half rise=1 from=498n to=503n
meas tran high1 when v(out_dec)=$&half rise=1 from=198n to=205n
meas tran low2 when v(out_dec)=$&half fall=1 from=298n to=305n
meas tran high3 when v(out_dec)=$&half rise=1 from=398n to=405n
meas tran low4 when v(out_dec)=$&half fall=1 from=498n to=505n
let above_ns = 1e9 * max(high1 - strobe1, high3 - strobe3)
let below_ns = 1e9 * max(low2 - strobe2, low4 - strobe4)
let decision_ns = max(above_ns, below_ns)
print above_ns below_ns decision_ns
.endc
