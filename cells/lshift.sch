v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {1.2 V to 3.3 V level shifter} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=in}
C {opin.sym} 0 -180 0 0 {name=p2 lab=out}
C {opin.sym} 0 -160 0 0 {name=p3 lab=out_b}
C {iopin.sym} 0 -140 0 0 {name=p4 lab=vdda}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=vssa}
C {iopin.sym} 0 -100 0 0 {name=p6 lab=vddd}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=vssd}
T {input inverter} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core inverter, drives one HV gate} 140 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 190 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 80 220 0 0 {name=l6 lab=in}
C {lab_pin.sym} 120 250 0 1 {name=l7 lab=vssd}
C {lab_pin.sym} 120 220 0 1 {name=l8 lab=vssd}
T {cross-coupled pair} 400 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MPL l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.5u/1u: weak, so a 1.08 V gate on the pull-down wins at ss} 540 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 70 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=q}
C {lab_pin.sym} 520 130 0 1 {name=l11 lab=q_b}
C {lab_pin.sym} 520 100 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MPR l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 780 100 0 0 {name=l14 lab=q_b}
C {lab_pin.sym} 820 130 0 1 {name=l15 lab=q}
C {lab_pin.sym} 820 100 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 220 0 0 {name=MNL l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4u/0.45u: thick oxide at 1.08 V gate drive} 540 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 190 0 1 {name=l17 lab=q_b}
C {lab_pin.sym} 480 220 0 0 {name=l18 lab=in}
C {lab_pin.sym} 520 250 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 520 220 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 220 0 0 {name=MNR l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l21 lab=q}
C {lab_pin.sym} 780 220 0 0 {name=l22 lab=in_b}
C {lab_pin.sym} 820 250 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 820 220 0 1 {name=l24 lab=vssa}
T {output inverters, both driven from q} 1100 0 0 0 0.3 0.3 {}
T {Both outputs follow q, whose fall is pulled by the wide NMOS, so a switch turns off with both gates moving within one inverter delay. Driving out from q_b let the slow PMOS rise of q_b hold the NMOS on 0.8 ns longer and injected 16 fC into 400 fF. out_b is sized weaker than out to land both gate edges together.} 1100 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MPO l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3u and 2.5u: out falls within 20 ps of out_b rising} 1240 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 70 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1180 100 0 0 {name=l26 lab=q_d}
C {lab_pin.sym} 1220 130 0 1 {name=l27 lab=out}
C {lab_pin.sym} 1220 100 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 220 0 0 {name=MNO l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l29 lab=out}
C {lab_pin.sym} 1180 220 0 0 {name=l30 lab=q_d}
C {lab_pin.sym} 1220 250 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1220 220 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MPOB l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1480 100 0 0 {name=l34 lab=q}
C {lab_pin.sym} 1520 130 0 1 {name=l35 lab=out_b}
C {lab_pin.sym} 1520 100 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 220 0 0 {name=MNOB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l37 lab=out_b}
C {lab_pin.sym} 1480 220 0 0 {name=l38 lab=q}
C {lab_pin.sym} 1520 250 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1520 220 0 1 {name=l40 lab=vssa}
T {q_d inverter} 1100 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u and 0.5u: drives only the out inverter} 1240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1180 400 0 0 {name=l42 lab=q}
C {lab_pin.sym} 1220 430 0 1 {name=l43 lab=q_d}
C {lab_pin.sym} 1220 400 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MND l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l45 lab=q_d}
C {lab_pin.sym} 1180 520 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1220 550 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1220 520 0 1 {name=l48 lab=vssa}
