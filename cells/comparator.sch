v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Clocked comparator} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -280 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=vref}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=ibias}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=clk}
C {opin.sym} 0 -200 0 0 {name=p6 lab=out}
C {ipin.sym} 0 -180 0 0 {name=p7 lab=pd}
C {ipin.sym} 0 -160 0 0 {name=p8 lab=pd_b}
C {ipin.sym} 0 -140 0 0 {name=p9 lab=pd_preamp}
C {ipin.sym} 0 -120 0 0 {name=p10 lab=pd_preamp_b}
C {iopin.sym} 0 -100 0 0 {name=p11 lab=vdda}
C {iopin.sym} 0 -80 0 0 {name=p12 lab=vssa}
C {iopin.sym} 0 -60 0 0 {name=p13 lab=vddd}
C {iopin.sym} 0 -40 0 0 {name=p14 lab=vssd}
T {Tail loop} 200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MB0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 220 230 0 1 {name=l2 lab=vssa}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vssa}
T {4u/2u: ibias diode, 5 uA} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l5 lab=ota_t}
C {lab_pin.sym} 520 230 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} 480 200 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 520 200 0 1 {name=l8 lab=vssa}
T {2u/2u: 2.5 uA OTA tail} 540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MB2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l9 lab=ota_s}
C {lab_pin.sym} 820 230 0 1 {name=l10 lab=ota_t}
C {lab_pin.sym} 780 200 0 0 {name=l11 lab=pd_b}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vssa}
T {2u/0.5u: opens OTA tail in power-down} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MO1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 1120 230 0 1 {name=l14 lab=ota_s}
C {lab_pin.sym} 1080 200 0 0 {name=l15 lab=rset}
C {lab_pin.sym} 1120 200 0 1 {name=l16 lab=vssa}
T {4u/2u: sense side, one unit of MO2} 1140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MO2 l=2u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l17 lab=pgate}
C {lab_pin.sym} 1420 230 0 1 {name=l18 lab=ota_s}
C {lab_pin.sym} 1380 200 0 0 {name=l19 lab=vref}
C {lab_pin.sym} 1420 200 0 1 {name=l20 lab=vssa}
T {12u/2u ng=3: 3x MO1, limits start-up overdrive to 4/3} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 200 0 0 {name=MP0 l=2u w=3u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1720 230 0 1 {name=l22 lab=pgate}
C {lab_pin.sym} 1680 200 0 0 {name=l23 lab=pgate}
C {lab_pin.sym} 1720 200 0 1 {name=l24 lab=vdda}
T {3u/2u ng=3: diode, 1.9 uA} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MP1 l=2u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 2020 230 0 1 {name=l26 lab=rset}
C {lab_pin.sym} 1980 200 0 0 {name=l27 lab=pgate}
C {lab_pin.sym} 2020 200 0 1 {name=l28 lab=vdda}
T {8u/2u ng=8: 5 uA into RS} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 200 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 2320 230 0 1 {name=l30 lab=pgate}
C {lab_pin.sym} 2280 200 0 0 {name=l31 lab=pd_b}
C {lab_pin.sym} 2320 200 0 1 {name=l32 lab=vdda}
T {1u/0.5u: parks pgate at vdda} 2340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 200 0 0 {name=RS w=0.5e-6 l=580e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 170 0 1 {name=l33 lab=rset}
C {lab_pin.sym} 2600 230 0 1 {name=l34 lab=rs_foot}
T {0.5u x 580u: 300k, vref/Rset = 5 uA} 2640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 200 0 0 {name=CS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 170 0 1 {name=l35 lab=rset}
C {lab_pin.sym} 2900 230 0 1 {name=l36 lab=vssa}
T {26u x 26u: 1 pF, dominant pole of the loop} 2940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 200 0 0 {name=MR1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l177 lab=rset}
C {lab_pin.sym} 3220 230 0 1 {name=l178 lab=vref}
C {lab_pin.sym} 3180 200 0 0 {name=l179 lab=pd}
C {lab_pin.sym} 3220 200 0 1 {name=l180 lab=vssa}
T {1u/0.5u: precharges rset to vref in power-down, so the loop starts balanced} 3240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 200 0 0 {name=MR2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l181 lab=rs_foot}
C {lab_pin.sym} 3520 230 0 1 {name=l182 lab=vssa}
C {lab_pin.sym} 3480 200 0 0 {name=l183 lab=pd_b}
C {lab_pin.sym} 3520 200 0 1 {name=l184 lab=vssa}
T {4u/0.5u: opens RS in power-down, so vref feeds no current; 400 ohm, 0.13 % of RS} 3540 240 0 0 0.2 0.2 {}
T {Preamplifier} 200 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MP3 l=2u w=20u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 220 630 0 1 {name=l38 lab=tail_src}
C {lab_pin.sym} 180 600 0 0 {name=l39 lab=pgate}
C {lab_pin.sym} 220 600 0 1 {name=l40 lab=vdda}
T {20u/2u ng=20: 2.5x MP1, 12.5 uA tail, steered by MT1/MT2} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=MI1 l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 520 630 0 1 {name=l42 lab=pre_n}
C {lab_pin.sym} 480 600 0 0 {name=l43 lab=inp}
C {lab_pin.sym} 520 600 0 1 {name=l44 lab=vdda}
T {30u/0.5u ng=6: weak inversion for gm/Id} 540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MI2 l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 820 630 0 1 {name=l46 lab=pre_p}
C {lab_pin.sym} 780 600 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 820 600 0 1 {name=l48 lab=vdda}
T {30u/0.5u ng=6: matched to MI1} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 600 0 0 {name=RL1 w=0.5e-6 l=208e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 570 0 1 {name=l49 lab=pre_n}
C {lab_pin.sym} 1100 630 0 1 {name=l50 lab=vssa}
T {0.5u x 208u: 108k, CM = 1.5 V x 1.25 RL/RS} 1140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RL2 w=0.5e-6 l=208e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 1 {name=l51 lab=pre_p}
C {lab_pin.sym} 1400 630 0 1 {name=l52 lab=vssa}
T {0.5u x 208u: matched to RL1} 1440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l53 lab=pre_p}
C {lab_pin.sym} 1720 630 0 1 {name=l54 lab=pre_n}
C {lab_pin.sym} 1680 600 0 0 {name=l55 lab=pre_p}
C {lab_pin.sym} 1720 600 0 1 {name=l56 lab=vssa}
T {1u/0.13u: clamps pre_p above pre_n} 1740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l57 lab=pre_n}
C {lab_pin.sym} 2020 630 0 1 {name=l58 lab=pre_p}
C {lab_pin.sym} 1980 600 0 0 {name=l59 lab=pre_n}
C {lab_pin.sym} 2020 600 0 1 {name=l60 lab=vssa}
T {1u/0.13u: clamps pre_n above pre_p} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 600 0 0 {name=MH1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l61 lab=pre_p}
C {lab_pin.sym} 2320 630 0 1 {name=l62 lab=hold_p}
C {lab_pin.sym} 2280 600 0 0 {name=l63 lab=pre_p}
C {lab_pin.sym} 2320 600 0 1 {name=l64 lab=vssa}
T {8u/0.45u: with MH3, holds pre_p near 1 V should the tail overshoot} 2340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 760 0 0 {name=MH3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 730 0 1 {name=l65 lab=hold_p}
C {lab_pin.sym} 2320 790 0 1 {name=l66 lab=vssa}
C {lab_pin.sym} 2280 760 0 0 {name=l67 lab=hold_p}
C {lab_pin.sym} 2320 760 0 1 {name=l68 lab=vssa}
T {8u/0.13u: second diode of the pre_p hold} 2340 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 600 0 0 {name=MH2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l69 lab=pre_n}
C {lab_pin.sym} 2720 630 0 1 {name=l70 lab=hold_n}
C {lab_pin.sym} 2680 600 0 0 {name=l71 lab=pre_n}
C {lab_pin.sym} 2720 600 0 1 {name=l72 lab=vssa}
T {8u/0.45u: matched to MH1} 2740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 760 0 0 {name=MH4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 730 0 1 {name=l73 lab=hold_n}
C {lab_pin.sym} 2720 790 0 1 {name=l74 lab=vssa}
C {lab_pin.sym} 2680 760 0 0 {name=l75 lab=hold_n}
C {lab_pin.sym} 2720 760 0 1 {name=l76 lab=vssa}
T {8u/0.13u: matched to MH3} 2740 800 0 0 0.2 0.2 {}
T {Preamplifier hold} 3000 480 0 0 0.3 0.3 {}
T {While pd_preamp is high the tail current is dumped to vssa and the pair's sources are grounded, so RL1/RL2 hold both outputs at 0 V. MP3 keeps its current, so the loop sees almost no step when the hold ends.} 3000 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 600 0 0 {name=MT1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l185 lab=tail_src}
C {lab_pin.sym} 3020 630 0 1 {name=l186 lab=tail}
C {lab_pin.sym} 2980 600 0 0 {name=l187 lab=pd_preamp}
C {lab_pin.sym} 3020 600 0 1 {name=l188 lab=vdda}
T {4u/0.45u: passes the tail to the pair, 25 mV at 12.5 uA} 3040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 600 0 0 {name=MT2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 570 0 1 {name=l189 lab=tail_src}
C {lab_pin.sym} 3320 630 0 1 {name=l190 lab=vssa}
C {lab_pin.sym} 3280 600 0 0 {name=l191 lab=pd_preamp_b}
C {lab_pin.sym} 3320 600 0 1 {name=l192 lab=vdda}
T {4u/0.45u: dumps the tail to vssa during the hold} 3340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 600 0 0 {name=MT3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l193 lab=tail}
C {lab_pin.sym} 3620 630 0 1 {name=l194 lab=vssa}
C {lab_pin.sym} 3580 600 0 0 {name=l195 lab=pd_preamp}
C {lab_pin.sym} 3620 600 0 1 {name=l196 lab=vssa}
T {1u/0.5u: grounds the pair's sources during the hold} 3640 640 0 0 0.2 0.2 {}
T {StrongARM latch} 200 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MS0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l61 lab=sa_t}
C {lab_pin.sym} 220 1030 0 1 {name=l62 lab=vssd}
C {lab_pin.sym} 180 1000 0 0 {name=l63 lab=clk}
C {lab_pin.sym} 220 1000 0 1 {name=l64 lab=vssd}
T {4u/0.13u ng=2: strobe switch} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MS1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l65 lab=sa_dp}
C {lab_pin.sym} 520 1030 0 1 {name=l66 lab=sa_t}
C {lab_pin.sym} 480 1000 0 0 {name=l67 lab=pre_p}
C {lab_pin.sym} 520 1000 0 1 {name=l68 lab=vssd}
T {4u/0.26u ng=2: input pair, offset} 540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MS2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l69 lab=sa_dn}
C {lab_pin.sym} 820 1030 0 1 {name=l70 lab=sa_t}
C {lab_pin.sym} 780 1000 0 0 {name=l71 lab=pre_n}
C {lab_pin.sym} 820 1000 0 1 {name=l72 lab=vssd}
T {4u/0.26u ng=2: matched to MS1} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l73 lab=sa_a}
C {lab_pin.sym} 1120 1030 0 1 {name=l74 lab=sa_dp}
C {lab_pin.sym} 1080 1000 0 0 {name=l75 lab=sa_b}
C {lab_pin.sym} 1120 1000 0 1 {name=l76 lab=vssd}
T {1u/0.13u: cross-coupled} 1140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l77 lab=sa_b}
C {lab_pin.sym} 1420 1030 0 1 {name=l78 lab=sa_dn}
C {lab_pin.sym} 1380 1000 0 0 {name=l79 lab=sa_a}
C {lab_pin.sym} 1420 1000 0 1 {name=l80 lab=vssd}
T {1u/0.13u: cross-coupled} 1440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1000 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l81 lab=vddd}
C {lab_pin.sym} 1720 1030 0 1 {name=l82 lab=sa_a}
C {lab_pin.sym} 1680 1000 0 0 {name=l83 lab=sa_b}
C {lab_pin.sym} 1720 1000 0 1 {name=l84 lab=vddd}
T {1u/0.13u: cross-coupled} 1740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l85 lab=vddd}
C {lab_pin.sym} 2020 1030 0 1 {name=l86 lab=sa_b}
C {lab_pin.sym} 1980 1000 0 0 {name=l87 lab=sa_a}
C {lab_pin.sym} 2020 1000 0 1 {name=l88 lab=vddd}
T {1u/0.13u: cross-coupled} 2040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l89 lab=vddd}
C {lab_pin.sym} 2320 1030 0 1 {name=l90 lab=sa_a}
C {lab_pin.sym} 2280 1000 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 2320 1000 0 1 {name=l92 lab=vddd}
T {0.5u/0.13u: reset} 2340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=MS8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l93 lab=vddd}
C {lab_pin.sym} 2620 1030 0 1 {name=l94 lab=sa_b}
C {lab_pin.sym} 2580 1000 0 0 {name=l95 lab=clk}
C {lab_pin.sym} 2620 1000 0 1 {name=l96 lab=vddd}
T {0.5u/0.13u: reset} 2640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1000 0 0 {name=MS9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 970 0 1 {name=l97 lab=vddd}
C {lab_pin.sym} 2920 1030 0 1 {name=l98 lab=sa_dp}
C {lab_pin.sym} 2880 1000 0 0 {name=l99 lab=clk}
C {lab_pin.sym} 2920 1000 0 1 {name=l100 lab=vddd}
T {0.5u/0.13u: reset} 2940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1000 0 0 {name=MS10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l101 lab=vddd}
C {lab_pin.sym} 3220 1030 0 1 {name=l102 lab=sa_dn}
C {lab_pin.sym} 3180 1000 0 0 {name=l103 lab=clk}
C {lab_pin.sym} 3220 1000 0 1 {name=l104 lab=vddd}
T {0.5u/0.13u: reset} 3240 1040 0 0 0.2 0.2 {}
T {Latch buffers} 200 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l105 lab=sa_ai}
C {lab_pin.sym} 220 1430 0 1 {name=l106 lab=vssd}
C {lab_pin.sym} 180 1400 0 0 {name=l107 lab=sa_a}
C {lab_pin.sym} 220 1400 0 1 {name=l108 lab=vssd}
T {0.5u/0.13u: buffer, equal latch load} 240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l109 lab=vddd}
C {lab_pin.sym} 520 1430 0 1 {name=l110 lab=sa_ai}
C {lab_pin.sym} 480 1400 0 0 {name=l111 lab=sa_a}
C {lab_pin.sym} 520 1400 0 1 {name=l112 lab=vddd}
T {1u/0.13u: buffer, equal latch load} 540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l113 lab=sa_bi}
C {lab_pin.sym} 820 1430 0 1 {name=l114 lab=vssd}
C {lab_pin.sym} 780 1400 0 0 {name=l115 lab=sa_b}
C {lab_pin.sym} 820 1400 0 1 {name=l116 lab=vssd}
T {0.5u/0.13u: buffer, equal latch load} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=l117 lab=vddd}
C {lab_pin.sym} 1120 1430 0 1 {name=l118 lab=sa_bi}
C {lab_pin.sym} 1080 1400 0 0 {name=l119 lab=sa_b}
C {lab_pin.sym} 1120 1400 0 1 {name=l120 lab=vddd}
T {1u/0.13u: buffer, equal latch load} 1140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MB7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l121 lab=set_b}
C {lab_pin.sym} 1420 1430 0 1 {name=l122 lab=vssd}
C {lab_pin.sym} 1380 1400 0 0 {name=l123 lab=sa_ai}
C {lab_pin.sym} 1420 1400 0 1 {name=l124 lab=vssd}
T {0.5u/0.13u: buffer} 1440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1400 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 1 {name=l125 lab=vddd}
C {lab_pin.sym} 1720 1430 0 1 {name=l126 lab=set_b}
C {lab_pin.sym} 1680 1400 0 0 {name=l127 lab=sa_ai}
C {lab_pin.sym} 1720 1400 0 1 {name=l128 lab=vddd}
T {1u/0.13u: buffer} 1740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MB9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l129 lab=reset_b}
C {lab_pin.sym} 2020 1430 0 1 {name=l130 lab=vssd}
C {lab_pin.sym} 1980 1400 0 0 {name=l131 lab=sa_bi}
C {lab_pin.sym} 2020 1400 0 1 {name=l132 lab=vssd}
T {0.5u/0.13u: buffer} 2040 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1400 0 0 {name=MB10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l133 lab=vddd}
C {lab_pin.sym} 2320 1430 0 1 {name=l134 lab=reset_b}
C {lab_pin.sym} 2280 1400 0 0 {name=l135 lab=sa_bi}
C {lab_pin.sym} 2320 1400 0 1 {name=l136 lab=vddd}
T {1u/0.13u: buffer} 2340 1440 0 0 0.2 0.2 {}
T {SR latch and output} 200 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l137 lab=vddd}
C {lab_pin.sym} 220 1830 0 1 {name=l138 lab=q}
C {lab_pin.sym} 180 1800 0 0 {name=l139 lab=set_b}
C {lab_pin.sym} 220 1800 0 1 {name=l140 lab=vddd}
T {1u/0.13u: NAND q} 240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l141 lab=vddd}
C {lab_pin.sym} 520 1830 0 1 {name=l142 lab=q}
C {lab_pin.sym} 480 1800 0 0 {name=l143 lab=qb}
C {lab_pin.sym} 520 1800 0 1 {name=l144 lab=vddd}
T {1u/0.13u: NAND q} 540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l145 lab=q}
C {lab_pin.sym} 820 1830 0 1 {name=l146 lab=nq}
C {lab_pin.sym} 780 1800 0 0 {name=l147 lab=set_b}
C {lab_pin.sym} 820 1800 0 1 {name=l148 lab=vssd}
T {1u/0.13u: NAND q} 840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=ML4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 1 {name=l149 lab=nq}
C {lab_pin.sym} 1120 1830 0 1 {name=l150 lab=vssd}
C {lab_pin.sym} 1080 1800 0 0 {name=l151 lab=qb}
C {lab_pin.sym} 1120 1800 0 1 {name=l152 lab=vssd}
T {1u/0.13u: NAND q} 1140 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=ML5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l153 lab=vddd}
C {lab_pin.sym} 1420 1830 0 1 {name=l154 lab=qb}
C {lab_pin.sym} 1380 1800 0 0 {name=l155 lab=reset_b}
C {lab_pin.sym} 1420 1800 0 1 {name=l156 lab=vddd}
T {1u/0.13u: NAND qb} 1440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1800 0 0 {name=ML6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1770 0 1 {name=l157 lab=vddd}
C {lab_pin.sym} 1720 1830 0 1 {name=l158 lab=qb}
C {lab_pin.sym} 1680 1800 0 0 {name=l159 lab=q}
C {lab_pin.sym} 1720 1800 0 1 {name=l160 lab=vddd}
T {1u/0.13u: NAND qb} 1740 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=ML7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l161 lab=qb}
C {lab_pin.sym} 2020 1830 0 1 {name=l162 lab=nqb}
C {lab_pin.sym} 1980 1800 0 0 {name=l163 lab=reset_b}
C {lab_pin.sym} 2020 1800 0 1 {name=l164 lab=vssd}
T {1u/0.13u: NAND qb} 2040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1800 0 0 {name=ML8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 1 {name=l165 lab=nqb}
C {lab_pin.sym} 2320 1830 0 1 {name=l166 lab=vssd}
C {lab_pin.sym} 2280 1800 0 0 {name=l167 lab=q}
C {lab_pin.sym} 2320 1800 0 1 {name=l168 lab=vssd}
T {1u/0.13u: NAND qb} 2340 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1800 0 0 {name=ML9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l169 lab=vddd}
C {lab_pin.sym} 2620 1830 0 1 {name=l170 lab=out}
C {lab_pin.sym} 2580 1800 0 0 {name=l171 lab=qb}
C {lab_pin.sym} 2620 1800 0 1 {name=l172 lab=vddd}
T {2u/0.13u: output inverter} 2640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1800 0 0 {name=ML10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1770 0 1 {name=l173 lab=out}
C {lab_pin.sym} 2920 1830 0 1 {name=l174 lab=vssd}
C {lab_pin.sym} 2880 1800 0 0 {name=l175 lab=qb}
C {lab_pin.sym} 2920 1800 0 1 {name=l176 lab=vssd}
T {1u/0.13u: output inverter} 2940 1840 0 0 0.2 0.2 {}
