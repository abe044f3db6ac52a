* the input device N3 has its gate on bl, so no device is connected as N3
.subckt clsa bl blb outp outn clk en vdd vss
XN1 outp outn xp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=2
XN2 outn outp xn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=2
XP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
XP2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1
XN3 xp bl tail vss sky130_fd_pr__nfet_01v8_lvt W=6.2 L=0.15 nf=4
XN4 xn bl tail vss sky130_fd_pr__nfet_01v8_lvt W=6.2 L=0.15 nf=4
XP3 outp clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=2
XP4 outn clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=2
XN5 tail clk foot vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2
XN6 foot en vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2
.ends
