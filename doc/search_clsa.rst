Sizing search
=============

This report was written by ``citsam size --cell clsa --study clsa-least-area --trials 0 --report doc/search_clsa.rst`` at commit f771090. Do not edit it. Run the command again.

The study was started by ``citsam size --cell clsa --study clsa-least-area --trials 100 --workers 4 --cores 2 --start sizing/clsa.toml --start sizing/starts_clsa/latch_long.toml --start sizing/starts_clsa/latch_wide.toml --report doc/search_clsa.rst`` at commit a98d885.

The study clsa-least-area holds 100 trials, sampled by Optuna's TPE sampler with seed 1. Its trials ran from the first start to the last end in 6809 s on 8 cores. Each trial drew its candidate with the Magic generator, ran ``signoff run --only drc,lvs`` and ``signoff extract`` in its own run folder, simulated the read bench at ss_cold, ss_hot, ff_cold, ff_hot on that extracted netlist, and fitted a, b and d from 50 wide Monte Carlo samples at ss_cold, ss_hot, ff_hot and Vpc of 1, 0.7 VDD.

The sampler first tried the sizing files ``sizing/clsa.toml``, ``sizing/starts_clsa/latch_long.toml``, ``sizing/starts_clsa/latch_wide.toml``, in that order, as they stood at the commit that started the study.

Filters and constraints
-----------------------

A trial that misses a filter is never chosen, whatever its rows. The constrained rows steer the sampler and decide the choice.

============= ====== ======================================
Name          Kind   Bound
============= ====== ======================================
sigma         filter 8 mV of model sigma at Vpc = VDD
mean          filter 2 mV of \|c\| at Vpc = VDD
row6          filter 5 % of sigma error at each level
stretch       filter 8.5 mV of model sigma at Vpc = 0.7 VDD
reset         filter 1 mV
input         filter 0.5 mV
energy        row    80 fJ
decision_time row    400 ps
kickback      row    30 mV
area          row    80 um2
============= ====== ======================================

Outcomes
--------

=========================================== ====== =====
Outcome                                     Trials Share
=========================================== ====== =====
passed everything but the rows out of reach 0      0 %
missed a filter                             99     99 %
stopped at read                             1      1 %
=========================================== ====== =====

The first trial stopped at read was trial 11: read: read: FAIL: a decision went the wrong way

Best figures
------------

Each row gives the trial that came closest to the constraint, among trials that were simulated.

============= =========== ================= =====
Constraint    Best figure Against its limit Trial
============= =========== ================= =====
sigma         13.54 mV    +69.3 %           93
mean          1.039 mV    -48.1 %           91
row6          0.2902 %    -94.2 %           23
stretch       5.047 mV    -40.6 %           18
reset         0.002206 mV -99.8 %           12
input         6e-05 mV    -100.0 %          13
energy        96.33 fJ    +20.4 %           6
decision_time 718.7 ps    +79.7 %           32
kickback      58.53 mV    +95.1 %           22
area          83.85 um2   +4.8 %            6
============= =========== ================= =====

Chosen trial
------------

No trial passes every filter, so the command wrote no sizing file.

Candidates tried in a scratch copy
----------------------------------

No candidate was tried in a scratch copy.

Stretch against decision time
-----------------------------

A trial is on this front when it passes every filter but the stretch filter, meets the area row, and no other such trial has both a smaller model sigma at 0.7 VDD and a shorter decision time.

No trial is on it.

Area against each missed row
----------------------------

No trial passes every filter, so each front is taken over the 57 trials that decided at every read corner and were fitted, none of which meets sigma, energy, decision_time, kickback.
A trial is on a front when it decided at every read corner and was fitted and no other such trial has both less area and a smaller worst figure of the row.

Front of area against sigma:

