standby bench of the sense amplifier, EN low, CLK low and both bitlines at VDD
* typed by benches/type_decks.py from benches/templates/standby.sp for ltsa. Type it again, never edit it.
xdut bl blb outp outn clk en vdd vss ltsa
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 0
vclk clk 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}

.control
op

* current that each source delivers, outflowing current only
let from_vdd = -i(vvdd) * (-i(vvdd) gt 0)
let from_en = -i(ven) * (-i(ven) gt 0)
let from_clk = -i(vclk) * (-i(vclk) gt 0)
let from_bl = -i(vbl) * (-i(vbl) gt 0)
let from_blb = -i(vblb) * (-i(vblb) gt 0)
let leak_na = 1e9 * (from_vdd + from_en + from_clk + from_bl + from_blb)
print leak_na
.endc
.end
