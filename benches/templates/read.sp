read bench of the sense amplifier, five cycles with input signs + + - - +
xdut bl blb outp outn clk en vdd vss @cell@
.include $ROOT/build/@cell@/clock.spice
.param thigh=1n tedge=50p period={tlow+thigh} tpre={tlow/2}
.csparam tlowc = {tlow}
.csparam periodc = {period}
.csparam vddc = {vdd}
.csparam dvinc = {dvin}

vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tlow} {tedge} {tedge} {thigh-tedge} {period})
cp outp 0 {cload}
cn outn 0 {cload}

* bitlines, each precharged to Vpc by a switch from 100 ps after CLK falls. The low bitline's
* switch opens at half the CLK-low time, before its sink engages, and the high bitline's when CLK
* starts to rise. A floating high bitline drooped by about 2 mV through the latch, which the
* 0.5 mV input check rejects.
cbl bl 0 {cbl}
cblb blb 0 {cbl}
vprebl prebl 0 {pc*vdd}
vpreblb preblb 0 {pc*vdd}
spbl prebl bl prechargebl 0 switch
spblb preblb blb prechargeblb 0 switch
vprechargebl prechargebl 0 pwl(0 1 {tlow-10p} 1 {tlow} 0
+ {period+100p} 0 {period+110p} 1 {period+tlow-10p} 1 {period+tlow} 0
+ {2*period+100p} 0 {2*period+110p} 1 {2*period+tpre} 1 {2*period+tpre+10p} 0
+ {3*period+100p} 0 {3*period+110p} 1 {3*period+tpre} 1 {3*period+tpre+10p} 0
+ {4*period+100p} 0 {4*period+110p} 1 {4*period+tlow-10p} 1 {4*period+tlow} 0)
vprechargeblb prechargeblb 0 pwl(0 1 {tpre} 1 {tpre+10p} 0
+ {period+100p} 0 {period+110p} 1 {period+tpre} 1 {period+tpre+10p} 0
+ {2*period+100p} 0 {2*period+110p} 1 {2*period+tlow-10p} 1 {2*period+tlow} 0
+ {3*period+100p} 0 {3*period+110p} 1 {3*period+tlow-10p} 1 {3*period+tlow} 0
+ {4*period+100p} 0 {4*period+110p} 1 {4*period+tpre} 1 {4*period+tpre+10p} 0)

* the bit cell's sink holds the low bitline at Vpc - dvin from 50 ps after its precharge ends
* until CLK starts to rise, blb in cycles 1, 2 and 5 and bl in cycles 3 and 4
vsink sink 0 {pc*vdd-dvin}
ssbl bl sink wlbl 0 switch
ssblb blb sink wlblb 0 switch
vwlblb wlblb 0 pwl(0 0 {tpre+50p} 0 {tpre+60p} 1 {tlow-10p} 1 {tlow} 0
+ {period+tpre+50p} 0 {period+tpre+60p} 1 {period+tlow-10p} 1 {period+tlow} 0
+ {4*period+tpre+50p} 0 {4*period+tpre+60p} 1 {4*period+tlow-10p} 1 {4*period+tlow} 0)
vwlbl wlbl 0 pwl(0 0 {2*period+tpre+50p} 0 {2*period+tpre+60p} 1 {2*period+tlow-10p} 1 {2*period+tlow} 0
+ {3*period+tpre+50p} 0 {3*period+tpre+60p} 1 {3*period+tlow-10p} 1 {3*period+tlow} 0)
.model switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
let stop = 5 * periodc
tran 2p $&stop 0 5p

let half = 0.5 * vddc
let tenth = 0.1 * vddc
let swing = 0.9 * vddc
let latch = v(outp) - v(outn)
let separation = abs(latch)
let input = v(bl) - v(blb)

* charge that each supplying source delivers, outflowing current only
let from_vdd = -i(vvdd) * (-i(vvdd) gt 0)
let from_clk = -i(vclk) * (-i(vclk) gt 0)
let from_en = -i(ven) * (-i(ven) gt 0)
let from_bl = -i(vprebl) * (-i(vprebl) gt 0) - i(vpreblb) * (-i(vpreblb) gt 0)

* every cycle: input and latch at the CLK rise, and the decision at the end
foreach k 1 2 3 4 5
  let rise = ($k - 1) * periodc + tlowc
  let done = $k * periodc - 1e-11
  meas tran cycle_input_$k find input at=$&rise
  meas tran cycle_latch_$k find latch at=$&rise
  meas tran cycle_decision_$k find latch at=$&done
