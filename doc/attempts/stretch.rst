Offset at 0.7 VDD
=================

The stretch row offset_pc07 asks for \|mean\| + 3 sigma of 30 mV or less at
Vpc = 0.7 VDD, on 20 fixed samples of the offset bench at every corner. The
block of trial 2 of ltsa-rc reads 36.27 mV at ff_hot in the ``signoff run`` of
``make signoff`` at commits 4d632db and aadbfe6, and the row stays listed in
``signoff/pending``. This record gives why, the least pair areas that a hand
calculation asks for, and what three attempts gave.

Why the row is missed
---------------------

At 0.7 VDD and 125 C the load pair P1/P2 conducts early in the decision, and
its threshold difference reaches the offset with a weight b near that of the
input pair. The fit of ``doc/fit.rst`` at commit 4d632db gives a = 0.669 and
b = 0.684 at ff_hot and 0.7 VDD. The search's model takes the sigma of each
threshold difference from the kit's constants, 5.456 mV·um for
nfet_01v8_lvt and 10.89 mV·um for pfet_01v8_lvt, and the device areas.

.. list-table::
   :header-rows: 1

   * - Pair
     - Area of each device (um²)
     - sigma of the difference (mV)
     - Coefficient
     - Term (mV)
   * - N1/N2
     - 0.918
     - 8.05
     - a = 0.669
     - 5.39
   * - P1/P2
     - 1.330
     - 13.35
     - b = 0.684
     - 9.13

The model sigma is the root of the sum of squares of the two terms, 10.60 mV,
and the search's fit of 50 samples on the same block reads 10.65 mV (trial 0
of ltsa-stretch). The load pair carries three quarters of the variance, with
a sigma that the kit's PMOS constant makes twice that of the input pair at the
same area.

Least pair areas
----------------

The search's stretch filter bounds the model sigma at 0.7 VDD to 8.5 mV, which
a 20-sample draw reads under 30 mV with a probability of 0.82 at a 1 mV mean.
With a and b held at the values above, the sigma is
sqrt(2 a² Cn² / An + 2 b² Cp² / Ap) for device areas An and Ap. The least
total area An + Ap under 8.5 mV has An and Ap in the ratio of a·Cn to b·Cp,
which gives

- An = 2 a Cn (a Cn + b Cp) / (8.5 mV)² = 1.121 um² for each of N1 and N2,
- Ap = 2 b Cp (a Cn + b Cp) / (8.5 mV)² = 2.289 um² for each of P1 and P2.

The four devices then hold 6.82 um² of gate against 4.50 um² on the block.
Growing P1/P2 alone would need 2.567 um² each. The generator draws the pairs at
these areas (N1/N2 4 x 1.87/0.15, P1/P2 2 x 2.2/0.52) with the rest of trial 2
in 84.41 um², so the area row leaves the rest of the block 4.41 um² less than
trial 2 gives it. Among the trials of ltsa-stretch that pass every filter,
the stretch filter with them, and meet the area row, the shortest decision
time at ss_hot is 447.2 ps, from trial 24 with pairs of 0.96 and 1.82 um².

The hand calculation holds b fixed, and the trials show that it is not. Over
the 88 trials of ltsa-stretch that reached the Monte Carlo stage,
``doc/studies/load_term.py`` fits the load term b·sigma(Diff(Vtp)) at ff_hot
and 0.7 VDD as proportional to W^0.16 · L^−1.35, for the load pair's total
width W and length L. Widening P1/P2 raises their transconductance with their area, so b grows as fast as the sigma falls and
the term hardly moves. Only a longer load pair lowers it. At the least pair
areas above, with L of 0.52 um, b falls to 0.583 and the model sigma to
7.33 mV.

A longer load pair is slower. Its gate capacitance loads both outputs, and
its transconductance for the same area falls with length, so the
regeneration that the decision time measures slows at both ends. At ss_hot,
with the least pair areas, the decision takes 518.8 ps against 396.5 ps on the
block.

Attempts
--------

Every figure below comes from ``citsam trial`` or from the study's records,
on RC netlists that ``signoff extract`` wrote for the candidate. The model
sigma is the search's, from 50 wide Monte Carlo samples at ss_cold, ss_hot and
ff_hot. The stretch row figure, where one is given, is that of ``signoff sim
signoff/ltsa.toml offset --samples 20 --at pc=0.7`` in a scratch copy built by
``make candidate``.

Attempt 1 is the study ltsa-stretch of ``doc/search_stretch.rst``, 100
trials under every filter of the search and the stretch filter, on 2 workers
of 4 cores in 5012 s. It started from the block and from three sizings of it
with a load pair of about 2.1 um² each, longer, wider or in four fingers,
which ``sizing/starts_stretch/`` holds. Nineteen trials passed every filter,
and none of them met decision_time. The least decision time among them is
447.2 ps at ss_hot, from trial 24 at 79.29 um², and its stretch row in a
scratch copy read 31.05 mV at ff_hot and 30.15 mV at tt_hot. Trial 67, next in
the order of the choice, passed its offset row, its stretch row and the
confirming run in a scratch copy. Its stretch row reads 28.90 mV at ss_cold
and no more than 28.29 mV elsewhere, with a decision time of 486.1 ps at
ss_hot, 21.5 % over the row, and 77.58 um². The block of trial 2 itself,
trial 0 of the study, keeps the shortest decision time of the study and the
largest model sigma at 0.7 VDD, 10.65 mV.

