Energy and decision time
========================

The energy row allows 80 fJ a decision and the decision_time row 400 ps, both
on the extracted block at every corner. The starting sizing reads 125 to
149 fJ and 276 to 488 ps on the read bench, with its worst energy at ff,
125 C and its worst decision time at ss, 125 C. This record gives what was
tried to meet the two rows, what each lever did, and why the levers ran out.

Every figure below comes from the read bench that ``signoff sim`` runs on the
netlist that ``signoff extract`` wrote for the candidate, at ss and ff at
−40 C and 125 C, and from the search's short Monte Carlo. Energy is the worse
of the two measured cycles. The sigma is the model's, from the fitted a and b
and the kit's mismatch constants.

One lever at a time
-------------------

Each sizing in ``doc/attempts/sizings/`` changes one group of devices of the
starting sizing, with the CLK-low time at the range's longest of 10 ns so that
no reset check hides a figure. Each was run with
``citsam trial doc/attempts/sizings/NAME.toml --out build/attempts/NAME
--cores 2`` at commit cd1e65d, with the sizing files as committed in c50137f
and the generator of that commit. The bitline term is the energy that the
precharge drivers deliver at ff, 125 C. A dash marks a decision that did not
reach 90 % of the swing while CLK was high at one of the ss corners, so that
the bench timed nothing. Such a sizing got no Monte Carlo, so its sigma is a
dash too.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Change
     - tdec, ss 125 C (ps)
     - Energy, ff 125 C (fJ)
     - Bitline term (fJ)
     - Sigma (mV)
     - Area (um²)
   * - starting
     - none, CLK low for 7.5 ns
     - 487.5
     - 149.0
     - 84.3
     - 7.02
     - 73.01
   * - pair_l015
     - N1, N2 at 0.15 um, same gate area
     - 467.0
     - 158.0
     - 90.5
     - 7.15
     - 75.45
   * - pair_l030
     - N1, N2 at 0.3 um, same gate area
     - 607.8
     - 146.9
     - 78.9
     - 6.73
     - 74.43
   * - pair_l050
     - N1, N2 at 0.5 um, same gate area
     - 956.6
     - 146.4
     - 74.4
     - 6.81
     - 82.25
   * - load_least
     - P1, P2 at 2 × 0.42/0.35
     - 871.5
     - 130.7
     - 77.7
     - 7.02
     - 66.31
   * - load_half
     - P1, P2 at 2 × 0.63/0.35
     - 643.7
     - 136.1
     - 79.5
     - 6.97
     - 66.62
   * - load_double
     - P1, P2 at 4 × 1.25/0.35
     - 438.4
     - 178.2
     - 93.7
     - 6.81
     - 89.82
   * - foot_least
     - N3, N4 at 2 × 0.42/0.15
     - −
     - 117.0
     - 71.5
     - −
     - 66.50
   * - foot_half
     - N3 at 2 × 1.25, N4 at 2 × 2.0
     - 607.7
     - 137.2
     - 80.8
     - 6.77
     - 66.93
   * - foot_double
     - N3 at 4 × 2.5, N4 at 4 × 3.0
     - 453.5
     - 171.4
     - 91.1
     - 6.95
     - 79.10
   * - pass_least
     - P3, P4 at 0.42/0.35
     - reset failed
     - 147.2
     - 83.1
     - −
     - 73.01
   * - all_least
     - pair_l015 with every other device least
     - −
     - 105.7
     - 70.4
     - −
     - 60.57
   * - fast
     - pair_l015, load_double and foot_double together
     - 347.3
     - 209.5
     - 106.6
     - 7.29
     - 102.7

The starting row is the block as built before the search, with the figures
of trial 0 of the study ltsa-least-area, which simulated it with its CLK-low
time of 7.5 ns. pass_least fails the
reset check at ss, 125 C by 2.0 mV even with 10 ns of CLK-low time, so its
ss, 125 C decision was not timed.

