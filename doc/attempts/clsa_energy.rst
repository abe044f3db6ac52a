Energy floor of the current-latch variant
=========================================

The plain variant draws 138.7 to 180.3 fJ a decision against the 80 fJ of the
row, worst at ff 125 C. The read bench counts the charge that every source
supplies over a full cycle, VDD, CLK, EN and the two bitline precharge sources.
This record gives a hand floor at the offset bound, the study's best figure and
three attempts. The row stays in ``signoff/pending`` as ``clsa:spec:energy``.

The floor
---------

Three charges are drawn in every cycle whatever the sizing.

- The losing output falls to ground, and P3 or P4 charges it back from VDD,
  which draws at least the 20 fF load times VDD², 28.8 fJ.
- The input pair's gate charge, which the tail step pulls off both bitlines,
  is put back by the precharge sources at Vpc. At the offset bound with no
  overlap, ``doc/attempts/clsa_kickback.rst`` gives 5.163 fF of Cgs and a tail
  swing of 1.0157 V, so each bitline gives up 5.24 fC and the two take back
  2 × 5.24 fC × 1.2 V = 12.6 fJ.
- CLK charges the gates of P3, P4 and N5. At the kit's least sizes, P3 and P4
  at 0.42/0.35 um give 0.294 um² of gate at 8.164 fF/um², from the pfet's
  toxe of 4.23 nm, and N5 at 2 x 0.42/0.15 um gives 0.126 um² at 8.325 fF/um².
  That is 3.45 fF, and 3.45 fF × 1.44 V² = 5.0 fJ.

The sum, 46.4 fJ, leaves out tail, xp and xn, which charge to about a
threshold below Vpc in each CLK-low time, the dip and recovery of the winning
output, and every junction and wire. It is below the row, so the hand floor
does not show the row out of reach. The cells that come near it do not decide.
The least cell at the bound, with every device but the input pair at its least
size, fails the read bench at every corner and reaches only 0.28 to 0.85 V of
separation within 1 ns at tt (``doc/attempts/clsa_area.rst``).

The study's best figure
-----------------------

No trial of the 100 of the study clsa-least-area, in ``doc/search_clsa.rst``,
passes every filter, and none meets the row. Its trials ran in 6809 s on 8
cores, four at a time on two cores each. The least worst-corner energy of a
trial that decided at every read corner is 151.8 fJ at ff 125 C, from trial 99
at 124.84 um², which decides in 920.8 ps at ss 125 C. The study's best figure,
96.3 fJ from trial 6, comes from a cell that decided at no read corner, so its
energy is the sum of the bench's terms over cycles without a decision. The
block, trial 0, reads 180.3 fJ.

Attempts
--------

``doc/attempts/clsa_topologies.rst`` gives the two changes of the circuit in
full, and the third attempt ran with ``citsam trial --cell clsa`` on its
sizing file in ``doc/attempts/clsa/``, at commit a98d885.

==================================== ================================ ==================================
Attempt                              Energy, worst corner (fJ)        Other rows
==================================== ================================ ==================================
Input isolation switches, 1.0 um     176.3 at ff_hot                  tdec 764.6 ps at ss_hot
Input isolation switches, 0.42 um    164.3 at ff_hot                  tdec 787.4 ps at ss_hot
Clocked branches                     not measured on the RC netlist   95.6 to 129.8 fJ on the schematic
N5/N6 at 2 x 2.0/0.15 um             160.3 at ff_hot                  tdec 809.2 ps at ss_hot
==================================== ================================ ==================================

Halving the foot takes 20.0 fJ off the worst corner, 160.3 against 180.3 fJ,
and reads 123.9 fJ at ss −40 C, the least figure of any drawn attempt, while the
decision slows to 809.2 ps at ss 125 C. The narrow isolation switches take
16.0 fJ off, the kickback charge that the precharge sources no longer put back.
The clocked branches read 95.6 to 129.8 fJ on the schematic, without wiring,
and do not decide on the drawn cell. No drawn attempt comes within 40 fJ of the
row, and the row stays open without a floor that shows it out of reach.
