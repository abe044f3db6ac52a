# A corner of the sizing search's range, with the greatest finger widths with the least counts and the shortest devices.
# Widths are totals over all fingers, in um. The CLK-low time is the range's longest.

[N1]
model = "nfet_01v8_lvt"
w = 12
l = 0.15
fingers = 4

[N2]
model = "nfet_01v8_lvt"
w = 12
l = 0.15
fingers = 4

[P1]
model = "pfet_01v8_lvt"
w = 5
l = 0.35
fingers = 2

[P2]
model = "pfet_01v8_lvt"
w = 5
l = 0.35
fingers = 2

[P3]
model = "pfet_01v8_lvt"
w = 1.5
l = 0.35
fingers = 1

[P4]
model = "pfet_01v8_lvt"
w = 1.5
l = 0.35
fingers = 1

[N3]
model = "nfet_01v8_lvt"
w = 10
l = 0.15
fingers = 2

[N4]
model = "nfet_01v8_lvt"
w = 10
l = 0.15
fingers = 2

[clock]
low_ns = 10.0
