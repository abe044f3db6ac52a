Decision time with wire resistance
==================================

The decision_time row allows 400 ps on the extracted block at every corner.
The block of trial 158 of the study ltsa-offset-bound met it on the
capacitance-only netlist, with 381.1 ps at ss_hot. On the netlist that
``signoff extract`` writes with ``parasitics = "rc"`` for the same layout, the
read bench at ss_hot reads 450.9 ps. This record gives what was done to meet
the row on the RC netlist, and what each step gave.

Every decision time below is the worse of the read bench's two measured
cycles, from ``signoff sim signoff/ltsa.toml read`` in a scratch copy of the
repository whose configuration sets ``parasitics = "rc"`` on the cell.

Where the resistance sits
-------------------------

``citsam resistance`` reads an RC netlist and gives, for each net, the
resistance from its root to every device terminal on it. The root is the pin
of a port net, and for tail and foot the terminals of the device that drives
them (N3 for tail, N4 for foot), taken as one node. Shorted dummies carry no
current and are left out.

.. list-table::
   :header-rows: 1

   * - Net
     - Trial 158, old layout (ohm)
     - Mended layout, same sizing (ohm)
     - Trial 2 of ltsa-rc, signed off (ohm)
   * - tail
     - 109.5 to 133.5
     - 124.9 to 169.2
     - 124.8 to 169.2
   * - foot
     - 17.9 to 253.2
     - 13.0
     - 6.5
   * - outp
     - 130.9 to 422.4
     - 130.9 to 422.4
     - 130.9 to 422.4
   * - outn
     - 130.4 to 480.2
     - 130.4 to 480.2
     - 130.4 to 480.2
   * - clk
     - 368.4 to 705.2
     - 369.2 to 705.4
     - 369.2 to 1037.3
   * - vss
     - 172.1 to 296.5
     - 24.3 to 320.5
     - 22.7 to 319.8
   * - vdd
     - 66.1 to 148.7
     - 65.8 to 135.5
     - 65.8 to 135.5

The first two columns come from ``citsam resistance`` on the RC netlists of the
two layouts in scratch copies, and the third from ``build/extracted/ltsa.spice``
of ``make signoff`` at commit 4d632db. The clock reaches the gates of N3 through
more poly on the signed-off block, whose N3 fingers are 5 um tall and
contacted at one end. On the mended layout, where that path was 705 ohm,
removing every clock resistor saved 2.6 ps at ss_hot.

The resistance that remains is mostly contacts. The kit's Magic extraction
rules give 185 ohm for each licon cut on n+ diffusion, 585 ohm on p+
diffusion and 152 ohm on poly, against 9.3 ohm for an mcon and 4.5 ohm for a
via. A 1.53 um finger of the input pair has four cuts in each of its regions,
about 46 ohm together. The highest tail figure of the mended layout belongs to
the two regions beside the dummies, whose contacts were halved on purpose, as
the section on the systematic offset explains.

Attempt 1, the mended layout
----------------------------

The generator was changed where the resistance sat, with the sizing of trial
158. N4 is drawn as two fingers of 4.44 um in place of four of 2.22 um, with the
same total width.

- The foot row stands beside both the ring and the well, in the order tail N3
  foot N4 vss N4 foot N3 tail. Every foot region lies between an N3 and an N4
  finger, so that the decision current crosses no foot wire. The row is
  taller and shorter than before, and the block shrinks from 10.07 by 7.63 um
  to 9.37 by 7.63 um.
- Every region of the foot row carries metal1 with an mcon row along its whole
  contact. The vss regions run on metal1 straight down to the rail, the first
  tail region takes the tail bus from the input row, and the other tail and
  foot regions join on metal2 across the row.
- N3 takes its gate contacts just above its own diffusion, so that the short
  N3 beside the tall N4 keeps a short poly run. The clock joins them on
  metal2 over the taller regions.
- The source regions of P1 and P2 carry metal1 with an mcon row along their
  contacts.

On the RC netlist the mended layout reads these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - tdec (ps)
     - Energy (fJ)
     - Kickback (mV)
   * - tt
     - 317.1
     - 147.4
     - 20.6
   * - tt_cold
     - 282.4
     - 140.3
     - 17.1
   * - tt_hot
     - 375.5
     - 159.5
     - 25.1
   * - ss_cold
     - 321.9
     - 135.9
     - 13.7
   * - ss_hot
     - 418.0
     - 153.0
     - 22.1
   * - ff_cold
     - 253.9
     - 145.1
     - 20.5
   * - ff_hot
     - 348.5
     - 168.8
     - 27.7

The row is missed at ss_hot alone, by 4.5 %. Runs of the RC deck at ss_hot
with the resistors of one net at a time set to 1 mohm, on an earlier state of
the mended layout that read 420.3 ps, show what each net still costs.

.. list-table::
   :header-rows: 1

   * - Resistors removed
     - tdec at ss_hot (ps)
   * - none
     - 420.3
   * - tail
     - 405.6
   * - outp and outn
     - 406.6
   * - vdd
     - 412.0
   * - vss
     - 416.3
   * - clk
     - 417.7
   * - foot
     - 419.1
   * - all
     - 376.0

