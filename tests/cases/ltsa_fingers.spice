* an input pair of two unequal fingers a side, one finger each of P1 and P2, a shorted dummy at each
* end of the row, and the source and drain of some fingers swapped, as Magic writes them
.subckt ltsa bl blb outp outn clk en vdd vss
X0 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.2
X1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.2
X2 tail outp outn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.2
X3 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.2
X4 tail outn outp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.2
X5 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.2
X6 vdd outn outp vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35
X7 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5
+ l=0.35
X8 outp clk bl vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35
X9 outn clk blb vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35
X10 tail clk foot vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X11 foot en vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
C0 outp vss 2e-15
C1 outn vss 2e-15
.ends
