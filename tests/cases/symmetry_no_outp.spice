* ltsa, extracted by Magic
.subckt ltsa bl blb out outn clk en vdd vss
X1 out outn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.2
Cw0 bl out 1.1e-16
Cw1 outn vss 1.11e-15
.ends
