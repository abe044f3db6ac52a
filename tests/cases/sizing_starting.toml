# The sizing that the block started from, before the sizing search, kept for the tests that
# compare with it and for the Pelgrom-only sizing that widens its input pair.
# Widths are totals over all fingers, in um.

[N1]
model = "nfet_01v8_lvt"
w = 6.0
l = 0.2
fingers = 4

[N2]
model = "nfet_01v8_lvt"
w = 6.0
l = 0.2
fingers = 4

[P1]
model = "pfet_01v8_lvt"
w = 2.5
l = 0.35
fingers = 2

[P2]
model = "pfet_01v8_lvt"
w = 2.5
l = 0.35
fingers = 2

[P3]
model = "pfet_01v8_lvt"
w = 0.6
l = 0.35
fingers = 1

[P4]
model = "pfet_01v8_lvt"
w = 0.6
l = 0.35
fingers = 1

[N3]
model = "nfet_01v8_lvt"
w = 5.0
l = 0.15
fingers = 2

[N4]
model = "nfet_01v8_lvt"
w = 8.0
l = 0.15
fingers = 4

[clock]
low_ns = 7.5
