* N4 names a model that the kit does not have, so ngspice stops with an error
.subckt ltsa bl blb outp outn clk en vdd vss
XP3 outp clk bl vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1
XP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5 nf=2
XN1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=6 nf=4
XP4 outn clk blb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1
XP2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5 nf=2
XN2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=6 nf=4
XN3 tail clk foot vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=2
XN4 foot en vss vss sky130_fd_pr__nfet_01v8_unknown L=0.15 W=8 nf=4
.ends
