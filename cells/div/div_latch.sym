v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=in}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=en dir=in}
L 4 -60 0 -40 0 {}
B 5 -62.5 17.5 -57.5 22.5 {name=enb dir=in}
L 4 -60 20 -40 20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=q dir=out}
L 4 40 -20 60 -20 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 -50 0 -40 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 0 50 0 40 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