Two further changes were tried and left out. Metal1 with an mcon row over the
tail regions of the input pair lowered the tail resistance from 102 to
126 ohm to 93 to 110 ohm and moved ss_hot from 420.3 ps to 420.5 ps. Metal1
over the drain regions as well lowered outp and outn to 91 ohm at their
nearest terminals and moved ss_hot to 422.6 ps. The metal added more
coupling between the outputs and tail than the resistance it removed.

Widening N3 and N4 beside the rows costs no area, because the foot row is
shorter than the cell is tall. Two such sizings and the mended one started the
search of attempt 2, as its trials 0 to 2.

The systematic offset of the RC netlist
---------------------------------------

The wide Monte Carlo of the mended layout read a mean offset c of −0.16 mV at
tt on the capacitance-only netlist and −1.83 mV on the RC netlist, with 100
samples of each and the same seeds. At ff_cold the RC netlist read −2.74 mV.
Removing the resistors of tail alone brought c back to +0.18 mV, so the
offset sat in the tail network, and it had two causes.

- Magic's resistance extraction joined both sides of the right-hand dummy in
  one node. The outer region of that dummy, which has a contact of its own,
  then fed the outermost N1 finger's source in parallel with that finger's own
  contact, and that source read 101.9 ohm against 125 ohm for every other
  source. The left-hand dummy was not joined, so the effect fell on one N1
  finger. The outer region of each dummy now reaches tail only through the
  dummy's gate poly, about 900 ohm, and the spread of the sources fell to 123
  to 126 ohm. c read −1.06 mV at tt and −1.61 mV at ff_cold.
- The tail regions beside the dummies each carry one finger of N1, while the
  middle region carries two fingers of N2 and the others one of each. With
  equal contacts, N1's outer fingers see half the source resistance of the
  others. Their contacts are now half as tall, and c read +0.19 mV at tt and
  0.00 mV at ff_cold.

Both are part of the mended layout whose figures are given above.

Attempt 2, the search on RC candidates
--------------------------------------

The study ltsa-rc of ``doc/search_rc.rst`` ran 100 trials with Optuna's TPE
sampler and seed 1, two trials at a time with four cores each on 8 cores, in
3454 s from the first start to the last end. Every trial was drawn with the
mended generator and extracted with ``parasitics = "rc"``, and the search held
the filters and rows of the earlier study. The finger widths of N3 and N4 may
now reach 5.0 um, since the foot row stands beside the rows. Its first three
trials were the sizings of attempt 1.

.. list-table::
   :header-rows: 1

   * - Trial
     - Sizing
     - tdec at ss_hot (ps)
     - Model sigma (mV)
     - Area (um²)
     - Outcome
   * - 0
     - trial 158, N4 as 2 × 4.44 um
     - 418.0
     - 8.07
     - 73.63
     - misses decision_time and the sigma filter
   * - 1
     - N3 2 × 4.5 um, N4 2 × 5 um
     - 393.7
     - 8.05
     - 73.63
     - misses the sigma filter
   * - 2
     - N3 and N4 2 × 5 um
     - 396.5
     - 7.97
     - 72.70
     - passes every filter and meets every constrained row

On the RC netlist the model sigma of the input pair of trial 158 rose from
7.84 mV to 8.07 mV at ss_cold, because a rose from about 0.98 to 1.00, so the
first two trials miss the 8.0 mV bound by less than 1 %. Of the 100 trials, 2
passed every filter and met decision_time, kickback and area, 25 missed a
filter, and 73 passed the filters and missed a row. The shortest decision
time, 391.2 ps, came from trial 92 with 77.64 um², and the least-area trial
that passes everything is trial 2. In a scratch copy its offset row read
28.92 mV at ff_cold, its worst corner, and the confirming Monte Carlo read
27.09 mV there with a probability of 0.129 of failing a fresh draw, so it was
chosen and the block is built at it.

``make signoff`` at commit 4d632db, which rebuilt the block, reads these
figures on the RC netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - tdec (ps)
     - Energy (fJ)
     - Kickback (mV)
     - Offset row (mV)
   * - tt
     - 306.9
     - 163.5
     - 20.7
     - 27.45
   * - tt_cold
     - 275.1
     - 155.7
     - 17.2
     - 27.88
   * - tt_hot
     - 360.4
     - 176.9
     - 25.2
     - 26.26
   * - ss_cold
     - 310.4
     - 150.8
     - 13.8
     - 27.49
   * - ss_hot
     - 396.5
     - 170.0
     - 22.2
     - 26.05
   * - ff_cold
     - 250.4
     - 160.9
     - 20.6
     - 28.92
   * - ff_hot
     - 338.2
     - 186.8
     - 27.9
     - 27.73

Decision time holds at every corner, with 0.9 % of margin at ss_hot. The
wider foot costs energy, 186.8 fJ at ff_hot against 168.6 fJ for the block of
trial 158 on its capacitance-only netlist. The energy row stays out of reach
and open. No third attempt was needed.
