Offset floor of the current-latch variant
=========================================

The plain variant's offset row reads 55.3 to 62.5 mV against 30 mV, worst at
ff_cold. At Vpc = VDD the input pair leaves saturation early, and the latch
pair N1/N2 carries 81 to 88 % of the model's variance in ``doc/fit_clsa.rst``.
The search holds the model sigma at VDD at 8.0 mV or less and \|c\| at 2 mV or
less. This record gives the least model sigma that the plain topology reaches
within the area row, the study's best figure and three attempts. The row stays
in ``signoff/pending`` as ``clsa:spec:offset``, and the fault
clsa_input_half_width stays listed until row 1 passes.

The floor
---------

The model sigma at VDD is the root of (a·sigma(Diff(Vtn)))² +
(d·sigma(Diff(Vti)))², since b stays below 0.04. Each sigma is the kit's
constant of 5.456 mV·um times the root of 2 / (W·L). For gate areas Gn of each
latch device and Gi of each input device with a fixed sum, the variance is
least when Gn / Gi = a / d, and is then 2 × 5.456² × (a + d)² / (Gn + Gi). With
a = 1.79 and d = 0.84, the largest of ``doc/compare_clsa.rst`` at VDD, a model
sigma of 8.0 mV needs Gn + Gi = 2 × 29.77 × 6.92 / 64 = 6.44 um², so the four
devices of the two pairs hold 12.9 um² of gate.

``make candidate CELL=clsa CANDIDATE=doc/attempts/clsa/all_least.toml
CHECKS=drc,lvs`` draws every device at the kit's least size in
68.244 um². Its pairs hold 0.76 um² of gate, so the rest of the cell
takes at least 67.49 um². Even if the pairs' gates were the only area
that they added, the cell at the bound would measure 80.36 um², over
the 80 um² of the area row. The offset row itself asks for \|mean\| + 3 sigma of
30 mV, which allows about 9.3 mV of sigma at a mean of 2 mV, and 9.5 um² of
gate in the pairs, so the row is not shown out of reach by area alone. Every
drawn finger adds more than its gate to the outline, and a latch pair that
large loads both outputs, which the decision-time and reset checks refuse at
the least sizes around it.

The study's best figure
-----------------------

No trial of the 100 of the study clsa-least-area, in ``doc/search_clsa.rst``,
passes the sigma filter, which stands for the row, so none passes every filter.
Its trials ran in 6809 s on 8 cores, four at a time on two cores each. The
least model sigma at VDD is 13.54 mV, from trial 93 at 127.80 um², with its
latch pair at 2 x 2.2/0.15 um and its input pair at 4 x 1.22/0.16 um. The
block, trial 0, reads 19.15 mV. The front of area against the model sigma in
the report runs from 19.15 mV at 119.57 um² to 13.54 mV at 127.80 um², and no
trial that decided came within 5 mV of the bound.

Attempts
--------

``doc/attempts/clsa_topologies.rst`` gives the two changes of the circuit in
full, with the offset row's 30 samples at Vpc = VDD. The third attempt ran with
``citsam trial --cell clsa`` on its sizing file in ``doc/attempts/clsa/``, at
commit a98d885, whose wide Monte Carlo gives the model sigma.

==================================== ======================================= ==================================
Attempt                              Offset                                  Other rows
==================================== ======================================= ==================================
Input isolation switches, 1.0 um     row 30.12 mV at ff_hot                  kickback 31.5 mV
Input isolation switches, 0.42 um    row 27.30 mV at ss_cold, met            kickback 13.5 mV, met
Clocked branches                     row 221.2 mV at ff_cold                 read bench fails at every corner
Latch pair at 2 x 2.0/0.3 um         model sigma 24.62 mV at ff_hot          tdec 971.0 ps at ss_hot
==================================== ======================================= ==================================

The longer latch pair did not halve its term. In the trial's wide Monte Carlo,
a at VDD rose from 1.82 on the block, trial 0 of the study, to 3.38 at ff 125 C,
so the model sigma grew from 19.1 to 24.6 mV, \|c\| from 3.3 to 12.3 mV, and
the decision slowed to 971.0 ps at ss 125 C. The scaling of a with the root of
W/L that the hand figure assumed does not hold for this latch. The isolation
switches at 0.42 um meet the row at every corner, with a sample sigma of 7.5 to
7.8 mV and 119.57 um², so a change of topology meets the row where no drawn
sizing of the plain variant has.
