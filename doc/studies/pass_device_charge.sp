pass device P3 of ltsa, its gate capacitance on and off, for a hand estimate of the kickback
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* source on the bitline and drain on outp, both at Vpc = VDD as while sampling
XP3 outp clk bl vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1
Vvdd vdd 0 1.2
Vbl bl 0 1.2
Voutp outp 0 1.2
Vclk clk 0 0

.control
set numdgt=6

* sampling, CLK low
op
print @m.xp3.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp3.msky130_fd_pr__pfet_01v8_lvt[cgs] @m.xp3.msky130_fd_pr__pfet_01v8_lvt[vth]

* deciding, CLK high, where only the overlap and fringe remain
alter vclk dc = 1.2
op
print @m.xp3.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp3.msky130_fd_pr__pfet_01v8_lvt[cgs]
.endc
.end
