Topology attempts on the current-latch variant
==============================================

Two changes of the circuit aim at the variant's kickback, the row it misses
furthest. Each is drawn as the cell ``clsa`` with the ports of the plain
variant at the sizes of ``sizing/clsa.toml``, by a layout generator and a
hand-written schematic in ``mag/attempts/``. ``make attempt-clsa ATTEMPT=NAME``
draws it in ``build/attempts/clsa_NAME/``, runs
``signoff run signoff/clsa.toml --only drc,lvs`` there with the configuration
of ``mag/attempts/signoff.toml``, extracts it with resistance and runs the read
bench at every corner. The offset row's 30 samples at Vpc = VDD then ran with
``signoff sim signoff/clsa.toml offset`` in the same folder. Neither attempt has
the own layout checks of the plain variant, since ``citsam check-layout`` finds
the input pair by its gates on bl and blb, which now reach it through other
nets.

The plain variant's figures below are those of the same sizes in the run of
``signoff run signoff/clsa.toml`` at commit a14ed18. The attempts ran on the
files that commit 441f2e1 holds.

Input isolation switches
------------------------

P5 connects bl to gn, the gate of N4, and P6 connects blb to gp, the gate of
N3. Both are pfet_01v8_lvt of 0.35 um length with their gates on CLK, so the
input gates sample the bitlines while CLK is low and float while it is high.
At the CLK rise the floating gates follow tail down, and the bitlines see only
what the switches inject as they open. The switches stand in an extension of
the n-well beside P1 to P4, so the cell keeps its outline. The switch width is
``switch_width`` in ``mag/attempts/clsa_isolated.tcl``, 1.0 um unless set
before the script runs, and ``clsa_isolated_narrow.tcl`` sets it to 0.42 um,
the kit's narrowest modelled finger. Both widths pass DRC and LVS, and both
measure 119.57 um².

========= ========== ========== ========== ========== ========== ========== ========== ========== ==========
Corner    tdec (ps)  tdec (ps)  tdec (ps)  Energy     Energy     Energy     Kick (mV)  Kick (mV)  Kick (mV)
          plain      1.0 um     0.42 um    plain (fJ) 1.0 um     0.42 um    plain      1.0 um     0.42 um
========= ========== ========== ========== ========== ========== ========== ========== ========== ==========
tt        570.8      579.9      588.8      153.5      150.7      141.6      90.0       23.4       10.0
tt_cold   526.0      526.3      531.5      144.8      142.3      134.2      82.6       19.5       8.5
tt_hot    652.3      675.1      693.6      168.4      165.2      154.5      100.1      28.5       12.1
ss_cold   603.7      605.8      616.8      138.7      136.7      129.3      75.0       15.4       6.8
ss_hot    733.7      764.6      787.4      159.1      156.8      147.0      91.1       24.9       10.6
ff_cold   468.6      467.5      469.6      151.5      148.0      139.2      91.2       23.7       10.2
ff_hot    600.1      614.9      629.1      180.3      176.3      164.3      110.2      31.5       13.5
========= ========== ========== ========== ========== ========== ========== ========== ========== ==========

With the 1.0 um switches both bitlines move up by 21 to 30 mV at the CLK rise
and down by about 1 mV, where the tail step of the plain variant pulls them
down, so what is left is the charge that each switch gives its bitline as it
opens. It falls with the switch's width.

The offset row, \|mean\| + 3 sigma of 30 samples at Vpc = VDD, in mV:

========= ========== ========== ==========
Corner    Plain      1.0 um     0.42 um
========= ========== ========== ==========
tt        60.52      28.34      25.37
tt_cold   60.71      29.56      27.18
tt_hot    61.42      28.31      24.62
ss_cold   59.08      29.13      27.30
ss_hot    55.35      27.47      24.31
ff_cold   62.45      30.06      27.05
ff_hot    62.43      30.12      25.64
========= ========== ========== ==========

The sigma of the 30 samples is 7.5 to 8.1 mV at both widths, against 15.6 to
17.6 mV for the plain variant, and the means are −1.8 to −6.5 mV. That sigma is
close to the 8.0 mV that the input pair's area gives alone, so with the gates
floating the latch pair's term at VDD no longer shows. The narrow switch
meets the offset row at every corner and the kickback row at every corner,
which the plain variant misses, and it misses decision_time, energy and area as
the plain variant does. The stretch row at 0.7 VDD does not measure at ss_cold
at either width. There the latch does not fire within 1 ns with 0.84 V on its
floating gates, and the bench's 150 mV bracket decides the same way at both
ends for 20 of 20 samples at 0.42 um and 6 of 20 at 1.0 um.

The attempt is named here because it meets more rows than the plain variant.
The plan asks that such a change be drawn as a variant of its own, with its own
name, views and locked limits. That variant is not built, and the plain variant
stays built and signed off.

Clocked branches
----------------

N5 leaves the foot, and a clocked NMOS stands in each branch between the latch
and the input pair: N5 from xp to yp and N7 from xn to yn, each 2 x 2.0/0.15 um,
half of the old N5. N3 and N4 take yp and yn as drains, and tail goes straight
to N6, so with EN high tail stays at ground and the input pair's sources no
longer step at the CLK rise. The two switches form a row of four one-finger
diffusions, N5 N7 N7 N5, inside the p+ ring between the latch row and the input
row. The cell passes DRC and LVS and measures 131.6 um².

On the extracted netlist the read bench fails at every corner. At six corners
a decision goes the wrong way or the outputs hold the previous decision at the
CLK rise, and at ss_cold no decision reaches a 90 % swing within 1 ns. The
offset row at ff_cold reads 221.2 mV, mean +6.7 mV and sigma 71.5 mV. yp and yn
start each decision at 0 V, so the first 50 ps move charge from xp and xn into
them whatever the input, and the imbalances of the drawn cell then outweigh the
50 mV input. Two of them stand out in the extracted netlist: CLK couples 0.48 fF
to yp and 0.14 fF to yn, and the latch row, as the plain generator draws it,
gives outp twice the drain junction of outn. On the schematic netlist, without
wiring, the bench passes at every corner with 556 to 828 ps, 95.6 to 129.8 fJ
and 15.6 to 22.1 mV of kickback. The deeper stack misses decision_time even
there, as the plan's lumped runs found.
