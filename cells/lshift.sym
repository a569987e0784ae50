v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 0 {}
L 4 -30 30 30 0 {}
L 4 -30 -30 -30 30 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=in dir=in}
B 5 47.5 -12.5 52.5 -7.5 {name=out dir=out}
B 5 47.5 7.5 52.5 12.5 {name=out_b dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdda dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vssa dir=inout}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vddd dir=inout}
B 5 -22.5 47.5 -17.5 52.5 {name=vssd dir=inout}
T {@name} 35 -40 0 0 0.2 0.2 {}
T {lshift} -25 -5 0 0 0.2 0.2 {}
