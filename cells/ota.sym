v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 65 -115 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inp dir=in}
T {inp} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=inn dir=in}
T {inn} -55 -56 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 55 -6 0 1 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ibias dir=in}
T {ibias} -55 -26 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pd dir=in}
T {pd} -55 4 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pd_b dir=in}
T {pd_b} -55 34 0 0 0.2 0.2 {}
L 4 80 -80 60 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vdda dir=inout}
T {vdda} 55 -86 0 1 0.2 0.2 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=vssa dir=inout}
T {vssa} 55 74 0 1 0.2 0.2 {}
