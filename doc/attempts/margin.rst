Margins for offset and decision time
====================================

The block of trial 2 of ltsa-rc meets decision_time with 396.5 ps at ss_hot,
0.9 % inside the row, and its confirming run at seed 6029 gives a probability
of 0.183 at ff_cold that a fresh draw of the offset row's samples fails the
row. The margins asked of it are decision_time of 380 ps or less at the four
corners of the read bench, and a model sigma at Vpc = VDD under which that
probability is 0.05 or less. This record gives the bound, the block's margins,
what the study with margins and three attempts gave, and why no sizing met both
margins within the area row. ``citsam:confirm:ff_cold`` stays listed in
``signoff/pending``.

The offset bound
----------------

The offset row judges \|mean\| + 3 s of 30 samples against 30 mV. The sample
mean and the sample sigma of a normal draw are independent, so the probability
that a fresh draw fails is one minus an integral over the chi-square law of
29 s²/sigma² of the chance that the sample mean lies within 30 mV − 3 s of
zero. ``citsam.confirm.failure_probability`` evaluates that integral, and the
confirming run reports it. At the search's mean bound of 2 mV, the root of that
probability minus 0.05 in sigma is 7.565 mV. A smaller sigma or mean fails less
often. In ``tests/test_search.py``, 2000 synthetic draws of 30 samples from a
normal law at 2 mV and 7.565 mV, seed 1, fail the row within 0.02 of 0.05. A
study started with ``--margins`` bounds the model sigma at Vpc = VDD by
7.565 mV at every Monte Carlo corner and holds decision_time to 380 ps.

The block's margins
-------------------

``make confirm`` and ``make confirm-fresh`` ran at commit 86f8072 on the
block's RC netlist, 400 samples at every corner, and wrote ``doc/confirm.rst``
at seed 7 and ``doc/confirm_fresh.rst`` at seed 6029.

.. list-table::
   :header-rows: 1

   * - Figure
     - Block
     - Margin asked
   * - decision_time, worst corner
     - 396.5 ps at ss_hot
     - 380 ps
   * - Confirming probability at seed 7, worst corner
     - 0.129 at ff_cold, sigma 8.35 mV
     - 0.05
   * - Confirming probability at seed 6029, worst corner
     - 0.183 at ff_cold, sigma 8.59 mV
     - 0.05
   * - Model sigma at Vpc = VDD, worst Monte Carlo corner, trial 0 of ltsa-margin
     - 7.97 mV
     - 7.565 mV

Why both margins are not met within the area row
------------------------------------------------

The model sigma falls with the root of the input pair's area, so the 7.97 mV of
the block asks for (7.97 / 7.565)² = 1.11 times the area of N1 and N2, about
1.02 um² each in place of 0.918 um². The larger gates and drains load outp and
outn, and the decision slows. Trial 1 of ltsa-margin, the block with N1 and N2
at 4 fingers of 1.8 um (1.08 um² each), reads 7.37 mV and 403.7 ps at ss_hot,
so the offset margin is met and decision_time moves away from 380 ps. A faster
decision needs more tail current, a wider foot N3 and N4, and the foot is drawn
beside the rows, so its width adds to the bounding box. The attempts below
show the speed that a foot buys and the area that it costs.

Study with margins
------------------

The study ltsa-margin ran with ``make size`` at commit 711971e in a scratch
copy, from the block and the three sizings of ``sizing/starts_margin/``, and
was stopped after 37 trials to free the cores for the attempts and
sign-off. The two trials running then are marked failed in the study.
``doc/search_margin.rst`` reports it, with the trials nearest each bound. Of
the 37, 29 missed a filter, and each of those the stretch filter among others,
counting an unmeasured figure as missed as the search does. The search keeps
that filter as it is, and ``doc/attempts/stretch.rst`` records that the stretch row
and decision_time are not met together. Seven passed every filter, and each of
them missed decision_time, with 529.6 ps or more at its worst corner. No trial met
380 ps, and the only one under 400 ps is the block itself, trial 0, at
396.5 ps, which misses the offset bound. With no trial through every
filter and row, the command fell back to trial 29, which passes the filters
and misses decision_time with 529.6 ps and kickback with 32.75 mV. It was not
taken, since it misses two rows that the block meets.

Three attempts
--------------

Each attempt is a sizing file under ``doc/attempts/margin/``, run with
``citsam trial FILE --margins --cores 4`` at commit 9432992, which draws,
checks, extracts and simulates it as a trial of the search does. All three
start from the larger input pair of ``sizing/starts_margin/input_wide.toml``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Model sigma (mV)
     - decision_time at ss_hot (ps)
     - Area (um²)
     - Stretch model sigma (mV)
   * - wide_foot
     - N3 and N4 as 4 fingers of 3.5 um
     - 7.565
     - 384.3
     - 89.04
     - 9.93
   * - small_pass
     - wide_foot with P3 and P4 at 0.7/0.35 um
     - 7.20
     - 388.0
     - 88.88
     - 11.45
   * - small_load
     - wide_foot with P1 and P2 at 2 fingers of 1.5 um
     - 7.40
     - 411.8
     - 84.60
     - 10.15

The wide foot brings the larger input pair from 403.7 ps to 384.3 ps and meets
the offset bound, but grows the block from 75.2 um² to 89.0 um², past the
80 um² area row, and still misses 380 ps by 1.1 %. Smaller pass devices take
load off the outputs but slow the reset, and the decision reads 388.0 ps. A
smaller load pair saves area and raises the stretch term, and the decision
slows to 411.8 ps. Every attempt misses the stretch filter.

Outcome
-------

No sizing of the study or of the attempts meets decision_time of 380 ps and the
7.565 mV offset bound within 80 um². The block stays at trial 2 of ltsa-rc,
with 0.9 % of margin on decision_time at ss_hot and a confirming probability at
ff_cold of 0.129 at seed 7 and 0.183 at seed 6029. The layout changes that
might buy the speed without the area, shorter output wiring with the larger
input pair and a split tail strap, were not drawn.
