Area floor of the current-latch variant
=======================================

The hand-sized variant measures 119.57 um² against the 80 um² of the row. Its
outline holds one p+ ring around the input row and the latch row, the foot row
beside the ring, and the n-well of P1 to P4 above. This record gives the least
area that the generator draws at the offset bound, the study's best figure and
three attempts. The row stays in ``signoff/pending`` as ``clsa:spec:area``.

The floor
---------

The least cell that holds the offset bound keeps the input pair at the area
that gives 8.0 mV alone, 4 x 1.55/0.15 um, and takes every other device at the
kit's least size. ``make candidate CELL=clsa
CANDIDATE=doc/attempts/clsa/least_at_bound.toml CHECKS=drc,lvs`` draws it in
78.357 um², inside the row, and with every device at its least size
``doc/attempts/clsa/all_least.toml`` draws 68.244 um². The input pair
at the bound adds the difference, 10.113 um², for 1.356 um² more gate.
The row is within reach by geometry. What the least cell misses is its
function. ``signoff sim signoff/clsa.toml read`` in its scratch copy, on the
files of commit 441f2e1, fails at every corner. At tt the outputs still hold
4.4 to 5.9 mV of the previous decision when CLK rises, against the bench's
1 mV, and the separation reaches only 0.28 to 0.85 V by the end of each cycle,
short of the 1.08 V at which the decision time is taken. The area floor is
therefore set by the sizes at which the cell resets and decides, not by the
outline.

The study's best figure
-----------------------

No trial of the 100 of the study clsa-least-area, in ``doc/search_clsa.rst``,
passes every filter, and none meets the row. Its trials ran in 6809 s on 8
cores, four at a time on two cores each. The least area of a trial that decided
at every read corner is that of the block itself, trial 0, at 119.57 um², and
the next is trial 44 at 123.12 um². The study's best figure, 83.85 um² from
trial 6, comes from a cell that decided at no read corner.

Attempts
--------

``doc/attempts/clsa_topologies.rst`` gives the two changes of the circuit in
full.

==================================== ================ ====================================================
Attempt                              Area (um²)       Other rows
==================================== ================ ====================================================
Input isolation switches, 0.42 um    119.57           offset and kickback met, switches inside the outline
Clocked branches                     131.6            read bench fails at every corner
The least cell at the offset bound   78.357           read bench fails at every corner
==================================== ================ ====================================================

The switches fit in the outline of the plain cell, since they stand in an
extension of its n-well. The clocked branches add a row inside the p+ ring. The
least cell at the bound meets the row and does not work.
