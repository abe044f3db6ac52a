# A corner of the sizing search's range, with the greatest finger widths and counts and the longest devices.
# Widths are totals over all fingers, in um. The CLK-low time is the range's longest.

[N1]
model = "nfet_01v8_lvt"
w = 24
l = 0.5
fingers = 8

[N2]
model = "nfet_01v8_lvt"
w = 24
l = 0.5
fingers = 8

[P1]
model = "pfet_01v8_lvt"
w = 10
l = 0.7
fingers = 4

[P2]
model = "pfet_01v8_lvt"
w = 10
l = 0.7
fingers = 4

[P3]
model = "pfet_01v8_lvt"
w = 1.5
l = 0.7
fingers = 1

[P4]
model = "pfet_01v8_lvt"
w = 1.5
l = 0.7
fingers = 1

[N3]
model = "nfet_01v8_lvt"
w = 20
l = 0.3
fingers = 4

[N4]
model = "nfet_01v8_lvt"
w = 30
l = 0.3
fingers = 6

[clock]
low_ns = 10.0
