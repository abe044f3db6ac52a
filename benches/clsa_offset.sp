offset bench of the sense amplifier, bisection on the bitline differential
* typed by benches/type_decks.py from benches/templates/offset.sp for clsa. Type it again, never edit it.
* the offset is the negated trip point of V(bl) - V(blb)
xdut bl blb outp outn clk en vdd vss clsa
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
vclk clk 0 pwl(0 0 20p 0 70p {vdd})
vbl bl 0 dc {pc*vdd}
vblb blb 0 dc {pc*vdd}
cp outp 0 20f
cn outn 0 20f
.csparam vpc = {pc*vdd}

.control
setplot const
let lo = -0.15
let hi = 0.15
let declo = 0
let dechi = 0
let dec = 0

* both ends of the bracket
let d = lo
let vbl = vpc + (d lt 0) * d
let vblb = vpc - (d gt 0) * d
alter @vbl[dc] = vbl
alter @vblb[dc] = vblb
tran 40p 1.02n 0.92n 40p
let const.declo = mean(v(outp) - v(outn))
destroy all
let d = hi
let vbl = vpc + (d lt 0) * d
let vblb = vpc - (d gt 0) * d
alter @vbl[dc] = vbl
alter @vblb[dc] = vblb
tran 40p 1.02n 0.92n 40p
let const.dechi = mean(v(outp) - v(outn))
destroy all

* twelve halvings take the 300 mV bracket below 0.1 mV
repeat 12
  let d = (lo + hi) / 2
  let vbl = vpc + (d lt 0) * d
  let vblb = vpc - (d gt 0) * d
  alter @vbl[dc] = vbl
  alter @vblb[dc] = vblb
  tran 40p 1.02n 0.92n 40p
  let const.dec = mean(v(outp) - v(outn))
  destroy all
  if dec gt 0
    let hi = d
  else
    let lo = d
  end
end

if (declo lt 0) & (dechi gt 0)
  let offset_mv = -1000 * (lo + hi) / 2
  print offset_mv
else
  echo "offset: FAIL: both ends of the 150 mV bracket decide the same way, so the offset lies outside it"
end
.endc
.end