===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Sigma at 0.7 VDD (mV) Area (um2) Misses                                                      Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================
0     180.3       733.7     110.2         19.15      8.31                  119.57     area, decision_time, energy, kickback, mean, sigma          N1N2 2x2/0.15, P1P2 2x1/0.35, P3P4 1x1/0.35, N3N4 4x1.55/0.15, N5 4x2/0.15, N6 4x2/0.15
44    164.2       932.3     80.2          15.82      9.28                  123.12     area, decision_time, energy, kickback, sigma, stretch       N1N2 2x2.14/0.17, P1P2 2x0.74/0.35, P3P4 1x1.31/0.37, N3N4 4x0.99/0.17, N5 4x1.62/0.15, N6 4x1.89/0.16
99    151.8       920.8     93.9          14.44      8.77                  124.84     area, decision_time, energy, kickback, mean, sigma, stretch N1N2 2x1.98/0.15, P1P2 2x0.84/0.35, P3P4 1x1.48/0.38, N3N4 4x1.15/0.17, N5 4x0.56/0.15, N6 4x2.27/0.15
93    155.9       893.9     96.2          13.54      8.59                  127.80     area, decision_time, energy, kickback, mean, sigma, stretch N1N2 2x2.2/0.15, P1P2 2x0.97/0.35, P3P4 1x1.45/0.38, N3N4 4x1.22/0.16, N5 4x0.56/0.15, N6 4x2.18/0.15
===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================

Front of area against energy:

===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Sigma at 0.7 VDD (mV) Area (um2) Misses                                                      Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================
0     180.3       733.7     110.2         19.15      8.31                  119.57     area, decision_time, energy, kickback, mean, sigma          N1N2 2x2/0.15, P1P2 2x1/0.35, P3P4 1x1/0.35, N3N4 4x1.55/0.15, N5 4x2/0.15, N6 4x2/0.15
44    164.2       932.3     80.2          15.82      9.28                  123.12     area, decision_time, energy, kickback, sigma, stretch       N1N2 2x2.14/0.17, P1P2 2x0.74/0.35, P3P4 1x1.31/0.37, N3N4 4x0.99/0.17, N5 4x1.62/0.15, N6 4x1.89/0.16
96    153.0       955.2     70.7          18.03      10.39                 124.17     area, decision_time, energy, kickback, mean, sigma, stretch N1N2 2x2.44/0.19, P1P2 2x0.94/0.35, P3P4 1x1.24/0.36, N3N4 4x0.91/0.15, N5 4x0.82/0.15, N6 4x2.01/0.15
99    151.8       920.8     93.9          14.44      8.77                  124.84     area, decision_time, energy, kickback, mean, sigma, stretch N1N2 2x1.98/0.15, P1P2 2x0.84/0.35, P3P4 1x1.48/0.38, N3N4 4x1.15/0.17, N5 4x0.56/0.15, N6 4x2.27/0.15
===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================

Front of area against decision_time:

===== =========== ========= ============= ========== ===================== ========== ================================================== =====================================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Sigma at 0.7 VDD (mV) Area (um2) Misses                                             Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ===================== ========== ================================================== =====================================================================================================
0     180.3       733.7     110.2         19.15      8.31                  119.57     area, decision_time, energy, kickback, mean, sigma N1N2 2x2/0.15, P1P2 2x1/0.35, P3P4 1x1/0.35, N3N4 4x1.55/0.15, N5 4x2/0.15, N6 4x2/0.15
23    200.2       724.2     111.1         18.71      7.75                  131.79     area, decision_time, energy, kickback, mean, sigma N1N2 2x2.03/0.15, P1P2 2x1.83/0.35, P3P4 1x0.99/0.36, N3N4 4x1.26/0.2, N5 4x2.32/0.16, N6 4x2.2/0.15
32    203.2       718.7     111.1         19.13      7.77                  136.13     area, decision_time, energy, kickback, mean, sigma N1N2 2x2.3/0.19, P1P2 2x1.66/0.35, P3P4 1x1.25/0.39, N3N4 4x1.58/0.16, N5 4x2.19/0.16, N6 4x2.07/0.15
===== =========== ========= ============= ========== ===================== ========== ================================================== =====================================================================================================

Front of area against kickback:

