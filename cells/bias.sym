v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pd dir=in}
L 4 -80 -40 -60 -40 {}
T {pd} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pd_b dir=in}
L 4 -80 -20 -60 -20 {}
T {pd_b} -55 -26 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=iota dir=out}
L 4 60 -40 80 -40 {}
T {iota} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=icmp dir=out}
L 4 60 -20 80 -20 {}
T {icmp} 55 -26 0 1 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdda dir=inout}
L 4 0 -100 0 -80 {}
T {vdda} 5 -78 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=vssa dir=inout}
L 4 0 100 0 80 {}
T {vssa} 5 64 0 0 0.15 0.15 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
