Sizing search
=============

This report was written by ``citsam size --study ltsa-offset-bound --trials 160 --workers 2 --cores 4 --start sizing/starts/least_area_157.toml --start sizing/starts/least_area_103.toml --start sizing/starts/least_energy_96.toml --start sizing/starts/least_energy_99.toml --confirm 5 --report doc/search_offset_bound.rst`` at commit 05f7dca. Do not edit it. Run the command again.

The study was started by ``citsam size --study ltsa-offset-bound --trials 160 --workers 2 --cores 4 --start sizing/ltsa.toml --start sizing/starts/least_area_103.toml --start sizing/starts/least_energy_96.toml --start sizing/starts/least_energy_99.toml --report doc/search_offset_bound.rst`` at commit 11d3cdc.

The study ltsa-offset-bound holds 160 trials, sampled by Optuna's TPE sampler with seed 1. Its trials ran from the first start to the last end in 2929 s on 8 cores. Each trial drew its candidate with the Magic generator, ran ``signoff run --only drc,lvs`` and ``signoff extract`` in its own run folder, simulated the read bench at ss_cold, ss_hot, ff_cold, ff_hot on that extracted netlist, and fitted a and b from 50 wide Monte Carlo samples at ss_cold, ss_hot and Vpc of 1, 0.7 VDD.

The sampler first tried the sizing files ``sizing/ltsa.toml``, ``sizing/starts/least_area_103.toml``, ``sizing/starts/least_energy_96.toml``, ``sizing/starts/least_energy_99.toml``, in that order, as they stood at the commit that started the study.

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
passed everything but the rows out of reach 4      2 %
passed the filters, missed a row            96     60 %
missed a filter                             58     36 %
stopped at check-symmetry                   2      1 %
=========================================== ====== =====

The first trial stopped at check-symmetry was trial 13: check-symmetry: outp - outn = -0.208 fF, more than 0.200 fF apart

Best figures
------------

Each row gives the trial that came closest to the constraint, among trials that were simulated.

============= =========== ================= =====
Constraint    Best figure Against its limit Trial
============= =========== ================= =====
sigma         5.375 mV    -32.8 %           10
mean          0.8103 mV   -59.5 %           19
row6          0.7226 %    -85.5 %           56
reset         0.00473 mV  -99.5 %           46
input         0.01921 mV  -96.2 %           17
energy        136.8 fJ    +71.0 %           4
decision_time 375.5 ps    -6.1 %            120
kickback      19.08 mV    -36.4 %           54
area          69.97 um2   -12.5 %           57
============= =========== ================= =====

The least energy of a trial that passes every filter and meets every constrained row is 165.3 fJ, from trial 148. This is the best figure of the energy row, which the specification marks out of reach.

Chosen trial
------------

Trial 158 was written to the sizing file, with 79.062 um² of area. Its sizes are N1N2 4x1.53/0.15, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x2.93/0.15, N4 4x2.22/0.15, with a CLK-low time of 9 ns.

It also misses energy, which the specification marks out of reach.

======= ========= =========== ============= ==========
Corner  tdec (ps) Energy (fJ) Kickback (mV) Reset (mV)
======= ========= =========== ============= ==========
ss_cold 282.5     136.2       12.9          0.01
ss_hot  381.1     154.0       21.4          0.00
ff_cold 214.7     144.8       19.8          0.00
ff_hot  306.4     168.6       27.0          0.00
======= ========= =========== ============= ==========

Candidates tried in a scratch copy
----------------------------------

Each candidate was drawn and extracted in a scratch copy with ``make candidate``. There ``signoff sim`` ran the offset bench on the offset row's fixed samples at its precharge level, and the confirming Monte Carlo ran on the same netlist. Both figures are \|mean\| + 3 sigma in mV, the second with the upper 95 % bound of sigma. The last column gives the confirming run's probability of failing a fresh draw of the offset row's samples.

===== ======= =============== =============== ===========
Trial Corner  Offset row (mV) Confirming (mV) Probability
===== ======= =============== =============== ===========
158   tt      25.49           26.11           0.062
158   tt_cold 25.67           26.47           0.075
158   tt_hot  24.38           24.81           0.024
158   ss_cold 25.46           26.28           0.067
158   ss_hot  24.34           24.88           0.025
158   ff_cold 26.40           27.02           0.105
158   ff_hot  25.27           25.73           0.049
158   verdict                                 pass
===== ======= =============== =============== ===========

Pareto front
------------

A trial is on the front when no other trial has both less energy and a shorter decision time. Both figures are the worst over the read bench's corners.