Each lever trades the two rows against each other. A shorter input pair, a
larger P1/P2 pair or a wider foot speeds the decision and costs energy, and
the reverse saves energy and slows it. No single lever moves both figures
the right way. The fastest sizing, with all three levers towards speed, meets
the decision time with 347 ps but needs 102.7 um², over the area row, and
takes 209.5 fJ.

Why the energy row is out of reach
----------------------------------

The bitline term alone is 70 fJ or more in every attempt, 88 % of the 80 fJ
row. It is the charge that returns the low output from ground to the
precharge level through P3 or P4, and it scales with the capacitance of that
output. The output carries the 20 fF load of the row's conditions, the gate
of the opposite input device, which the offset target fixes at about
1.2 um² (near 10 fF by a hand estimate), the gate of the opposite load device, the drains, and
the wiring. In all_least, where every other device is at the least size of
the range, the term is still 70.4 fJ, the CLK term 10.2 fJ and the vdd term
24.5 fJ, 105.7 fJ in all at ff, 125 C, and the decision then does not
complete while CLK is high at three of the four corners.

The wiring of the generator is the fourth lever. Its extracted capacitance is
about 4.6 fF on each output and 3.7 fF on CLK in the starting block. Taking all
of it away would save at most 4.6 fF × (1.2 V)² = 6.6 fJ on the low output
and 3.7 fF × (1.2 V)² = 5.3 fJ on CLK, 12 fJ in all, against the 25.7 fJ by
which even all_least misses the row. The wiring was therefore not redrawn.

The two studies
---------------

Two Optuna studies then moved every size at once over the search's range.
``doc/search.rst`` reports the first and ``doc/attempts/search_energy.rst``
the second, each with its Pareto front of energy against decision time. The
second ran in one process of 4 cores beside the first, and in two once the
first had ended. Its two stopped trials were running when both processes were
stopped at 101 finished trials, because each process then counted its own
trials rather than the study's.

.. list-table::
   :header-rows: 1

   * - Study
     - Objective
     - Trials
     - Wall time
     - Best energy (fJ)
     - Best decision time (ps)
   * - ltsa-least-area
     - least area under every constraint
     - 160
     - 2685 s on 8 cores
     - 131.3, trial 60
     - 394.5, trial 103
   * - ltsa-least-energy
     - least energy under every other constraint
     - 103, of which 2 were stopped
     - 2584 s on 4 to 8 cores
     - 141.9, trial 20
     - 393.8, trial 96

No trial of either study meets every constraint, and none meets every
constraint but energy. The least energy of 131.3 fJ came with a decision time
of 488.6 ps and a sigma of 11.8 mV. The decision time was met only by trials
whose input pair was smaller than the offset target allows. Trial 103 reached
394.5 ps with N1 and N2 at 4 × 1.28/0.15, 0.77 um² each, and a sigma of
8.3 mV, and trial 96 reached 393.8 ps with a sigma of 7.9 mV and 80.5 um² of
area. A sigma of 8.3 mV with a 0.9 mV mean fails the offset row's 30 samples
with a probability of 0.13, against 0.006 at the 7.0 mV target, by the draw of
``citsam.model.row_failure_probability``. Among the trials that meet every
constraint other than energy and decision time, the fastest took 469.5 ps and
163.5 fJ (trial 47 of ltsa-least-area), and the least energy was 147.1 fJ at
501.3 ps (trial 157).

Why the decision time is out of reach within the other rows
-----------------------------------------------------------

The offset target fixes about 1.2 um² of gate on each input device, and that
gate loads the opposite output. The levers that speed the decision at ss,
125 C, a wider foot and a larger P1/P2 pair, add area and energy, and the
fast sizing above needed 102.7 um² to reach 347 ps. Inside the 80 um² of the
area row, both studies found 400 ps only at a sigma of 7.9 mV or more. The
decision_time row is therefore kept open with its best figure on the rebuilt
block, rather than met by giving up the margin of the offset row.

