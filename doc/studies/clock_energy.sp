clock load of ltsa, energy drawn from an ideal clock source
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.2
.temp 27

* Integrate with Gear's method. The positive-part measure below also sums
* any trapezoidal ringing in the source current, which inflates it.
.options method=gear

* supplies
Vvdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0.5n 50p 50p 1n 4n)

* pass pair, bitlines and outputs held at vdd as while sampling
XP3 vdd clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1
XP4 vdd clk vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1

* foot device, tail and foot at ground
XN3 0 clk 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=2

.control
tran 1p 8.5n 0 1p

* second period, clk low at both ends
let supply = v(vdd)[0]
let supplied = -v(clk)*i(vclk)
let delivered = -i(vclk)
let outward = (delivered + abs(delivered))/2
meas tran e_vi integ supplied from=4n to=8n
meas tran q_out integ outward from=4n to=8n

let e_vi_fj = e_vi*1e15
let e_charge_fj = supply*q_out*1e15
let c_implied_ff = q_out/supply*1e15
print e_vi_fj e_charge_fj c_implied_ff
.endc
.end
