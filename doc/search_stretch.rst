Sizing search
=============

This report was written by ``citsam size --study ltsa-stretch --trials 100 --workers 2 --cores 4 --start sizing/starts_stretch/block_2.toml --start sizing/starts_stretch/load_long.toml --start sizing/starts_stretch/load_wide.toml --start sizing/starts_stretch/load_four.toml --confirm 5 --report doc/search_stretch.rst`` at commit 514f23d. Do not edit it. Run the command again.

The study was started by ``citsam size --study ltsa-stretch --trials 100 --workers 2 --cores 4 --start sizing/starts_stretch/block_2.toml --start sizing/starts_stretch/load_long.toml --start sizing/starts_stretch/load_wide.toml --start sizing/starts_stretch/load_four.toml --confirm 5 --report doc/search_stretch.rst`` at commit 81ad905.

The study ltsa-stretch holds 100 trials, sampled by Optuna's TPE sampler with seed 1. Its trials ran from the first start to the last end in 5012 s on 8 cores. Each trial drew its candidate with the Magic generator, ran ``signoff run --only drc,lvs`` and ``signoff extract`` in its own run folder, simulated the read bench at ss_cold, ss_hot, ff_cold, ff_hot on that extracted netlist, and fitted a and b from 50 wide Monte Carlo samples at ss_cold, ss_hot, ff_hot and Vpc of 1, 0.7 VDD.

The sampler first tried the sizing files ``sizing/starts_stretch/block_2.toml``, ``sizing/starts_stretch/load_long.toml``, ``sizing/starts_stretch/load_wide.toml``, ``sizing/starts_stretch/load_four.toml``, in that order, as they stood at the commit that started the study.

Filters and constraints
-----------------------

A trial that misses a filter is never chosen, whatever its rows. The constrained rows steer the sampler and decide the choice.

============= =========================== ======================================
Name          Kind                        Bound
============= =========================== ======================================
sigma         filter                      8 mV of model sigma at Vpc = VDD
mean          filter                      2 mV of \|c\| at Vpc = VDD
row6          filter                      5 % of sigma error at each level
stretch       filter                      8.5 mV of model sigma at Vpc = 0.7 VDD
reset         filter                      1 mV
input         filter                      0.5 mV
decision_time row                         400 ps
kickback      row                         30 mV
area          row                         80 um2
energy        out of reach, reported only 80 fJ
============= =========================== ======================================

Outcomes
--------

=========================================== ====== =====
Outcome                                     Trials Share
=========================================== ====== =====
passed everything but the rows out of reach 0      0 %
missed a filter                             81     81 %
passed the filters, missed a row            19     19 %
=========================================== ====== =====

Best figures
------------

Each row gives the trial that came closest to the constraint, among trials that were simulated.

============= =========== ================= =====
Constraint    Best figure Against its limit Trial
============= =========== ================= =====
sigma         4.425 mV    -44.7 %           7
mean          0.1218 mV   -93.9 %           57
row6          0.7117 %    -85.8 %           37
stretch       4.44 mV     -47.8 %           7
reset         0.00563 mV  -99.4 %           26
input         0.00997 mV  -98.0 %           6
energy        162.7 fJ    +103.3 %          27
decision_time 396.5 ps    -0.9 %            0
kickback      17.44 mV    -41.9 %           20
area          68.85 um2   -13.9 %           27
============= =========== ================= =====

No trial passes every filter and meets every constrained row, so the energy row has no best figure from this study.

Chosen trial
------------

Trial 67 was written to the sizing file, with 77.585 um² of area. Its sizes are N1N2 4x1.3/0.17, P1P2 2x2.2/0.45, P3P4 1x1.05/0.35, N3 2x4.34/0.17, N4 2x4.9/0.15, with a CLK-low time of 9 ns.

The order of the choice left aside trials 24, which failed the offset row in a scratch copy or the confirming Monte Carlo.

No trial passes every filter and meets decision_time, kickback, area without failing its confirmation. Among the trials that pass the filters, the chosen one misses the fewest rows (decision_time), and misses them least.

It also misses energy, which the specification marks out of reach.

======= ========= =========== ============= ==========
Corner  tdec (ps) Energy (fJ) Kickback (mV) Reset (mV)
======= ========= =========== ============= ==========
ss_cold 365.8     155.1       14.8          0.01
ss_hot  486.1     175.7       23.8          0.00
ff_cold 296.5     165.2       22.0          0.00
ff_hot  407.8     190.0       29.7          0.00
======= ========= =========== ============= ==========

Candidates tried in a scratch copy
----------------------------------

Each candidate was drawn and extracted in a scratch copy with ``make candidate``. There ``signoff sim`` ran the offset bench on the offset row's fixed samples at its precharge level, and the confirming Monte Carlo ran on the same netlist. Where the study holds the stretch filter, the offset bench also ran the stretch row's samples at 0.7 VDD. Each figure is \|mean\| + 3 sigma in mV, the confirming one with the upper 95 % bound of sigma. The last column gives the confirming run's probability of failing a fresh draw of the offset row's samples.

