* ltsa, extracted by Magic
.subckt latch bl blb outp outn clk en vdd vss
Cw0 outp vss 1.1e-15
Cw1 outn vss 1.1e-15
.ends
