* ltsa, extracted by Magic
.subckt ltsa bl blb outp outn clk en vdd vss
X1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.21 pd=1.78 as=0.21 ps=1.78 w=1.5 l=0.2
X2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.21 pd=1.78 as=0.21 ps=1.78 w=1.5 l=0.2
Cw0 bl outp 1.1e-16
Cw1 clk outp 0.2f
Cw2 outn outp 8.7e-16
Cw3 outp vdd 1.41e-15
Cw4 outp vss
+ 1.11e-15
Cw5 blb outn 1.1e-16
Cw6 clk outn 2e-16
Cw7 outn vdd 1.41fF
Cw8 outn vss 0.92e-15
.ends
