v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 -100 50 -80 50 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=bl dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=blb dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=en dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} 0 -12.5 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {bl} -75 -56 0 0 0.2 0.2 {}
T {blb} -75 -26 0 0 0.2 0.2 {}
T {clk} -75 14 0 0 0.2 0.2 {}
T {en} -75 44 0 0 0.2 0.2 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
T {outn} 75 14 0 1 0.2 0.2 {}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 63 0 0 0.2 0.2 {hcenter=true}
