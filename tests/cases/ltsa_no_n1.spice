* the pair device N1 has its gate on outp, so no device is connected as N1
.subckt ltsa bl blb outp outn clk en vdd vss
XN1 outp outp tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.2 nf=4
XN2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.2 nf=4
XP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=2
XP2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.35 nf=2
XP3 outp clk bl vdd sky130_fd_pr__pfet_01v8_lvt W=0.6 L=0.35 nf=1
XP4 outn clk blb vdd sky130_fd_pr__pfet_01v8_lvt W=0.6 L=0.35 nf=1
XN3 tail clk foot vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=2
XN4 foot en vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4
.ends
