# A sizing inside the search's range on which DRC found metal1 closer than m1.2's
# 0.14 um near (10.6, 3.47), first drawn by a trial of the study ltsa-least-area.
# Widths are totals over all fingers, in um.

[N1]
model = "nfet_01v8_lvt"
w = 6.4
l = 0.15
fingers = 4

[N2]
model = "nfet_01v8_lvt"
w = 6.4
l = 0.15
fingers = 4

[P1]
model = "pfet_01v8_lvt"
w = 8.76
l = 0.62
fingers = 4

[P2]
model = "pfet_01v8_lvt"
w = 8.76
l = 0.62
fingers = 4

[P3]
model = "pfet_01v8_lvt"
w = 1.25
l = 0.61
fingers = 1

[P4]
model = "pfet_01v8_lvt"
w = 1.25
l = 0.61
fingers = 1

[N3]
model = "nfet_01v8_lvt"
w = 3.02
l = 0.17
fingers = 2

[N4]
model = "nfet_01v8_lvt"
w = 2.08
l = 0.19
fingers = 2

[clock]
low_ns = 3.5
