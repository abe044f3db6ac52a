Sizing search
=============

This report was written by ``citsam size --study ltsa-rc --trials 0 --report doc/search_rc.rst`` at commit 4d632db. Do not edit it. Run the command again.

The study was started by ``citsam size --study ltsa-rc --trials 100 --workers 2 --cores 4 --start sizing/starts_rc/mended_158.toml --start sizing/starts_rc/foot_9_10.toml --start sizing/starts_rc/foot_10_10.toml --confirm 5 --report doc/search_rc.rst`` at commit 4aa42a4 in a scratch copy, with the generator, search range, starting sizings and RC configuration that commit 4d632db commits.

The study ltsa-rc holds 100 trials, sampled by Optuna's TPE sampler with seed 1. Its trials ran from the first start to the last end in 3454 s on 8 cores. Each trial drew its candidate with the Magic generator, ran ``signoff run --only drc,lvs`` and ``signoff extract`` in its own run folder, simulated the read bench at ss_cold, ss_hot, ff_cold, ff_hot on that extracted netlist, and fitted a and b from 50 wide Monte Carlo samples at ss_cold, ss_hot and Vpc of 1, 0.7 VDD.

The sampler first tried the sizing files ``sizing/starts_rc/mended_158.toml``, ``sizing/starts_rc/foot_9_10.toml``, ``sizing/starts_rc/foot_10_10.toml``, in that order, as they stood at the commit that started the study.

Filters and constraints
-----------------------

A trial that misses a filter is never chosen, whatever its rows. The constrained rows steer the sampler and decide the choice.

============= =========================== ================================
Name          Kind                        Bound
============= =========================== ================================
sigma         filter                      8 mV of model sigma at Vpc = VDD
mean          filter                      2 mV of \|c\| at Vpc = VDD
row6          filter                      5 % of sigma error at each level
reset         filter                      1 mV
input         filter                      0.5 mV
decision_time row                         400 ps
kickback      row                         30 mV
area          row                         80 um2
energy        out of reach, reported only 80 fJ
============= =========================== ================================

Outcomes
--------

=========================================== ====== =====
Outcome                                     Trials Share
=========================================== ====== =====
passed everything but the rows out of reach 2      2 %
missed a filter                             25     25 %
passed the filters, missed a row            73     73 %
=========================================== ====== =====

Best figures
------------

Each row gives the trial that came closest to the constraint, among trials that were simulated.

============= =========== ================= =====
Constraint    Best figure Against its limit Trial
============= =========== ================= =====
sigma         4.922 mV    -38.5 %           5
mean          0.09661 mV  -95.2 %           94
row6          0.4013 %    -92.0 %           7
reset         0.00302 mV  -99.7 %           24
input         0.01223 mV  -97.6 %           7
energy        152.5 fJ    +90.7 %           30
decision_time 391.2 ps    -2.2 %            92
kickback      18.71 mV    -37.6 %           17
area          67.63 um2   -15.5 %           14
============= =========== ================= =====

The least energy of a trial that passes every filter and meets every constrained row is 186.8 fJ, from trial 2. This is the best figure of the energy row, which the specification marks out of reach.

Chosen trial
------------

Trial 2 was written to the sizing file, with 72.703 um² of area. Its sizes are N1N2 4x1.53/0.15, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x5/0.15, N4 2x5/0.15, with a CLK-low time of 9 ns.

It also misses energy, which the specification marks out of reach.

======= ========= =========== ============= ==========
Corner  tdec (ps) Energy (fJ) Kickback (mV) Reset (mV)
======= ========= =========== ============= ==========
ss_cold 310.4     150.8       13.8          0.01
ss_hot  396.5     170.0       22.2          0.01
ff_cold 250.4     160.9       20.6          0.00
ff_hot  338.2     186.8       27.9          0.00
======= ========= =========== ============= ==========

Candidates tried in a scratch copy
----------------------------------

Each candidate was drawn and extracted in a scratch copy with ``make candidate``. There ``signoff sim`` ran the offset bench on the offset row's fixed samples at its precharge level, and the confirming Monte Carlo ran on the same netlist. Both figures are \|mean\| + 3 sigma in mV, the second with the upper 95 % bound of sigma. The last column gives the confirming run's probability of failing a fresh draw of the offset row's samples.

===== ======= =============== =============== ===========
Trial Corner  Offset row (mV) Confirming (mV) Probability
===== ======= =============== =============== ===========
2     tt      27.45           25.75           0.076
2     tt_cold 27.88           26.13           0.085
2     tt_hot  26.26           24.64           0.032
2     ss_cold 27.49           25.81           0.074
2     ss_hot  26.05           24.71           0.034
2     ff_cold 28.92           27.09           0.129
2     ff_hot  27.73           26.04           0.072
2     verdict                                 pass
===== ======= =============== =============== ===========

Pareto front
------------

A trial is on the front when no other trial has both less energy and a shorter decision time. Both figures are the worst over the read bench's corners.

===== =========== ========= ============= ========== ========== ====================================== ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Area (um2) Misses                                 Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ========== ====================================== ====================================================================================
30    152.5       474.9     26.2          9.86       70.00      decision_time, energy, sigma           N1N2 4x0.91/0.17, P1P2 2x2/0.36, P3P4 1x0.87/0.38, N3 2x2.37/0.15, N4 2x4.76/0.2
39    161.2       450.1     34.9          9.45       67.66      decision_time, energy, kickback, sigma N1N2 4x0.92/0.17, P1P2 2x1.72/0.36, P3P4 1x1.06/0.43, N3 2x3.61/0.16, N4 2x4.92/0.16
0     168.8       418.0     27.7          8.07       73.63      decision_time, energy, sigma           N1N2 4x1.53/0.15, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x2.93/0.15, N4 2x4.44/0.15
34    171.2       409.8     32.8          9.15       68.98      decision_time, energy, kickback, sigma N1N2 4x1.14/0.15, P1P2 2x1.68/0.35, P3P4 1x1.03/0.41, N3 2x4.23/0.18, N4 2x4.79/0.15
1     183.0       393.7     27.8          8.05       73.63      energy, sigma                          N1N2 4x1.53/0.15, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x4.5/0.15, N4 2x5/0.15
92    190.4       391.2     29.7          7.86       77.64      energy                                 N1N2 4x1.47/0.15, P1P2 2x2.28/0.35, P3P4 1x0.97/0.39, N3 2x4.49/0.15, N4 2x4.82/0.18
===== =========== ========= ============= ========== ========== ====================================== ====================================================================================

The second front holds only the trials that pass every filter and meet decision_time, kickback, area.

===== =========== ========= ============= ========== ========== ====== ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Area (um2) Misses Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ========== ====== ====================================================================================
2     186.8       396.5     27.9          7.97       72.70      energy N1N2 4x1.53/0.15, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x5/0.15, N4 2x5/0.15
92    190.4       391.2     29.7          7.86       77.64      energy N1N2 4x1.47/0.15, P1P2 2x2.28/0.35, P3P4 1x0.97/0.39, N3 2x4.49/0.15, N4 2x4.82/0.18
===== =========== ========= ============= ========== ========== ====== ====================================================================================

.. figure:: search_rc/front.png

   Worst energy against worst decision time of every simulated trial, made by citsam size --study ltsa-rc --trials 0 --report doc/search_rc.rst at commit 4d632db.

The command took 1 s.
