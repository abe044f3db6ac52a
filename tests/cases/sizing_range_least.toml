# A corner of the sizing search's range, with the least finger widths and counts and the shortest devices.
# Widths are totals over all fingers, in um. The CLK-low time is the range's longest.

[N1]
model = "nfet_01v8_lvt"
w = 1.68
l = 0.15
fingers = 4

[N2]
model = "nfet_01v8_lvt"
w = 1.68
l = 0.15
fingers = 4

[P1]
model = "pfet_01v8_lvt"
w = 0.84
l = 0.35
fingers = 2

[P2]
model = "pfet_01v8_lvt"
w = 0.84
l = 0.35
fingers = 2

[P3]
model = "pfet_01v8_lvt"
w = 0.42
l = 0.35
fingers = 1

[P4]
model = "pfet_01v8_lvt"
w = 0.42
l = 0.35
fingers = 1

[N3]
model = "nfet_01v8_lvt"
w = 0.84
l = 0.15
fingers = 2

[N4]
model = "nfet_01v8_lvt"
w = 0.84
l = 0.15
fingers = 2

[clock]
low_ns = 10.0
