# The starting sizing with N1 and N2 sized by the area rule alone, to a sigma of Diff(Vtn) of
# 8.0 mV, the search's bound: 2 x (5.456 mV um)^2 / (8.0 mV)^2 / 0.2 um = 4.651 um, 4.66 um on the
# 5 nm finger grid.
# Everything else is as in tests/cases/sizing_starting.toml. Widths are totals over all fingers, in um.

[N1]
model = "nfet_01v8_lvt"
w = 4.66
l = 0.2
fingers = 4

[N2]
model = "nfet_01v8_lvt"
w = 4.66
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
