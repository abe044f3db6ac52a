* resistors that draw a known standby current: 1 nA from vdd to vss, 1 nA from vdd into en,
* which en sinks and does not deliver, and 0.5 nA from each bitline to vss
.subckt ltsa bl blb outp outn clk en vdd vss
rvdd vdd vss 1.2g
ren vdd en 1.2g
rbl bl vss 2.4g
rblb blb vss 2.4g
rout outp outn 1g
.ends
