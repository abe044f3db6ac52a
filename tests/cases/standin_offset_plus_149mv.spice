* behavioural latch with an input offset of +149 mV, just inside or outside the bench's 150 mV bracket, and its decision 200 ps after the CLK rise
.subckt ltsa bl blb outp outn clk en vdd vss
bnclk nclk 0 v = v(vdd) - v(clk)
bin in 0 v = v(bl) - v(blb) + 149m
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
.ends
