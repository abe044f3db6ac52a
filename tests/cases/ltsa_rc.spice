* ltsa with wire resistance, as Magic writes it with parasitics = "rc": every net of the resistance
* table split into pieces NET__*, two fingers each of N1 and N2 with the source and drain of one
* swapped, and a shorted dummy on a tail piece of its own
.subckt ltsa bl blb outp outn clk en vdd vss
X0 outp__d1 outn__g1 tail__s1 vss__b1 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
X1 tail__s2 outn__g1 outp__d1 vss__b1 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
X2 outn__d1 outp__g1 tail__s1 vss__b1 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
X3 tail__s2 outp__g1 outn__d1 vss__b1 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
X4 outp__d2 outn__g2 vdd__s1 vdd__b1 sky130_fd_pr__pfet_01v8_lvt w=1.9 l=0.35
X5 outn__d2 outp__g2 vdd__s1 vdd__b1 sky130_fd_pr__pfet_01v8_lvt w=1.9 l=0.35
X6 outp__d2 clk__g1 bl vdd__b1 sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.36
X7 outn__d2 clk__g1 blb vdd__b1 sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.36
X8 tail clk__g2 foot__d1 vss__b1 sky130_fd_pr__nfet_01v8_lvt w=2.93 l=0.15
X9 foot__d2 en vss__s1 vss__b1 sky130_fd_pr__nfet_01v8_lvt w=4.44 l=0.15
X10 tail__s3 tail__s3 tail__s3 vss__b1 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
* outp: 100 ohm, then two of 200 ohm side by side to the drains of N1
Rw0 outp outp__n1 100
Rw1 outp__n1 outp__d1 200
Rw2 outp__n1 outp__d1 200
Rw3 outp__n1 outp__g1 50
Rw4 outp outp__d2 30
Rw5 outp__d2 outp__g2 20
Rw6 outn outn__d1 30
Rw7 outn__d1 outn__d2 20
Rw8 outn outn__n1 100
Rw9 outn__n1 outn__g1 50
Rw10 outn__n1 outn__g2 100
Rw11 tail tail__s1 40
Rw12 tail tail__s2 60
Rw13 tail__s2 tail__s3 500
Rw14 foot__d2 foot__d1 25
Rw15 clk clk__g1 300
Rw16 clk clk__g2 700
Rw17 vss vss__s1 10
Rw18 vss__s1 vss__b1 250
Rw19 vdd vdd__s1 15
Rw20 vdd vdd__b1 120
Cw0 outp__d1 vss 1.2f
Cw1 outp__g2 outn__g2 0.4f
Cw2 outn__d1 vss__b1 1.2e-15
Cw3 clk__g1 vss 0.3f
Cw4 tail__s1 tail__s2 0.5f
Cw5 tail__s1 vss__s1 0.25f
.ends
