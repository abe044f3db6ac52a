* ltsa, extracted by Magic
.subckt ltsa bl blb outp outn clk en vdd vss
X1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.21 pd=1.78 as=0.21 ps=1.78 w=1.5 l=0.2
X2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.21 pd=1.78 as=0.21 ps=1.78 w=1.5 l=0.2
Cw0 bl outp 1.1e-16
Cw1 outn vss 1.11e-15
Cw3 outp vdd 1.2x5f
.ends
