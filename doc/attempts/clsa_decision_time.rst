Decision-time floor of the current-latch variant
================================================

The plain variant decides in 468.6 to 733.7 ps against the 400 ps of the row,
worst at ss 125 C. Its outputs start each decision at VDD and both fall as tail
and then xp and xn fall. The output that wins must come back to within 0.12 V
of VDD through P1 or P2 before the separation reaches 90 % of VDD, and P1 and P2
only conduct once the losing output has fallen a threshold below VDD. This
record gives a hand bound on the figure at the offset bound, the study's best
figure and three attempts. The row stays in ``signoff/pending`` as
``clsa:spec:decision_time``.

The floor
---------

A decision needs the losing output to fall by at least 1.08 V, 90 % of VDD,
since the winning one cannot rise above VDD. Its charge leaves through N1 or
N2, the input pair and the foot. Until the latch separates them, the two
outputs share the foot's current, so at best each takes half of the
saturation current of N5. The output carries the 20 fF load and the gate of
the opposite latch device. At the offset bound the latch pair cannot be small,
since at VDD its term dominates the model sigma. Even with an input pair so
large that its term vanishes, a latch device needs 2 × 5.456² × 1.79² / 8.0² =
2.98 um² of gate to hold a·sigma(Diff(Vtn)) at 8.0 mV, with a = 1.79, the
largest of ``doc/compare_clsa.rst`` at VDD, and two thirds of its Cox·W·L is
16.5 fF. The deck ``doc/studies/clsa_foot_current.sp`` gives 1.419 mA for the
hand-sized block's N5, 4 x 2.0/0.15 um, with its gate and drain at VDD at
ss 125 C. The bound is then (20 + 16.5) fF × 1.08 V / 0.709 mA = 56 ps.

That bound is far below the row, so the analysis does not show the row out of
reach. The measured figure is more than ten times the bound, so most of it is
not the discharge of the losing output. The output that wins also falls while
both share the foot's current, and comes back only through a PMOS whose gate
follows the losing output down. A larger P1 and P2 speed that recovery and load
both outputs, and a larger latch pair slows the regeneration that drives their
gates. The third attempt below, with a stronger load pair and foot, is the
fastest drawn sizing of the plain variant.

The study's best figure
-----------------------

No trial of the 100 of the study clsa-least-area, in ``doc/search_clsa.rst``,
passes every filter, and none meets the row. Its trials ran in 6809 s on 8
cores, four at a time on two cores each. The shortest worst decision time is
718.7 ps at ss 125 C, from trial 32 at 136.13 um², with a model sigma at VDD of
19.13 mV. The block, trial 0, reads 733.7 ps. No trial that decided at every
read corner came nearer, and every one of them misses the sigma filter.

Attempts
--------

``doc/attempts/clsa_topologies.rst`` gives the two changes of the circuit in
full, and the third attempt ran with ``citsam trial --cell clsa`` on its
sizing file in ``doc/attempts/clsa/``, at commit a98d885.

==================================== ================================ ==================================
Attempt                              tdec, worst corner (ps)          Other rows
==================================== ================================ ==================================
Input isolation switches, 1.0 um     764.6 at ss_hot                  kickback 31.5 mV at ff_hot
Input isolation switches, 0.42 um    787.4 at ss_hot                  kickback 13.5 mV, met
Clocked branches                     fails on the RC netlist          556 to 828 ps on the schematic
P1/P2 2 x 2.5/0.35, N5/N6 6 x 2.0    647.1 at ss_hot                  158.8 um², energy 225.4 fJ
==================================== ================================ ==================================

The stronger load pair and foot take 86.6 ps off the worst decision, 647.1
against 733.7 ps at ss 125 C, and reach 405.9 ps at ff −40 C, at 158.8 um² and
225.4 fJ. The isolation switches add 31 to 54 ps at ss 125 C, since the floating
gates follow tail down, and the clocked branches fail the read bench on the
drawn cell. No attempt comes within 240 ps of the row at ss 125 C, and the row stays
open without a floor that shows it out of reach.
