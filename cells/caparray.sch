v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Sampling and integrating capacitors} 0 -260 0 0 0.4 0.4 {}
T {190 fF units of 11.2 um: Cs = 4 units, Cint = 8 units, 18 dummies, every unit its own instance for mismatch} 0 -220 0 0 0.25 0.25 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=cst}
C {iopin.sym} 0 -140 0 0 {name=p2 lab=csb}
C {iopin.sym} 0 -120 0 0 {name=p3 lab=x}
C {iopin.sym} 0 -100 0 0 {name=p4 lab=f}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=vssa}
T {Cs: top plate on the floating side} 100 30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CS1 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=cst}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=csb}
C {sg13g2_pr/cap_cmim.sym} 220 100 0 0 {name=CS2 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l3 lab=cst}
C {lab_pin.sym} 220 130 0 0 {name=l4 lab=csb}
C {sg13g2_pr/cap_cmim.sym} 340 100 0 0 {name=CS3 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 70 0 0 {name=l5 lab=cst}
C {lab_pin.sym} 340 130 0 0 {name=l6 lab=csb}
C {sg13g2_pr/cap_cmim.sym} 460 100 0 0 {name=CS4 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 70 0 0 {name=l7 lab=cst}
C {lab_pin.sym} 460 130 0 0 {name=l8 lab=csb}
T {Cint: top plate on the summing node} 100 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=CI1 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l9 lab=x}
C {lab_pin.sym} 100 330 0 0 {name=l10 lab=f}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=CI2 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l11 lab=x}
C {lab_pin.sym} 220 330 0 0 {name=l12 lab=f}
C {sg13g2_pr/cap_cmim.sym} 340 300 0 0 {name=CI3 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l13 lab=x}
C {lab_pin.sym} 340 330 0 0 {name=l14 lab=f}
C {sg13g2_pr/cap_cmim.sym} 460 300 0 0 {name=CI4 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 270 0 0 {name=l15 lab=x}
C {lab_pin.sym} 460 330 0 0 {name=l16 lab=f}
C {sg13g2_pr/cap_cmim.sym} 580 300 0 0 {name=CI5 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 270 0 0 {name=l17 lab=x}
C {lab_pin.sym} 580 330 0 0 {name=l18 lab=f}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CI6 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l19 lab=x}
C {lab_pin.sym} 700 330 0 0 {name=l20 lab=f}
C {sg13g2_pr/cap_cmim.sym} 820 300 0 0 {name=CI7 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=x}
C {lab_pin.sym} 820 330 0 0 {name=l22 lab=f}
C {sg13g2_pr/cap_cmim.sym} 940 300 0 0 {name=CI8 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 270 0 0 {name=l23 lab=x}
C {lab_pin.sym} 940 330 0 0 {name=l24 lab=f}
T {dummies form the ring of a 5 x 6 array around the 3 x 4 core} 100 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=CD1 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 470 0 0 {name=l25 lab=vssa}
C {lab_pin.sym} 100 530 0 0 {name=l26 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 220 500 0 0 {name=CD2 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 220 530 0 0 {name=l28 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 340 500 0 0 {name=CD3 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 470 0 0 {name=l29 lab=vssa}
C {lab_pin.sym} 340 530 0 0 {name=l30 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 460 500 0 0 {name=CD4 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 470 0 0 {name=l31 lab=vssa}
C {lab_pin.sym} 460 530 0 0 {name=l32 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 580 500 0 0 {name=CD5 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 470 0 0 {name=l33 lab=vssa}
C {lab_pin.sym} 580 530 0 0 {name=l34 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=CD6 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 470 0 0 {name=l35 lab=vssa}
C {lab_pin.sym} 700 530 0 0 {name=l36 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 820 500 0 0 {name=CD7 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l37 lab=vssa}
C {lab_pin.sym} 820 530 0 0 {name=l38 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 940 500 0 0 {name=CD8 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 470 0 0 {name=l39 lab=vssa}
C {lab_pin.sym} 940 530 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1060 500 0 0 {name=CD9 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l41 lab=vssa}
C {lab_pin.sym} 1060 530 0 0 {name=l42 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=CD10 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 0 {name=l43 lab=vssa}
C {lab_pin.sym} 100 730 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 220 700 0 0 {name=CD11 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l45 lab=vssa}
C {lab_pin.sym} 220 730 0 0 {name=l46 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 340 700 0 0 {name=CD12 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 670 0 0 {name=l47 lab=vssa}
C {lab_pin.sym} 340 730 0 0 {name=l48 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 460 700 0 0 {name=CD13 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 670 0 0 {name=l49 lab=vssa}
C {lab_pin.sym} 460 730 0 0 {name=l50 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 580 700 0 0 {name=CD14 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 670 0 0 {name=l51 lab=vssa}
C {lab_pin.sym} 580 730 0 0 {name=l52 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=CD15 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l53 lab=vssa}
C {lab_pin.sym} 700 730 0 0 {name=l54 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 820 700 0 0 {name=CD16 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 820 730 0 0 {name=l56 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 940 700 0 0 {name=CD17 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 670 0 0 {name=l57 lab=vssa}
C {lab_pin.sym} 940 730 0 0 {name=l58 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1060 700 0 0 {name=CD18 model=cap_cmim w=11.2e-6 l=11.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=l59 lab=vssa}
C {lab_pin.sym} 1060 730 0 0 {name=l60 lab=vssa}
