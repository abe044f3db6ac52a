Kickback floor of the current-latch variant
===========================================

The plain variant reads 75.0 to 110.2 mV of kickback on its 50 fF bitlines
against the 30 mV of the row, worst at ff 125 C. While CLK is low, tail charges
through the input pair towards Vpc. At the CLK rise it falls to ground, and the input
pair's gate capacitance carries that step to both bitlines in the same
direction. This record gives the least kickback that the plain topology reaches
at the offset bound, the study's best figure and three attempts. The row stays
in ``signoff/pending`` as ``clsa:spec:kickback``.

The floor
---------

At the search's bound the input pair alone holds the model sigma at 8.0 mV,
so with the kit's constant of 5.456 mV·um each device needs
W·L = 2 × (5.456 / 8.0)² = 0.930 um². The kit's nfet_01v8_lvt models give a
toxe of 4.148 nm, so Cox = 3.9 × 8.854 aF/um / 4.148 nm = 8.325 fF/um², and a
source overlap cgso of 0.239 fF/um. In saturation the gate-source capacitance
is two thirds of Cox·W·L plus the overlap:

========================= ========== ============ ==============
Input pair at 0.930 um²   W (um)     Cgs (fF)     Kickback (mV)
========================= ========== ============ ==============
L = 0.15 um               6.2        6.645        119.2
L = 0.25 um               3.72       6.053        109.8
No overlap, any W and L   -          5.163        95.1
========================= ========== ============ ==============

The kickback is Cgs·ΔV(tail) / (Cbl + Cgs) with Cbl = 50 fF. ΔV(tail) comes
from ``make kickback-clsa`` at commit a14ed18, which runs
``citsam kickback --cell clsa --corner ff_hot`` on the extracted RC netlist of
the block. In that deck both bitlines of one copy stay on sources at Vpc = VDD,
and tail falls from 1.0198 V before the CLK rise to 0.0041 V, a swing of
1.0157 V. Tail comes within 0.18 V of Vpc through the input pair while CLK is
low, so the swing follows Vpc and not the pair's size. Even an input pair without overlap at the offset bound therefore
kicks its bitlines by 95 mV, more than three times the row, and a smaller pair
lowers the kickback only as fast as it raises the offset.

Against the read bench
----------------------

The block's input pair is 4 x 1.55/0.15 um, so the hand figure is the first line
of the table, 119.2 mV. The read bench of ``signoff run signoff/clsa.toml`` at
commit a14ed18 gives 110.2 mV at ff 125 C, so the hand figure is 1.08 times the
bench's. The second copy of the same probe deck releases both bitlines as CLK
starts to rise and reads 126.6 mV.

The two differ for three reasons. The hand figure holds Cgs at its saturated
value over the whole swing, while N3 and N4 start the edge near cut-off and end
it in the linear region, where the model gives 2.47 fF of Cgs and 2.43 fF of
Cgd for N4's four fingers. Their drains xp and xn fall with tail, which adds
coupling through Cgd that the hand figure leaves out. In the bench the two
bitlines start 50 mV apart and the decision pulls one side's drain down
sooner, while the probe's copy has equal inputs.

The study's best figure
-----------------------

No trial of the 100 of the study clsa-least-area, in ``doc/search_clsa.rst``,
passes every filter, and none meets the row. Its trials ran in 6809 s on 8
cores, four at a time on two cores each. The least kickback of a trial that
decided at every read corner is 58.5 mV at ff 125 C, from trial 22, whose input
pair of 4 x 0.60/0.17 um holds 0.408 um² of gate a device and gives 12.1 mV of
sigma of Diff(Vti) by the kit's constant, half again the bound. Its model sigma
at 0.7 VDD, where the input pair dominates, is 12.37 mV. The hand figure for
that pair, with the block's tail swing, is 2.838 fF × 1.0157 V / 52.84 fF =
54.6 mV, 0.93 of the trial's kickback. The block, trial 0, reads 110.2 mV.

Attempts
--------

``doc/attempts/clsa_topologies.rst`` gives the two changes of the circuit in
full, and the third attempt ran with ``citsam trial --cell clsa`` on its
sizing file in ``doc/attempts/clsa/``, at commit a98d885.

================================= ================================ ==================================
Attempt                           Kickback, worst corner (mV)      Other rows
================================= ================================ ==================================
Input isolation switches, 1.0 um  31.5 at ff_hot                   offset 30.12 mV at ff_hot, missed
Input isolation switches, 0.42 um 13.5 at ff_hot, met              offset 27.30 mV at ss_cold, met
Clocked branches                  not measured on the RC netlist   read bench fails at every corner
Input pair at 4 x 0.93/0.25 um    97.5 at ff_hot                   tdec 879.4 ps at ss_hot
================================= ================================ ==================================

The isolation switches take the input gates off the bitlines while CLK is
high, so the tail step no longer reaches them, and what is left is the charge
that the switches inject as they open, which falls with their width. At
0.42 um the row is met at every corner, with 6.8 to 13.5 mV. The clocked
branches keep tail at ground, and on the schematic netlist they read 15.6 to
22.1 mV, but the drawn cell does not decide. The longer input pair keeps its
area and drops 40 % of the overlap, and reads 97.5 mV at ff 125 C against the
hand figure of 109.8 mV, 0.89 of it.

The plain topology cannot meet the row at the offset bound, since its floor is
95 mV. The row is met by the isolation switches, a change of topology that is
recorded here and in ``doc/attempts/clsa_topologies.rst`` and not built as a
variant of its own.
