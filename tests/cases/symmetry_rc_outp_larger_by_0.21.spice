* ltsa, extracted by Magic with wire resistance: outp and outn in pieces, and a capacitor between two
* pieces of each output that is no wiring to another net
.subckt ltsa bl blb outp outn clk en vdd vss
X1 outp__t1 outn__t1 tail__t1 vss__t1 sky130_fd_pr__nfet_01v8_lvt ad=0.21 pd=1.78 as=0.21 ps=1.78 w=1.5 l=0.2
X2 outn__t2 outp__t2 tail__t2 vss__t2 sky130_fd_pr__nfet_01v8_lvt ad=0.21 pd=1.78 as=0.21 ps=1.78 w=1.5 l=0.2
Rw0 outp outp__n1 120
Rw1 outp__n1 outp__t1 300
Rw2 outp__n1 outp__t2 300
Rw3 outn outn__n1 120
Rw4 outn__n1 outn__t1 300
Rw5 outn__n1 outn__t2 300
Rw6 tail__t1 tail__t2 40
Rw7 vss vss__t1 10
Rw8 vss vss__t2 10
Rw9 vdd vdd__t3 15
Rw10 bl bl__t0 450
Rw11 clk clk__t1 6
Cw0 bl__t0 outp__n1 1.1e-16
Cw1 clk outp__t1 0.2f
Cw2 outn__n1 outp__t2 8.7e-16
Cw3 outp__n1 vdd 0.7e-15
Cw4 outp__t1 vdd__t3 0.71e-15
Cw5 outp__t2 vss 1.11e-15
Cw6 outp__n1 outp__t1 5f
Cw7 blb outn__t1 1.1e-16
Cw8 clk__t1 outn__n1 2e-16
Cw9 outn__t2 vdd 1.41fF
Cw10 outn__n1 vss__t1 0.9e-15
Cw11 outn__t1 outn__t2 3f
.ends
