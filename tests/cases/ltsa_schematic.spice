* the starting sizing as one instance a device, as xschem writes it
.subckt ltsa bl blb outp outn clk en vdd vss
XP3 outp clk bl vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5 nf=2 mult=1 m=1
XN1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=6 nf=4 mult=1 m=1
XP4 outn clk blb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1 mult=1 m=1
XP2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5 nf=2 mult=1 m=1
XN2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.2 W=6 nf=4 mult=1 m=1
XN3 tail clk foot vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=2 mult=1 m=1
XN4 foot en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 mult=1 m=1
.ends
