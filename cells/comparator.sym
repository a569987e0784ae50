v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inp dir=in}
L 4 -100 -70 -80 -70 {}
T {inp} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inn dir=in}
L 4 -100 -50 -80 -50 {}
T {inn} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vref dir=in}
L 4 -100 -30 -80 -30 {}
T {vref} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ibias dir=in}
L 4 -100 -10 -80 -10 {}
T {ibias} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=clk dir=in}
L 4 -100 10 -80 10 {}
T {clk} -75 4 0 0 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=out dir=out}
L 4 80 -70 100 -70 {}
T {out} 75 -76 0 1 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pd dir=in}
L 4 -100 30 -80 30 {}
T {pd} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pd_b dir=in}
L 4 -100 50 -80 50 {}
T {pd_b} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pd_preamp dir=in}
L 4 -100 70 -80 70 {}
T {pd_preamp} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=pd_preamp_b dir=in}
L 4 -100 90 -80 90 {}
T {pd_preamp_b} -75 84 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vdda dir=inout}
L 4 80 -50 100 -50 {}
T {vdda} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vssa dir=inout}
L 4 80 -30 100 -30 {}
T {vssa} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vddd dir=inout}
L 4 80 -10 100 -10 {}
T {vddd} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=vssd dir=inout}
L 4 80 10 100 10 {}
T {vssd} 75 4 0 1 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
