First read after a long CLK low
===============================

The read bench measures cycle 1, which starts from the settled sampling state
of the operating point, beside cycles 3 and 5, which each follow 9 ns of CLK
low after a decision of the other sign. On the block of trial 2 of ltsa-rc,
``signoff sim signoff/ltsa.toml read`` at commit ab11b05 read 410.6 ps at
ss_hot in cycle 1 against 395.3 and 396.5 ps in cycles 3 and 5, so the
decision_time row missed there. Cycle 1 was slower than the worse of cycles 3
and 5 by 5.4 ps at ff_hot to 15.4 ps at ss_cold, and only ss_hot crossed
400 ps. This record gives the cause, the
levers, and three attempts, of which the third is the block.

The cause
---------

While CLK is low, N3 is off and tail floats. N1 and N2 have their gates and
drains near Vpc, and their subthreshold current charges tail towards
VDD − Vtn until N3's leakage balances it. At the CLK rise the foot must remove
that charge before N1 and N2 conduct and the latch regenerates.

A copy of the read deck of the run at ss_hot, with ``wrdata`` added for tail,
foot, the outputs and CLK, gave these figures for cycles 1 and 3. Times are
from CLK crossing 0.5 VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - Cycle 1
     - Cycle 3
   * - tail at the CLK rise
     - 1.002 V
     - 0.783 V
   * - tail at its peak during the edge, coupled up through N3's overlap
     - 1.134 V
     - 0.908 V
   * - tail falls through 0.6 V
     - 34.0 ps
     - 28.5 ps
   * - \|V(outp) − V(outn)\| reaches 0.2 V
     - 100.0 ps
     - 90.6 ps
   * - \|V(outp) − V(outn)\| reaches 0.9 VDD
     - 410.7 ps
     - 395.4 ps

Tail is 5.5 ps late at 0.6 V, and the decision starts with N1 and N2 further
off, so the delay grows to 15 ps by the end of the regeneration.

The levers
----------

Each figure below comes from a copy of the block's extracted netlist with one
device's width and source and drain areas, or one net's wire resistors,
scaled, run in a copy of the read deck at ss_hot by ngspice directly. The
copies were not drawn, so they keep the block's wiring. The copy of the
unchanged netlist reads 410.7 ps, 0.1 ps from the signoff run.

.. list-table::
   :header-rows: 1

   * - Change
     - Cycle 1 at ss_hot (ps)
     - Energy at ss_hot, worst cycle (fJ)
   * - none
     - 410.7
     - 170.0
   * - N3 1.2 times as wide
     - 408.0
     - 177.2
   * - N3 1.4 times as wide
     - 406.5
     - 184.2
   * - N4 1.4 times as wide
     - 403.2
     - 170.3
   * - N4 2 times as wide
     - 397.2
     - 170.5
   * - N4 2.5 times as wide
     - 394.8
     - 170.6
   * - N3's drain on tail at half its area and perimeter
     - 409.3
     - 168.2
   * - tail's wire resistors halved
     - 404.3
     - 170.2
   * - clk's wire resistors at a quarter
     - 405.8
     - 170.2

N3's gate is on CLK, so every micrometre of N3 adds CLK energy, and its
overlap couples tail further up at the edge. N4's gate is on EN, which is
static, so a wider N4 strengthens the foot stack without switching energy.
Tail's wire resistance comes mostly from the diffusion contacts of the input
pair's 1.53 um fingers, which the pair's own size sets.

Attempts
--------

Each attempt was drawn by the generator, judged for DRC and LVS with
``make candidate CHECKS=drc,lvs`` in a scratch copy, extracted with
resistance, and run on the read bench at every corner with ``signoff sim``.
A change of layout renumbers the devices of the extracted netlist and so
draws the offset row's 30 samples afresh, and each attempt's offset row ran with
``signoff sim signoff/ltsa.toml offset --samples 30 --at pc=1.0`` in its copy.
The block of trial 2 reads 28.92 mV at ff_cold there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Area (um²)
     - Cycle 1 at ss_hot (ps)
     - Energy at ff_hot (fJ)
     - Offset row at ff_cold (mV)
   * - 1\. N4 at 4 × 5 um, the foot row of commit ab11b05
     - 79.372
     - 396.4
     - 187.9
     - 30.94
   * - 2\. N4 at 4 × 5 um, both N3 fingers on one tail region
     - 79.372
     - 393.8
     - 184.8
     - 30.35
   * - 3\. as 2, with N1 and N2 at 4 × 1.59 um
     - 79.987
     - 395.3
     - 186.3
     - 24.18

