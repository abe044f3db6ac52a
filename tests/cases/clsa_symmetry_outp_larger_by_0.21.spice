* clsa, extracted by Magic, outp 0.21 fF above outn
.subckt clsa bl blb outp outn clk en vdd vss
X1 outp outn xp vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X2 outn outp xn vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X3 xp blb tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.22 pd=1.84 as=0.22 ps=1.84 w=1.55 l=0.15
X4 xn bl tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.22 pd=1.84 as=0.22 ps=1.84 w=1.55 l=0.15
Cw0 xp outp 3.2e-16
Cw1 clk outp 0.25f
Cw2 outn outp 8.7e-16
Cw3 outp vdd 1.41e-15
Cw4 outp vss
+ 1.11e-15
Cw5 xn outn 3.2e-16
Cw6 clk outn 2.5e-16
Cw7 outn vdd 1.41fF
Cw8 outn vss 0.9e-15
Cw9 bl tail 0.6f
Cw10 blb tail 0.6f
.ends
