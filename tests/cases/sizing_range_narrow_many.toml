# A corner of the sizing search's range, with the least finger widths with the greatest counts and the longest devices.
# Widths are totals over all fingers, in um. The CLK-low time is the range's longest.

[N1]
model = "nfet_01v8_lvt"
w = 3.36
l = 0.5
fingers = 8

[N2]
model = "nfet_01v8_lvt"
w = 3.36
l = 0.5
fingers = 8

[P1]
model = "pfet_01v8_lvt"
w = 1.68
l = 0.7
fingers = 4

[P2]
model = "pfet_01v8_lvt"
w = 1.68
l = 0.7
fingers = 4

[P3]
model = "pfet_01v8_lvt"
w = 0.42
l = 0.7
fingers = 1

[P4]
model = "pfet_01v8_lvt"
w = 0.42
l = 0.7
fingers = 1

[N3]
model = "nfet_01v8_lvt"
w = 1.68
l = 0.3
fingers = 4

[N4]
model = "nfet_01v8_lvt"
w = 2.52
l = 0.3
fingers = 6

[clock]
low_ns = 10.0
