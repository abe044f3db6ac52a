Sizing search
=============

This report was written by ``citsam size --study ltsa-margin --trials 0 --report doc/search_margin.rst`` at commit 8d6a2da. Do not edit it. Run the command again.

The study was started by ``citsam size --study ltsa-margin --trials 100 --workers 2 --cores 4 --margins --start sizing/starts_stretch/block_2.toml --start sizing/starts_margin/input_wide.toml --start sizing/starts_margin/input_eight.toml --start sizing/starts_margin/input_long.toml --confirm 5 --report doc/search_margin.rst`` at commit 711971e.

The study ltsa-margin holds 39 trials, sampled by Optuna's TPE sampler with seed 1. Its trials ran from the first start to the last end in 3103 s on 8 cores. Each trial drew its candidate with the Magic generator, ran ``signoff run --only drc,lvs`` and ``signoff extract`` in its own run folder, simulated the read bench at ss_cold, ss_hot, ff_cold, ff_hot on that extracted netlist, and fitted a and b from 50 wide Monte Carlo samples at ss_cold, ss_hot, ff_hot and Vpc of 1, 0.7 VDD.

The sampler first tried the sizing files ``sizing/starts_stretch/block_2.toml``, ``sizing/starts_margin/input_wide.toml``, ``sizing/starts_margin/input_eight.toml``, ``sizing/starts_margin/input_long.toml``, in that order, as they stood at the commit that started the study.

Filters and constraints
-----------------------

A trial that misses a filter is never chosen, whatever its rows. The constrained rows steer the sampler and decide the choice.

============= =========================== ======================================
Name          Kind                        Bound
============= =========================== ======================================
sigma         filter                      7.57 mV of model sigma at Vpc = VDD
mean          filter                      2 mV of \|c\| at Vpc = VDD
row6          filter                      5 % of sigma error at each level
stretch       filter                      8.5 mV of model sigma at Vpc = 0.7 VDD
reset         filter                      1 mV
input         filter                      0.5 mV
decision_time row                         380 ps
kickback      row                         30 mV
area          row                         80 um2
energy        out of reach, reported only 80 fJ
============= =========================== ======================================

The study holds margins. decision_time is held to 0.95 of its row, 380 ps, at each corner of the read bench. The model-sigma bound, 7.565 mV, is the sigma at which a fresh draw of the offset row's 30 samples from a normal law with the mean bound of 2 mV fails \|mean\| + 3 s against 30 mV with a probability of 0.05. The sample mean and sample sigma of a normal draw are independent, so that probability is one minus the integral, over the chi-square law of 29 s²/sigma², of the chance that the sample mean lies within 30 mV − 3 s of zero. The bound is its root in sigma, and a smaller sigma or mean fails less often. As a second simulation, 2000 synthetic draws of 30 samples at the bound, seed 1, fail the row in a share of 0.0470. The confirming run of a candidate judges its probability against 0.05.

Outcomes
--------

=========================================== ====== =====
Outcome                                     Trials Share
=========================================== ====== =====
passed everything but the rows out of reach 0      0 %
missed a filter                             29     74 %
stopped at check-symmetry                   1      3 %
passed the filters, missed a row            7      18 %
failed in Optuna                            2      5 %
=========================================== ====== =====

The first trial stopped at check-symmetry was trial 7: check-symmetry: outp - outn = -0.218 fF, more than 0.200 fF apart

Best figures
------------

Each row gives the trial that came closest to the constraint, among trials that were simulated.

============= =========== ================= =====
Constraint    Best figure Against its limit Trial
============= =========== ================= =====
sigma         4.237 mV    -44.0 %           14
mean          0.1082 mV   -94.6 %           9
row6          0.5806 %    -88.4 %           22
stretch       5.834 mV    -31.4 %           14
reset         0.00521 mV  -99.5 %           21
input         0.01185 mV  -97.6 %           14
energy        167.6 fJ    +109.5 %          36
decision_time 396.5 ps    +4.4 %            0
kickback      25.07 mV    -16.4 %           34
area          69.59 um2   -13.0 %           28
============= =========== ================= =====

No trial passes every filter and meets every constrained row, so the energy row has no best figure from this study.

Chosen trial
------------

Trial 29 was written to the sizing file, with 76.861 um² of area. Its sizes are N1N2 4x1.73/0.21, P1P2 2x1.76/0.41, P3P4 1x1.16/0.35, N3 2x4.15/0.15, N4 2x4.67/0.19, with a CLK-low time of 7.5 ns.

The chosen trial has not been through the offset row in a scratch copy and the confirming Monte Carlo.

No trial passes every filter and meets decision_time, kickback, area. Among the trials that pass the filters, the chosen one misses the fewest rows (decision_time, kickback), and misses them least.