The command wrote trial 67 to ``sizing/ltsa.toml`` of the scratch copy in
which the study ran. It is not the block. The block meets decision_time at
trial 2, and a row once met stays met, so the block stays at trial 2 and the
stretch row stays listed.

Attempt 2 drew the least pair areas of the hand calculation with the rest of
trial 2, from ``doc/attempts/sizings/stretch_least_pairs.toml``. The model sigma at
0.7 VDD is 7.33 mV at ff_hot, 7.09 mV at ss_cold and 6.21 mV at ss_hot, and
the stretch row reads 31.03 mV at ff_cold, where a is near 1 and the load pair
no longer matters, with 14 of its band ends from −31.03 to 24.57 mV. The
decision takes 518.8 ps at ss_hot and the block measures 84.41 um².

Attempt 3 took attempt 2 and doubled N3 and N4 to 4 x 5/0.15 each, to buy the
decision time back with tail current, from
``doc/attempts/sizings/stretch_least_pairs_tail.toml``. The model sigma is 7.14 mV
at ff_hot, and the decision still takes 492.6 ps at ss_hot, while the block
grows to 98.85 um² and the energy to 249.9 fJ at ff_hot. Its stretch row
reads 28.03 mV at ff_hot, the worst of its corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model sigma at 0.7 VDD, worst (mV)
     - Stretch row (mV)
     - tdec at ss_hot (ps)
     - Area (um²)
   * - 1, ltsa-stretch trial 24
     - 8.14 at ff_hot
     - 31.05 at ff_hot
     - 447.2
     - 79.29
   * - 1, ltsa-stretch trial 67
     - 7.81 at ff_hot
     - 28.90 at ss_cold, met
     - 486.1
     - 77.58
   * - 2, least pair areas
     - 7.33 at ff_hot
     - 31.03 at ff_cold
     - 518.8
     - 84.41
   * - 3, least pair areas and a doubled tail
     - 7.14 at ff_hot
     - 28.03 at ff_hot, met
     - 492.6
     - 98.85

Model sigma against a wide Monte Carlo
--------------------------------------

The stretch filter trusts the model sigma of a 50-sample fit. ``citsam fit
--corners ss_cold,ss_hot,ff_hot,tt_hot --levels 0.7 --samples 200`` ran on the
RC netlists of trials 24 and 67 in the scratch copy of the study, and the
table sets the search's model sigma against the sigma of those 200 offsets.

.. list-table::
   :header-rows: 1

   * - Trial
     - Corner
     - Search's model (mV)
     - Monte Carlo, 200 samples (mV)
     - Model against Monte Carlo
   * - 24
     - ss_cold
     - 7.43
     - 7.26
     - +2.3 %
   * - 24
     - ss_hot
     - 6.91
     - 6.97
     - −0.9 %
   * - 24
     - ff_hot
     - 8.14
     - 8.09
     - +0.6 %
   * - 67
     - ss_cold
     - 7.63
     - 7.69
     - −0.8 %
   * - 67
     - ss_hot
     - 6.77
     - 5.94
     - +14.0 %
   * - 67
     - ff_hot
     - 7.81
     - 6.62
     - +18.0 %

On trial 67, the chosen trial, the model stays within 10 % only at ss_cold,
where the input pair alone sets the offset, and overstates the sigma by 14 %
at ss_hot and 18 % at ff_hot. Two things add up there. The threshold
differences of its 200 samples have a sigma of 10.08 mV for P1/P2, against
10.94 mV from the kit's constant at 4.4/0.45 um, and the two differences
correlate at −0.24 at ff_hot, which the model, taking the pairs as
independent, leaves out. On trial 24 the sampled P1/P2 sigma is 11.86 mV
against 11.43 mV, the correlation −0.18, and the two errors nearly cancel.
The filter is therefore pessimistic for a long load pair. It is not the
reason that no trial meets both rows. Of the 100 trials only two meet
decision_time at every read corner, whatever their filters. One is the block,
trial 0, whose stretch row reads 36.27 mV, and the other is trial 34, with a
load pair of 4 x 1.76/0.36 um, a model sigma of 10.19 mV at 0.7 VDD and
98.1 um².

Floor
-----

The stretch row can be met. Trial 67 and attempt 3 meet it in scratch copies,
with 28.90 and 28.03 mV. It is not met together with decision_time by any
sizing tried. Every trial of ltsa-stretch whose model sigma at 0.7 VDD is
8.5 mV or less has a load pair of 0.40 um or longer, and those within the area
row take 447.2 ps or more at ss_hot. The front of model sigma at 0.7 VDD
against decision time in ``doc/search_stretch.rst`` runs from 7.81 mV at
486.1 ps to 10.65 mV at 396.5 ps, and only its last point, the block, meets
decision_time. A larger tail does not buy the time back, as attempt 3 shows
at 98.85 um².

The row stays in ``signoff/pending`` as ``citsam:stretch_offset_pc07`` with the
block's figure, 36.27 mV at ff_hot. Its best figure is 28.90 mV, met, on trial
67 of ltsa-stretch, which misses decision_time with 486.1 ps.
