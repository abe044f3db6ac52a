* behavioural latch with an input offset of +7 mV and a network of capacitors: 10 fF from clk to vss,
* 3 fF from clk to vdd and 5 fF from each bitline to vss
.subckt ltsa bl blb outp outn clk en vdd vss
bnclk nclk 0 v = v(vdd) - v(clk)
bin in 0 v = v(bl) - v(blb) + 7m
sh in held nclk 0 sample
ch held 0 1p
bclk clkin 0 v = v(clk)
tdelay clkin 0 clkd 0 z0=1k td=200p
rdelay clkd 0 1k
bp xp 0 v = (1 - min(max(v(clkd) / v(vdd), 0), 1)) * v(bl) + min(max(v(clkd) / v(vdd), 0), 1) * v(vdd) * (0.5 + 0.5 * tanh(v(held) / 10u))
bn xn 0 v = (1 - min(max(v(clkd) / v(vdd), 0), 1)) * v(blb) + min(max(v(clkd) / v(vdd), 0), 1) * v(vdd) * (0.5 - 0.5 * tanh(v(held) / 10u))
rp xp outp 100
rn xn outn 100
.model sample sw vt=0.6 vh=0.05 ron=1 roff=1e15
cclk clk vss 10f
cclkvdd clk vdd 3f
cbl bl vss 5f
cblb blb vss 5f
.ends