===== =========== ========= ============= ========== ========== ====================================== ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Area (um2) Misses                                 Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ========== ====================================== ====================================================================================
4     136.8       961.8     36.0          10.32      71.79      decision_time, energy, kickback, sigma N1N2 4x0.56/0.24, P1P2 2x1.84/0.48, P3P4 1x0.87/0.59, N3 2x0.78/0.18, N4 2x2.07/0.3
38    143.2       471.3     21.0          8.98       72.24      decision_time, energy, sigma           N1N2 4x1.11/0.16, P1P2 2x1.32/0.41, P3P4 1x0.64/0.43, N3 2x2.67/0.17, N4 4x2.41/0.17
57    145.4       434.9     24.3          9.67       69.97      decision_time, energy, sigma           N1N2 4x1.06/0.15, P1P2 2x1.32/0.37, P3P4 1x0.8/0.39, N3 2x2.98/0.18, N4 4x1.81/0.16
22    150.7       417.9     27.7          8.13       73.45      decision_time, energy, sigma           N1N2 4x1.2/0.17, P1P2 2x1.46/0.35, P3P4 1x0.84/0.44, N3 2x2.82/0.15, N4 4x2.27/0.19
51    150.7       411.5     26.9          9.40       73.10      decision_time, energy, sigma           N1N2 4x1/0.15, P1P2 2x1.68/0.37, P3P4 1x0.88/0.4, N3 2x2.72/0.17, N4 4x2.85/0.16
1     153.7       395.0     26.3          8.32       73.91      energy, sigma                          N1N2 4x1.28/0.15, P1P2 2x1.56/0.35, P3P4 1x0.84/0.41, N3 2x2.79/0.16, N4 4x2.19/0.15
59    164.7       391.0     23.3          8.33       79.48      energy, sigma                          N1N2 4x1.24/0.16, P1P2 2x2.14/0.35, P3P4 1x0.79/0.38, N3 2x2.92/0.15, N4 4x2.33/0.17
113   166.0       389.6     30.8          8.21       78.24      energy, kickback, sigma                N1N2 4x1.4/0.15, P1P2 2x1.89/0.36, P3P4 1x1.08/0.37, N3 2x2.74/0.16, N4 4x2.35/0.15
133   168.2       387.0     24.4          8.04       80.86      area, energy, sigma                    N1N2 4x1.44/0.15, P1P2 2x2.12/0.35, P3P4 1x0.83/0.38, N3 2x2.7/0.16, N4 4x2.19/0.15
158   168.6       381.1     27.0          7.84       79.06      energy                                 N1N2 4x1.53/0.15, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x2.93/0.15, N4 4x2.22/0.15
82    170.2       380.2     24.5          7.90       81.06      area, energy                           N1N2 4x1.56/0.15, P1P2 2x2.05/0.35, P3P4 1x0.85/0.37, N3 2x2.79/0.15, N4 4x2.33/0.15
120   174.0       375.5     26.9          7.88       82.81      area, energy                           N1N2 4x1.51/0.15, P1P2 2x2.24/0.35, P3P4 1x0.94/0.37, N3 2x2.81/0.15, N4 4x2.42/0.16
===== =========== ========= ============= ========== ========== ====================================== ====================================================================================

The second front holds only the trials that pass every filter and meet decision_time, kickback, area.

===== =========== ========= ============= ========== ========== ====== ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Area (um2) Misses Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ========== ====== ====================================================================================
148   165.3       397.4     24.0          7.52       79.12      energy N1N2 4x1.58/0.16, P1P2 2x1.84/0.35, P3P4 1x0.83/0.37, N3 2x2.72/0.15, N4 4x2.3/0.15
144   165.9       394.9     24.4          7.94       79.78      energy N1N2 4x1.45/0.16, P1P2 2x2.02/0.35, P3P4 1x0.83/0.38, N3 2x2.71/0.15, N4 4x2.12/0.15
158   168.6       381.1     27.0          7.84       79.06      energy N1N2 4x1.53/0.15, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x2.93/0.15, N4 4x2.22/0.15
===== =========== ========= ============= ========== ========== ====== ====================================================================================

.. figure:: search_offset_bound/front.png

   Worst energy against worst decision time of every simulated trial, made by citsam size --study ltsa-offset-bound --trials 160 --workers 2 --cores 4 --start sizing/starts/least_area_157.toml --start sizing/starts/least_area_103.toml --start sizing/starts/least_energy_96.toml --start sizing/starts/least_energy_99.toml --confirm 5 --report doc/search_offset_bound.rst at commit 05f7dca.

The command took 1 s.