It also misses energy, which the specification marks out of reach.

======= ========= =========== ============= ==========
Corner  tdec (ps) Energy (fJ) Kickback (mV) Reset (mV)
======= ========= =========== ============= ==========
ss_cold 412.8     157.7       16.4          0.01
ss_hot  529.6     176.7       26.3          0.01
ff_cold 324.9     166.2       24.3          0.01
ff_hot  442.2     189.8       32.7          0.00
======= ========= =========== ============= ==========

Candidates tried in a scratch copy
----------------------------------

No candidate was tried in a scratch copy.

Stretch against decision time
-----------------------------

A trial is on this front when it passes every filter but the stretch filter, meets the area row, and no other such trial has both a smaller model sigma at 0.7 VDD and a shorter decision time.

===== =========== ========= ============= ========== ===================== ========== ======================================== ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Sigma at 0.7 VDD (mV) Area (um2) Misses                                   Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ===================== ========== ======================================== ====================================================================================
29    189.8       529.6     32.7          6.29       7.45                  76.86      decision_time, energy, kickback          N1N2 4x1.73/0.21, P1P2 2x1.76/0.41, P3P4 1x1.16/0.35, N3 2x4.15/0.15, N4 2x4.67/0.19
30    195.9       474.7     42.4          6.31       8.31                  77.37      decision_time, energy, kickback          N1N2 4x1.68/0.2, P1P2 2x1.91/0.38, P3P4 1x1.38/0.4, N3 2x4.46/0.15, N4 2x4.16/0.19
26    187.6       470.7     32.6          6.84       8.68                  77.17      decision_time, energy, kickback, stretch N1N2 4x1.8/0.16, P1P2 2x1.77/0.39, P3P4 1x1.13/0.36, N3 2x4.32/0.16, N4 2x4.06/0.2
22    196.9       455.1     35.7          6.15       9.60                  79.61      decision_time, energy, kickback, stretch N1N2 4x2.07/0.18, P1P2 2x1.85/0.36, P3P4 1x1.13/0.41, N3 2x4.32/0.15, N4 2x4.97/0.16
3     187.2       424.4     27.8          7.36       9.89                  72.70      decision_time, energy, stretch           N1N2 4x1.53/0.18, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x5/0.15, N4 2x5/0.15
1     192.9       403.7     27.9          7.37       10.52                 75.23      decision_time, energy, stretch           N1N2 4x1.8/0.15, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x5/0.15, N4 2x5/0.15
===== =========== ========= ============= ========== ===================== ========== ======================================== ====================================================================================

Pareto front
------------

A trial is on the front when no other trial has both less energy and a shorter decision time. Both figures are the worst over the read bench's corners.

===== =========== ========= ============= ========== ===================== ========== =============================================== ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Sigma at 0.7 VDD (mV) Area (um2) Misses                                          Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ===================== ========== =============================================== ====================================================================================
36    167.6       480.1     26.8          9.31       11.00                 70.34      decision_time, energy, sigma, stretch           N1N2 4x0.87/0.18, P1P2 2x1.83/0.37, P3P4 1x0.87/0.39, N3 2x4.83/0.15, N4 2x3.81/0.17
21    171.6       475.5     33.8          9.36       8.74                  72.34      decision_time, energy, kickback, sigma, stretch N1N2 4x1.06/0.15, P1P2 2x1.97/0.42, P3P4 1x1.2/0.35, N3 2x3.68/0.16, N4 2x3.71/0.18
25    177.1       452.3     35.5          8.79       9.75                  75.21      decision_time, energy, kickback, sigma, stretch N1N2 4x1.16/0.15, P1P2 2x2.01/0.43, P3P4 1x1.06/0.44, N3 2x3.86/0.15, N4 2x4.82/0.18
23    177.5       451.6     26.1          7.51       10.17                 77.35      decision_time, energy, stretch                  N1N2 4x1.4/0.17, P1P2 2x2.27/0.38, P3P4 1x0.87/0.38, N3 2x3.21/0.16, N4 2x3.82/0.15
0     186.8       396.5     27.9          7.97       10.65                 72.70      decision_time, energy, sigma, stretch           N1N2 4x1.53/0.15, P1P2 2x1.9/0.35, P3P4 1x0.96/0.36, N3 2x5/0.15, N4 2x5/0.15
===== =========== ========= ============= ========== ===================== ========== =============================================== ====================================================================================

The second front holds only the trials that pass every filter and meet decision_time, kickback, area.

No trial passes them all.

.. figure:: search_margin/front.png

   Worst energy against worst decision time of every simulated trial, made by citsam size --study ltsa-margin --trials 0 --report doc/search_margin.rst at commit 8d6a2da.

The command took 2 s.