end

* the input must have arrived, the previous decision must be erased, and the decision right
let sign_ok = (cycle_input_1 gt 0) & (cycle_input_2 gt 0) & (cycle_input_3 lt 0) & (cycle_input_4 lt 0) & (cycle_input_5 gt 0)
let arrived = (abs(abs(cycle_input_1) - dvinc) le 0.0005) & (abs(abs(cycle_input_2) - dvinc) le 0.0005) & (abs(abs(cycle_input_3) - dvinc) le 0.0005) & (abs(abs(cycle_input_4) - dvinc) le 0.0005) & (abs(abs(cycle_input_5) - dvinc) le 0.0005)
let erased = (abs(cycle_latch_5 - cycle_latch_2) le 0.001) & (abs(cycle_latch_3 - cycle_latch_4) le 0.001)
let right = (cycle_decision_1 gt 0) & (cycle_decision_2 gt 0) & (cycle_decision_3 lt 0) & (cycle_decision_4 lt 0) & (cycle_decision_5 gt 0)

if (sign_ok & arrived) eq 0
  echo "read: FAIL: the bitline differential at a CLK rise is more than 0.5 mV from dvin"
else
  if erased eq 0
    echo "read: FAIL: the latch at a CLK rise still holds the previous decision (more than 1 mV apart)"
  else
    if right eq 0
      echo "read: FAIL: a decision went the wrong way"
    else
      * measured cycles: 1 decides + from the settled sampling state, 3 decides - after +, 5 decides + after -
      foreach k 1 3 5
        let start = ($k - 1) * periodc
        let rise = start + tlowc - 1e-12
        let finish = $k * periodc
        meas tran cycle_tdec_$k trig v(clk) val=$&half td=$&rise rise=1 targ separation val=$&swing td=$&rise rise=1
        meas tran cycle_kick_start_$k when v(clk)=$&tenth td=$&rise rise=1
        let kick_from = cycle_kick_start_$k
        meas tran cycle_bl0_$k find v(bl) at=$&kick_from
        meas tran cycle_blb0_$k find v(blb) at=$&kick_from
        meas tran cycle_blmax_$k max v(bl) from=$&kick_from to=$&finish
        meas tran cycle_blmin_$k min v(bl) from=$&kick_from to=$&finish
        meas tran cycle_blbmax_$k max v(blb) from=$&kick_from to=$&finish
        meas tran cycle_blbmin_$k min v(blb) from=$&kick_from to=$&finish
        meas tran cycle_qvdd_$k integ from_vdd from=$&start to=$&finish
        meas tran cycle_qclk_$k integ from_clk from=$&start to=$&finish
        meas tran cycle_qen_$k integ from_en from=$&start to=$&finish
        meas tran cycle_qbl_$k integ from_bl from=$&start to=$&finish
        let tdec_ps = cycle_tdec_$k * 1e12
        let energy_vdd_fj = vddc * cycle_qvdd_$k * 1e15
        let energy_clk_fj = vddc * cycle_qclk_$k * 1e15
        let energy_en_fj = vddc * cycle_qen_$k * 1e15
        let energy_bl_fj = vddc * cycle_qbl_$k * 1e15
        let energy_fj = energy_vdd_fj + energy_clk_fj + energy_en_fj + energy_bl_fj
        * the larger of two numbers is (a + b + |a - b|) / 2
        let up_bl = abs(cycle_blmax_$k - cycle_bl0_$k)
        let down_bl = abs(cycle_blmin_$k - cycle_bl0_$k)
        let up_blb = abs(cycle_blbmax_$k - cycle_blb0_$k)
        let down_blb = abs(cycle_blbmin_$k - cycle_blb0_$k)
        let kick_bl = (up_bl + down_bl + abs(up_bl - down_bl)) / 2
        let kick_blb = (up_blb + down_blb + abs(up_blb - down_blb)) / 2
        let kick_mv = 500 * (kick_bl + kick_blb + abs(kick_bl - kick_blb))
        let reset_err_mv = 1000 * (cycle_latch_$k - cycle_input_$k)
        echo "read: cycle $k"
        print tdec_ps energy_fj kick_mv reset_err_mv
        print energy_vdd_fj energy_clk_fj energy_en_fj energy_bl_fj
      end
    end
  end
end
.endc
.end
