v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 -30 40 30 40 {}
L 4 -30 -40 -30 40 {}
L 4 30 -40 30 40 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=cst dir=inout}
B 5 -52.5 17.5 -47.5 22.5 {name=csb dir=inout}
B 5 47.5 -22.5 52.5 -17.5 {name=x dir=inout}
B 5 47.5 17.5 52.5 22.5 {name=f dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vssa dir=inout}
T {@name} 35 -55 0 0 0.2 0.2 {}
T {caparray} -25 -5 0 0 0.2 0.2 {}
