* every device at its least size, with N1 three times as wide as N2
.subckt ltsa bl blb outp outn clk en vdd vss
XN1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 mult=1 m=1
XN2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1 m=1
XP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 mult=1 m=1
XP2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 mult=1 m=1
XP3 outp clk bl vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 mult=1 m=1
XP4 outn clk blb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 mult=1 m=1
XN3 tail clk foot vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1 m=1
XN4 foot en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
