v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {HV transmission gate, unit width} 0 -200 0 0 0.4 0.4 {}
T {unit switch: wider paths take m copies in the level above} 0 -160 0 0 0.25 0.25 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=a}
C {iopin.sym} 0 -80 0 0 {name=p2 lab=b}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=en}
C {ipin.sym} 0 -40 0 0 {name=p4 lab=en_b}
C {iopin.sym} 0 -20 0 0 {name=p5 lab=vdda}
C {iopin.sym} 0 0 0 0 {name=p6 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2.5u/0.45u: minimum L, carries the lower half of the range} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP l=0.45u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {7u/0.45u: upper half of the range, and its turn-off charge cancels the NMOS's at VCM} 540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdda}