``doc/attempts/first_read/n4_four.toml`` holds the sizes of attempts 1 and 2.
Attempt 1 ran through ``signoff run --only drc,lvs,spec`` in its copy, where
only offset and energy failed. Attempt 2 moved the foot row to the order
vss N4 foot N3 tail N3 foot N4 vss, so that the two N3 fingers share one tail
region, and brought the tail bus and the clock onto metal2 before the row.
Its tail resistance from N3 to the input pair fell from 125 to 169 Ω to 103
to 148 Ω. Both meet decision_time and fail the offset row at ff_cold, which
the block meets, and were left out.

Attempts 1 and 2 hold the input pair's fingers at the same places in the
extracted netlist, X0, X4, X5, X9, X11, X15, X19 and X20, and their offset
rows read the same draw: a sigma of 9.40 and 9.38 mV at ff_cold, against
8.35 mV from 400 wide samples of the same input pair on the block of trial 2
at seed 7. Attempt 3 gives N1 and N2 the 0.06 um of cell height
that the area row leaves, 3.9 % more gate area and 1.9 % less model sigma.
Its extracted netlist orders the devices otherwise, and its offset row reads a
sigma of 7.57 mV at ff_cold. Most of the 6 mV between attempts 2 and 3 is
therefore the draw, not the design. A sizing with N4 at 2 × 6 um, drawn
only for this probe, whose 20 devices Magic also orders otherwise, read
23.88 mV at ff_cold on the same input pair as the block of trial 2. The confirming runs, which draw 400
samples, are what judge the change of offset.

Attempt 3 is the block. On its RC netlist ``citsam confirm`` gave a
probability of 0.119 at ff_cold at seed 7 and 0.1007 at seed 6029, against
0.129 and 0.183 on the block of trial 2, so the listed miss at seed 6029 is
met.

The block
---------

The block is attempt 3. ``signoff run signoff/ltsa.toml`` on the files of
commit f856e15 gave these figures of the read bench, the worst of its three
measured cycles at each corner, with cycle 1 the worst decision time at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - tdec (ps)
     - Energy (fJ)
     - Kickback (mV)
     - Offset row (mV)
   * - tt
     - 312.6
     - 162.5
     - 20.9
     - 23.12
   * - tt_cold
     - 281.6
     - 154.7
     - 17.4
     - 23.48
   * - tt_hot
     - 358.1
     - 175.9
     - 25.5
     - 22.01
   * - ss_cold
     - 319.6
     - 149.8
     - 14.1
     - 23.22
   * - ss_hot
     - 395.3
     - 168.7
     - 22.5
     - 21.91
   * - ff_cold
     - 256.9
     - 160.2
     - 20.9
     - 24.18
   * - ff_hot
     - 335.3
     - 186.3
     - 28.1
     - 23.09

The same run met rows sigma_model and sigma_ratio at every corner and level,
at worst −1.93 % and −1.97 % at ss_hot and 0.7 VDD, the stretch row at
0.7 VDD with 21.8 mV at ss_cold, and the leakage row with 2.28 nA at ff_hot.
The area is 79.987 um². The open items that the change could worsen moved as
below, none by more than a tenth.

.. list-table::
   :header-rows: 1

   * - Open item
     - Block of trial 2
     - Block
   * - energy at ff_hot
     - 186.8 fJ
     - 186.3 fJ
   * - stretch row at 0.7 VDD, worst corner
     - 36.3 mV at ff_hot
     - 21.8 mV at ss_cold, met
   * - decision_time with the wiring scaled by 1.2 at ss 125 C
     - 414.3 ps on cycles 3 and 5
     - 412.9 ps on cycles 1, 3 and 5
   * - confirming probability at ff_cold, seed 6029
     - 0.183
     - 0.1007, met