===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Sigma at 0.7 VDD (mV) Area (um2) Misses                                                      Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================
0     180.3       733.7     110.2         19.15      8.31                  119.57     area, decision_time, energy, kickback, mean, sigma          N1N2 2x2/0.15, P1P2 2x1/0.35, P3P4 1x1/0.35, N3N4 4x1.55/0.15, N5 4x2/0.15, N6 4x2/0.15
44    164.2       932.3     80.2          15.82      9.28                  123.12     area, decision_time, energy, kickback, sigma, stretch       N1N2 2x2.14/0.17, P1P2 2x0.74/0.35, P3P4 1x1.31/0.37, N3N4 4x0.99/0.17, N5 4x1.62/0.15, N6 4x1.89/0.16
96    153.0       955.2     70.7          18.03      10.39                 124.17     area, decision_time, energy, kickback, mean, sigma, stretch N1N2 2x2.44/0.19, P1P2 2x0.94/0.35, P3P4 1x1.24/0.36, N3N4 4x0.91/0.15, N5 4x0.82/0.15, N6 4x2.01/0.15
22    191.3       964.8     58.5          16.42      12.37                 139.56     area, decision_time, energy, kickback, mean, sigma, stretch N1N2 2x2.47/0.15, P1P2 2x1.19/0.38, P3P4 2x0.69/0.45, N3N4 4x0.6/0.17, N5 4x2.44/0.16, N6 4x1.87/0.15
===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================

Pareto front
------------

A trial is on the front when no other trial has both less energy and a shorter decision time. Both figures are the worst over the read bench's corners.

===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Sigma at 0.7 VDD (mV) Area (um2) Misses                                                      Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================
99    151.8       920.8     93.9          14.44      8.77                  124.84     area, decision_time, energy, kickback, mean, sigma, stretch N1N2 2x1.98/0.15, P1P2 2x0.84/0.35, P3P4 1x1.48/0.38, N3N4 4x1.15/0.17, N5 4x0.56/0.15, N6 4x2.27/0.15
93    155.9       893.9     96.2          13.54      8.59                  127.80     area, decision_time, energy, kickback, mean, sigma, stretch N1N2 2x2.2/0.15, P1P2 2x0.97/0.35, P3P4 1x1.45/0.38, N3N4 4x1.22/0.16, N5 4x0.56/0.15, N6 4x2.18/0.15
89    157.9       892.4     90.8          17.46      9.30                  127.34     area, decision_time, energy, kickback, mean, sigma, stretch N1N2 2x2.3/0.17, P1P2 2x0.9/0.35, P3P4 1x1.29/0.37, N3N4 4x1.22/0.15, N5 4x0.81/0.16, N6 4x1.92/0.15
82    158.3       877.9     86.9          15.41      9.31                  127.35     area, decision_time, energy, kickback, sigma, stretch       N1N2 2x2.49/0.16, P1P2 2x1.03/0.36, P3P4 1x1.24/0.35, N3N4 4x1.12/0.15, N5 4x0.87/0.15, N6 4x1.55/0.15
92    169.3       777.4     107.0         15.00      8.38                  129.73     area, decision_time, energy, kickback, sigma                N1N2 2x2.4/0.15, P1P2 2x1.08/0.35, P3P4 1x1.28/0.35, N3N4 4x1.42/0.15, N5 4x1.01/0.15, N6 4x1.58/0.15
0     180.3       733.7     110.2         19.15      8.31                  119.57     area, decision_time, energy, kickback, mean, sigma          N1N2 2x2/0.15, P1P2 2x1/0.35, P3P4 1x1/0.35, N3N4 4x1.55/0.15, N5 4x2/0.15, N6 4x2/0.15
23    200.2       724.2     111.1         18.71      7.75                  131.79     area, decision_time, energy, kickback, mean, sigma          N1N2 2x2.03/0.15, P1P2 2x1.83/0.35, P3P4 1x0.99/0.36, N3N4 4x1.26/0.2, N5 4x2.32/0.16, N6 4x2.2/0.15
32    203.2       718.7     111.1         19.13      7.77                  136.13     area, decision_time, energy, kickback, mean, sigma          N1N2 2x2.3/0.19, P1P2 2x1.66/0.35, P3P4 1x1.25/0.39, N3N4 4x1.58/0.16, N5 4x2.19/0.16, N6 4x2.07/0.15
===== =========== ========= ============= ========== ===================== ========== =========================================================== ======================================================================================================

The second front holds only the trials that pass every filter and meet energy, decision_time, kickback, area.

No trial passes them all.

.. figure:: search_clsa/front.png

   Worst energy against worst decision time of every simulated trial, made by citsam size --cell clsa --study clsa-least-area --trials 0 --report doc/search_clsa.rst at commit f771090.

The command took 1 s.
