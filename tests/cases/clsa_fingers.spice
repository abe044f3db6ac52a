* clsa as Magic writes it: the input pair as one row N3 N3 N4 N4 N4 N4 N3 N3 with a shorted dummy at
* each end, the latch pair as two fingers a side, the source and drain of some fingers swapped
.subckt clsa bl blb outp outn clk en vdd vss
X0 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
X1 xp blb tail vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
X2 tail blb xp vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
X3 xn bl tail vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
X4 tail bl xn vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
X5 xn bl tail vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
X6 tail bl xn vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
X7 xp blb tail vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
X8 tail blb xp vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
X9 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
X10 outp outn xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X11 xp outn outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X12 outn outp xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X13 xn outp outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X14 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X15 vdd outp outn vdd sky130_fd_pr__pfet_01v8_lvt w=1
+ l=0.35
X16 outp clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X17 vdd clk outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X18 tail clk foot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X19 foot en vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
C0 outp vss 3e-15
C1 outn vss 3e-15
.ends
