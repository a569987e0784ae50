v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -400 -520 0 0 0.5 0.5 {}
T {Beta multiplier and output mirrors} 0 -440 0 0 0.3 0.3 {}
T {Power-down} 2000 -440 0 0 0.3 0.3 {}
T {Start-up} 2500 -440 0 0 0.3 0.3 {}
T {C1 lifts kick on a supply ramp and M9 recharges it during power-down. M13 pulls kick up whenever the core carries no current, so a core that stops while vdda is steady starts again. Once running, M12 holds kick low against M13, which costs a few hundred nA.} 2500 320 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=pd}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=pd_b}
C {opin.sym} -400 -320 0 0 {name=p3 lab=iota}
C {opin.sym} -400 -280 0 0 {name=p4 lab=icmp}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1 l=3u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ngate}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
T {8u/3u ng=4: 1 uA per 2u finger} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=M2 l=3u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 480 -300 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 520 -270 0 1 {name=l7 lab=pgate}
C {lab_pin.sym} 520 -300 0 1 {name=l8 lab=vdda}
T {8u/3u ng=4: mirror reference, matches M1} 540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=M3 l=3u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 980 -300 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 1020 -270 0 1 {name=l11 lab=iota}
C {lab_pin.sym} 1020 -300 0 1 {name=l12 lab=vdda}
T {20u/3u ng=10: 10 uA, long L for Vds mismatch} 1040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=M4 l=3u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 1480 -300 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 1520 -270 0 1 {name=l15 lab=icmp}
C {lab_pin.sym} 1520 -300 0 1 {name=l16 lab=vdda}
T {10u/3u ng=5: 5 uA} 1540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M5 l=3u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=ngate}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vssa}
T {4u/3u: 4 uA diode, moderate inversion} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M6 l=3u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=pgate}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=rtop}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=vssa}
T {16u/3u ng=4: K = 4 gives gm(M5) = 1/R} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R1 w=1e-6 l=114e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 1 {name=l25 lab=rtop}
C {lab_pin.sym} 500 230 0 1 {name=l26 lab=vssa}
T {1u x 114u, 29.7k: sets 4 uA per branch} 540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1980 -300 0 0 {name=l28 lab=pd_b}
C {lab_pin.sym} 2020 -270 0 1 {name=l29 lab=pgate}
C {lab_pin.sym} 2020 -300 0 1 {name=l30 lab=vdda}
T {1u/0.5u: ties pgate to vdda in power-down} 2040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l31 lab=ngate}
C {lab_pin.sym} 1980 0 0 0 {name=l32 lab=pd}
C {lab_pin.sym} 2020 30 0 1 {name=l33 lab=vssa}
C {lab_pin.sym} 2020 0 0 1 {name=l34 lab=vssa}
T {1u/0.5u: ties ngate to vssa in power-down} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 2480 -300 0 0 {name=l36 lab=pd_b}
C {lab_pin.sym} 2520 -270 0 1 {name=l37 lab=kick}
C {lab_pin.sym} 2520 -300 0 1 {name=l38 lab=vdda}
T {1u/0.5u: precharges kick in power-down} 2540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -300 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 1 {name=l39 lab=kick}
C {lab_pin.sym} 3000 -270 0 1 {name=l40 lab=vdda}
T {10u x 10u, 150 fF: lifts kick on a supply ramp} 3040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=M10 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l41 lab=pgate}
C {lab_pin.sym} 2480 0 0 0 {name=l42 lab=kick}
C {lab_pin.sym} 2520 30 0 1 {name=l43 lab=kick_src}
C {lab_pin.sym} 2520 0 0 1 {name=l44 lab=vssa}
T {0.5u/20u: weak kick, so the outputs overshoot 2.5 times at most instead of 7 times} 2540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 200 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l45 lab=kick_src}
C {lab_pin.sym} 2480 200 0 0 {name=l46 lab=pd_b}
C {lab_pin.sym} 2520 230 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 2520 200 0 1 {name=l48 lab=vssa}
T {1u/0.5u: opens the kick path in power-down} 2540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l49 lab=kick}
C {lab_pin.sym} 2980 0 0 0 {name=l50 lab=ngate}
C {lab_pin.sym} 3020 30 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 3020 0 0 1 {name=l52 lab=vssa}
T {1u/1u: drains kick, then idles at Vds = 0} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -300 0 0 {name=M13 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -330 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 3480 -300 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 3520 -270 0 1 {name=l55 lab=kick}
C {lab_pin.sym} 3520 -300 0 1 {name=l56 lab=vdda}
T {0.5u/20u: weak pull-up on kick, so a core that stops restarts; M12 overrides it while running} 3540 -260 0 0 0.2 0.2 {}