===== ======= =============== ================ =============== ========================================
Trial Corner  Offset row (mV) Stretch row (mV) Confirming (mV) Probability
===== ======= =============== ================ =============== ========================================
24    tt      23.98           21.75            24.76           0.021
24    tt_cold 24.00           21.12            24.85           0.024
24    tt_hot  22.31           30.15            23.25           0.005
24    ss_cold 23.77           21.16            24.60           0.021
24    ss_hot  22.62           26.55            23.51           0.007
24    ff_cold 24.46           20.81            25.33           0.034
24    ff_hot  22.28           31.05            23.25           0.005
24    verdict                                                  tt_hot: stretch row 30.15 mV, over 30 mV
67    tt      27.46           23.62            26.26           0.077
67    tt_cold 27.71           28.29            26.71           0.093
67    tt_hot  25.95           22.74            24.67           0.024
67    ss_cold 27.58           28.90            26.58           0.088
67    ss_hot  26.06           21.85            24.90           0.031
67    ff_cold 28.13           26.27            27.05           0.110
67    ff_hot  25.71           23.89            24.40           0.017
67    verdict                                                  pass
===== ======= =============== ================ =============== ========================================

Stretch against decision time
-----------------------------

A trial is on this front when it passes every filter but the stretch filter, meets the area row, and no other such trial has both a smaller model sigma at 0.7 VDD and a shorter decision time.

===== =========== ========= ============= ========== ===================== ========== ======================================== ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Sigma at 0.7 VDD (mV) Area (um2) Misses                                   Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ===================== ========== ======================================== ====================================================================================
67    190.0       486.1     29.7          7.98       7.81                  77.58      decision_time, energy                    N1N2 4x1.3/0.17, P1P2 2x2.2/0.45, P3P4 1x1.05/0.35, N3 2x4.34/0.17, N4 2x4.9/0.15
24    190.5       447.2     29.9          7.81       8.14                  79.29      decision_time, energy                    N1N2 4x1.5/0.16, P1P2 2x2.27/0.4, P3P4 1x1.06/0.35, N3 2x4.19/0.16, N4 2x4.69/0.2
92    192.6       426.8     33.4          7.76       9.25                  79.98      decision_time, energy, kickback, stretch N1N2 4x1.53/0.15, P1P2 2x2.31/0.39, P3P4 1x1.12/0.38, N3 2x4.13/0.16, N4 2x4.76/0.19
79    197.9       420.1     23.1          7.73       10.07                 79.85      decision_time, energy, stretch           N1N2 4x1.53/0.16, P1P2 2x2.45/0.38, P3P4 1x0.81/0.35, N3 2x4.95/0.16, N4 2x4.8/0.15
0     186.8       396.5     27.9          7.97       10.65                 72.70      energy, stretch                          N1N2 4x1.53/0.15, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x5/0.15, N4 2x5/0.15
===== =========== ========= ============= ========== ===================== ========== ======================================== ====================================================================================

Pareto front
------------

A trial is on the front when no other trial has both less energy and a shorter decision time. Both figures are the worst over the read bench's corners.

===== =========== ========= ============= ========== ===================== ========== ===================================== ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Sigma at 0.7 VDD (mV) Area (um2) Misses                                Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ===================== ========== ===================================== ====================================================================================
27    162.7       458.0     26.6          8.54       11.22                 68.85      decision_time, energy, sigma, stretch N1N2 4x1.13/0.16, P1P2 2x1.56/0.39, P3P4 1x0.83/0.41, N3 2x3.93/0.16, N4 2x4.87/0.17
52    169.2       430.2     27.4          8.81       10.75                 72.89      decision_time, energy, sigma, stretch N1N2 4x1.18/0.16, P1P2 2x2.06/0.37, P3P4 1x0.91/0.38, N3 2x3.33/0.16, N4 2x4.81/0.15
0     186.8       396.5     27.9          7.97       10.65                 72.70      energy, stretch                       N1N2 4x1.53/0.15, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x5/0.15, N4 2x5/0.15
===== =========== ========= ============= ========== ===================== ========== ===================================== ====================================================================================

The second front holds only the trials that pass every filter and meet decision_time, kickback, area.

No trial passes them all.

.. figure:: search_stretch/front.png

   Worst energy against worst decision time of every simulated trial, made by citsam size --study ltsa-stretch --trials 100 --workers 2 --cores 4 --start sizing/starts_stretch/block_2.toml --start sizing/starts_stretch/load_long.toml --start sizing/starts_stretch/load_wide.toml --start sizing/starts_stretch/load_four.toml --confirm 5 --report doc/search_stretch.rst at commit 514f23d.

The command took 1 s.
