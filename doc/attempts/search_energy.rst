Sizing search
=============

This report was written by ``citsam size --study ltsa-least-energy --storage build/search/energy.db --trials 0 --report doc/attempts/search_energy.rst`` at commit 4d026fa. Do not edit it. Run the command again.

The study was started by ``citsam size --study ltsa-least-energy --allow-miss energy --trials 100 --workers 1 --cores 4 --storage build/search/energy.db`` at commit be379c0 with the generator of commit 8bb177b, in two processes that shared the study from a clone.

The study ltsa-least-energy holds 103 trials, sampled by Optuna's TPE sampler with seed 1. Its trials ran from the first start to the last end in 2584 s on 4 to 8 cores. Each trial drew its candidate with the Magic generator, ran ``signoff run --only drc,lvs`` and ``signoff extract`` in its own run folder, simulated the read bench at ss_cold, ss_hot, ff_cold, ff_hot on that extracted netlist, and fitted a and b from 50 wide Monte Carlo samples at ss_cold, ss_hot and Vpc of 1, 0.7 VDD.

Outcomes
--------

========================= ====== =====
Outcome                   Trials Share
========================= ====== =====
feasible                  0      0 %
missed a constraint       98     95 %
stopped at check-symmetry 3      3 %
failed in Optuna          2      2 %
========================= ====== =====

The first trial stopped at check-symmetry was trial 5: check-symmetry: outp - outn = -0.263 fF, more than 0.200 fF apart

Best figures
------------

Each row gives the trial that came closest to the constraint, among trials that were simulated.

============= =========== ================= =====
Constraint    Best figure Against its limit Trial
============= =========== ================= =====
sigma         5.128 mV    -26.7 %           28
mean          0.6858 mV   -65.7 %           18
row6          0.7023 %    -86.0 %           76
energy        141.9 fJ    +77.3 %           20
decision_time 393.8 ps    -1.6 %            96
kickback      16.67 mV    -44.4 %           43
reset         0.00475 mV  -99.5 %           35
input         0.01268 mV  -97.5 %           18
area          63.36 um2   -20.8 %           35
============= =========== ================= =====

Chosen trial
------------

No trial meets every constraint, so the command wrote no sizing file.

Pareto front
------------

A trial is on the front when no other trial has both less energy and a shorter decision time. Both figures are the worst over the read bench's corners.

===== =========== ========= ============= ========== ========== ============================ ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Area (um2) Misses                       Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ========== ============================ ====================================================================================
20    141.9       700.0     27.5          6.81       73.13      decision_time, energy        N1N2 4x1.62/0.19, P1P2 2x0.98/0.44, P3P4 1x0.98/0.35, N3 2x1.43/0.21, N4 4x2.07/0.19
32    141.9       624.5     24.6          7.35       64.24      decision_time, energy, sigma N1N2 4x1.19/0.22, P1P2 2x1.04/0.37, P3P4 1x0.87/0.35, N3 2x2.43/0.19, N4 2x1.63/0.18
35    142.6       537.8     29.4          7.64       63.36      decision_time, energy, sigma N1N2 4x1.04/0.22, P1P2 2x1.18/0.35, P3P4 1x1.06/0.35, N3 2x2.57/0.15, N4 2x1.97/0.16
39    143.2       440.7     18.6          8.33       76.28      decision_time, energy, sigma N1N2 4x1.24/0.18, P1P2 2x1.31/0.35, P3P4 1x0.64/0.36, N3 2x2.49/0.17, N4 6x2.17/0.15
85    158.2       431.3     26.6          8.50       76.66      decision_time, energy, sigma N1N2 4x1.29/0.15, P1P2 2x1.76/0.37, P3P4 1x0.96/0.35, N3 2x2.65/0.18, N4 4x1.67/0.17
99    163.9       396.2     26.8          8.20       77.78      energy, sigma                N1N2 4x1.33/0.16, P1P2 2x1.93/0.35, P3P4 1x0.93/0.37, N3 2x2.92/0.15, N4 4x1.97/0.16
96    168.6       393.8     26.2          7.87       80.49      area, energy, sigma          N1N2 4x1.56/0.15, P1P2 2x2.01/0.35, P3P4 1x0.93/0.36, N3 2x2.7/0.15, N4 4x1.85/0.15
===== =========== ========= ============= ========== ========== ============================ ====================================================================================

The second front holds only the trials that meet every constraint other than energy and decision time, the sigma and mean of the offset target and the row 6 margin among them.

===== =========== ========= ============= ========== ========== ===================== ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Area (um2) Misses                Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ========== ===================== ====================================================================================
20    141.9       700.0     27.5          6.81       73.13      decision_time, energy N1N2 4x1.62/0.19, P1P2 2x0.98/0.44, P3P4 1x0.98/0.35, N3 2x1.43/0.21, N4 4x2.07/0.19
64    150.5       601.4     20.2          6.54       68.16      decision_time, energy N1N2 4x1.78/0.2, P1P2 2x1.07/0.35, P3P4 1x0.71/0.35, N3 2x2.08/0.17, N4 2x2.03/0.15
44    157.0       529.8     19.7          6.18       76.27      decision_time, energy N1N2 4x1.57/0.23, P1P2 2x1.26/0.35, P3P4 1x0.67/0.37, N3 2x2.59/0.15, N4 4x1.97/0.16
75    160.0       497.8     19.1          6.84       77.93      decision_time, energy N1N2 4x1.42/0.21, P1P2 2x1.72/0.38, P3P4 1x0.66/0.36, N3 2x2.48/0.16, N4 4x1.73/0.15
86    163.2       466.9     26.0          6.98       79.62      decision_time, energy N1N2 4x1.57/0.18, P1P2 2x1.75/0.37, P3P4 1x0.9/0.37, N3 2x2.38/0.17, N4 4x1.85/0.17
===== =========== ========= ============= ========== ========== ===================== ====================================================================================

.. figure:: search_energy/front.png

   Worst energy against worst decision time of every simulated trial, made by citsam size --study ltsa-least-energy --storage build/search/energy.db --trials 0 --report doc/attempts/search_energy.rst at commit 4d026fa.

The command took 1 s.
