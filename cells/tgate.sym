v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 0 30 0 {}
L 4 -10 -10 10 10 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=en dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=en_b dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=vdda dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vssa dir=inout}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {tgate} -25 5 0 0 0.2 0.2 {}