What was chosen
---------------

At commit 42298c2, ``make size SIZE_OPTIONS='--allow-miss energy,decision_time'``
wrote trial 157 of ltsa-least-area to ``sizing/ltsa.toml``. Among the trials that
meet every other constraint, it misses the two rows least by the sum of each
miss as a fraction of its limit. Against the starting sizing it meets the
sigma target of 7.0 mV, which the starting sizing misses by 0.3 %, with 2.0 um²
less area and 1.9 fJ less energy, and it takes 13.9 ps longer to decide at ss,
125 C. Both rows stay in ``signoff/pending`` with the figures of the rebuilt
block.

The stretch row offset_pc07 read 29.6 mV at tt, 125 C on the starting block and
reads 41.2 mV there on the rebuilt one, so it is now missed. Neither figure is
the sizing's true one. The search holds no constraint on that stretch row, and
its 20 fixed samples scatter widely. The 200-sample fit puts the sigma at
0.7 VDD and tt, 125 C at 11.46 mV for the searched sizing in the fit report
of commit 5b2ee6c,
against 11.86 mV for the starting sizing in the fit report of commit fb1ddae,
so both sizings miss that row in expectation by a similar margin.

Under the revised offset bound
------------------------------

The sections above describe the studies under a model sigma of 7.0 mV. The
offset bound was then taken from the offset row itself, a model sigma of
8.0 mV with a confirming Monte Carlo, and the energy row was marked out of
reach in the locked specification. The study in
``doc/search_offset_bound.rst`` then met decision_time with every other row
but energy, and the block was rebuilt at its trial 158. The decision_time row
is met on that block, so the reasoning of the section on why the decision time
is out of reach holds only for the 7.0 mV target. The energy row stays open,
and the least energy of a trial of that study that meets every other row and
filter is 165.3 fJ. In the ``make test`` run of commit a765fa0, which rebuilt
the block, the stretch row offset_pc07 reads 34.5 mV at tt, 125 C, so it stays
missed.

The floor of the topology
-------------------------

The floor study asks how little energy this topology can draw while it holds
the offset bound, and whether buffering the outputs changes the answer. Its
report follows. ``make floor`` wrote it at commit 79edd5d on the block of
trial 158, and every figure in this section comes from that run.

No sizing of this topology meets the offset, decision_time and energy rows
together. With every device at its least drawn size, no wiring at all, and
the input pair at the offset bound of 8.0 mV, the latch draws 70.8 to
82.3 fJ with the bench's CLK-high time, over 80 fJ at ff, 125 C, and decides
in 696 to 1472 ps, 1.7 to 3.7 times the 400 ps of the decision_time row.
The hand calculation at tt gives 81.0 fJ against 74.8 fJ simulated, and
shows where the floor comes from. The bitline terms take 58.5 fJ in the hand
calculation and 56.5 fJ in simulation. Of these the 20 fF load alone is 28.8 fJ and the opposite
latch gates, which the offset bound sizes, 19.0 fJ. The same latch with the
generator's wiring estimate draws 100.6 fJ at ff, 125 C, with CLK high for
3 ns and so with about 3 fJ of leakage that the bench's timing would not
add. Only a smaller
input pair brings the floor under 80 fJ at every corner (75.1 fJ at 9 mV),
and that gives up the offset bound. Every lever that speeds the decision
towards 400 ps adds energy, as the one-lever table shows, and the rebuilt
block that meets the decision_time row draws 168.6 fJ. Output inverters move
the load's charge from the bitline to vdd, but they add their own gates and
crossover current and slow the decision. On the rebuilt block the fastest
of the three sizes swept draws 178.6 fJ at ff, 125 C and takes 609.2 ps at
ss, −40 C, against 155.7 fJ and 371.1 ps for the plain block under the same
wiring estimate. On the floor latch every buffered size draws more than the
plain one. The energy row therefore stays out of reach.

.. include:: energy_floor.rst
