# A sizing inside the search's range on which LVS found blb shorted to clk, first drawn
# by a trial of the study ltsa-least-area. P3 and P4 are wider than a P1 or P2 finger.
# Widths are totals over all fingers, in um.

[N1]
model = "nfet_01v8_lvt"
w = 9.68
l = 0.18
fingers = 4

[N2]
model = "nfet_01v8_lvt"
w = 9.68
l = 0.18
fingers = 4

[P1]
model = "pfet_01v8_lvt"
w = 2.24
l = 0.66
fingers = 4

[P2]
model = "pfet_01v8_lvt"
w = 2.24
l = 0.66
fingers = 4

[P3]
model = "pfet_01v8_lvt"
w = 1.33
l = 0.68
fingers = 1

[P4]
model = "pfet_01v8_lvt"
w = 1.33
l = 0.68
fingers = 1

[N3]
model = "nfet_01v8_lvt"
w = 2.24
l = 0.2
fingers = 4

[N4]
model = "nfet_01v8_lvt"
w = 1.62
l = 0.16
fingers = 2

[clock]
low_ns = 7.5
