v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Sampling and integrating capacitors} 0 -260 0 0 0.4 0.4 {}
T {100 fF units of 8.16 um: Cs = 4 units, Cint = 8 units, 4 dummies, every unit its own instance for mismatch} 0 -220 0 0 0.25 0.25 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=cst}
C {iopin.sym} 0 -140 0 0 {name=p2 lab=csb}
C {iopin.sym} 0 -120 0 0 {name=p3 lab=x}
C {iopin.sym} 0 -100 0 0 {name=p4 lab=f}
C {iopin.sym} 0 -80 0 0 {name=p5 lab=vssa}
T {Cs: top plate on the floating side} 100 30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CS1 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=cst}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=csb}
C {sg13g2_pr/cap_cmim.sym} 220 100 0 0 {name=CS2 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l3 lab=cst}
C {lab_pin.sym} 220 130 0 0 {name=l4 lab=csb}
C {sg13g2_pr/cap_cmim.sym} 340 100 0 0 {name=CS3 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 70 0 0 {name=l5 lab=cst}
C {lab_pin.sym} 340 130 0 0 {name=l6 lab=csb}
C {sg13g2_pr/cap_cmim.sym} 460 100 0 0 {name=CS4 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 70 0 0 {name=l7 lab=cst}
C {lab_pin.sym} 460 130 0 0 {name=l8 lab=csb}
T {Cint: top plate on the summing node} 100 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=CI1 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l9 lab=x}
C {lab_pin.sym} 100 330 0 0 {name=l10 lab=f}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=CI2 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l11 lab=x}
C {lab_pin.sym} 220 330 0 0 {name=l12 lab=f}
C {sg13g2_pr/cap_cmim.sym} 340 300 0 0 {name=CI3 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l13 lab=x}
C {lab_pin.sym} 340 330 0 0 {name=l14 lab=f}
C {sg13g2_pr/cap_cmim.sym} 460 300 0 0 {name=CI4 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 270 0 0 {name=l15 lab=x}
C {lab_pin.sym} 460 330 0 0 {name=l16 lab=f}
C {sg13g2_pr/cap_cmim.sym} 580 300 0 0 {name=CI5 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 270 0 0 {name=l17 lab=x}
C {lab_pin.sym} 580 330 0 0 {name=l18 lab=f}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CI6 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l19 lab=x}
C {lab_pin.sym} 700 330 0 0 {name=l20 lab=f}
C {sg13g2_pr/cap_cmim.sym} 820 300 0 0 {name=CI7 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=x}
C {lab_pin.sym} 820 330 0 0 {name=l22 lab=f}
C {sg13g2_pr/cap_cmim.sym} 940 300 0 0 {name=CI8 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 270 0 0 {name=l23 lab=x}
C {lab_pin.sym} 940 330 0 0 {name=l24 lab=f}
T {dummies fill the 4 x 4 array} 100 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=CD1 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 470 0 0 {name=l25 lab=vssa}
C {lab_pin.sym} 100 530 0 0 {name=l26 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 220 500 0 0 {name=CD2 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l27 lab=vssa}
C {lab_pin.sym} 220 530 0 0 {name=l28 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 340 500 0 0 {name=CD3 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 470 0 0 {name=l29 lab=vssa}
C {lab_pin.sym} 340 530 0 0 {name=l30 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 460 500 0 0 {name=CD4 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 470 0 0 {name=l31 lab=vssa}
C {lab_pin.sym} 460 530 0 0 {name=l32 lab=vssa}
