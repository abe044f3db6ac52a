Sizing search
=============

This report was written by ``citsam size --trials 160 --workers 2 --cores 4 --report doc/search.rst --allow-miss energy,decision_time`` at commit 42298c2. Do not edit it. Run the command again.

The study was started by ``citsam size --trials 160 --workers 2 --cores 4`` at commit cd1e65d with uncommitted changes to the README and the Makefile.

The study ltsa-least-area holds 160 trials, sampled by Optuna's TPE sampler with seed 1. Its trials ran from the first start to the last end in 2685 s on 8 cores. Each trial drew its candidate with the Magic generator, ran ``signoff run --only drc,lvs`` and ``signoff extract`` in its own run folder, simulated the read bench at ss_cold, ss_hot, ff_cold, ff_hot on that extracted netlist, and fitted a and b from 50 wide Monte Carlo samples at ss_cold, ss_hot and Vpc of 1, 0.7 VDD.

Outcomes
--------

=================== ====== =====
Outcome             Trials Share
=================== ====== =====
feasible            0      0 %
missed a constraint 159    99 %
stopped at drc      1      1 %
=================== ====== =====

The first trial stopped at drc was trial 8: drc: KLayout: 3 of 'm1.2 : min. m1 spacing : 0.14um' at (10.817, 3.467), (10.655, 3.475), (10.552, 3.467)

Best figures
------------

Each row gives the trial that came closest to the constraint, among trials that were simulated.

============= =========== ================= =====
Constraint    Best figure Against its limit Trial
============= =========== ================= =====
sigma         4.599 mV    -34.3 %           27
mean          0.6429 mV   -67.9 %           118
row6          0.5509 %    -89.0 %           45
energy        131.3 fJ    +64.2 %           60
decision_time 394.5 ps    -1.4 %            103
kickback      17.23 mV    -42.5 %           0
reset         0.00559 mV  -99.4 %           2
input         0.00764 mV  -98.5 %           2
area          65.78 um2   -17.8 %           126
============= =========== ================= =====

Chosen trial
------------

Trial 157 was written to the sizing file, with 70.984 um² of area. Its sizes are N1N2 4x1.45/0.19, P1P2 2x1.12/0.37, P3P4 1x0.66/0.37, N3 2x2.73/0.15, N4 4x2.04/0.15, with a CLK-low time of 8.5 ns.

No trial meets every constraint. The chosen trial meets all but decision_time, energy, and among such trials it misses them least.

======= ========= =========== ============= ==========
Corner  tdec (ps) Energy (fJ) Kickback (mV) Reset (mV)
======= ========= =========== ============= ==========
ss_cold 385.6     124.3       9.1           0.03
ss_hot  501.3     137.9       15.2          0.07
ff_cold 289.9     129.9       14.3          0.01
ff_hot  402.2     147.1       19.6          0.00
======= ========= =========== ============= ==========

Pareto front
------------

A trial is on the front when no other trial has both less energy and a shorter decision time. Both figures are the worst over the read bench's corners.

===== =========== ========= ============= ========== ========== ============================ ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Area (um2) Misses                       Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ========== ============================ ====================================================================================
60    131.3       488.6     20.9          11.84      67.50      decision_time, energy, sigma N1N2 4x0.67/0.15, P1P2 2x1.34/0.39, P3P4 1x0.65/0.42, N3 2x2.59/0.16, N4 4x2.23/0.19
150   131.5       454.8     18.5          9.33       66.95      decision_time, energy, sigma N1N2 4x1.07/0.16, P1P2 2x1.07/0.36, P3P4 1x0.59/0.4, N3 2x2.5/0.15, N4 4x2.05/0.16
87    137.2       449.8     21.7          9.71       70.22      decision_time, energy, sigma N1N2 4x0.94/0.16, P1P2 2x1.49/0.37, P3P4 1x0.7/0.4, N3 2x2.31/0.15, N4 4x1.79/0.16
127   137.5       441.6     21.6          8.56       70.70      decision_time, energy, sigma N1N2 4x1.17/0.16, P1P2 2x1.28/0.35, P3P4 1x0.65/0.44, N3 2x2.3/0.15, N4 4x1.75/0.17
120   138.6       438.9     19.7          8.90       69.99      decision_time, energy, sigma N1N2 4x1.24/0.15, P1P2 2x1.22/0.36, P3P4 1x0.63/0.4, N3 2x2.51/0.15, N4 4x1.65/0.15
122   138.9       435.5     19.4          8.52       69.02      decision_time, energy, sigma N1N2 4x1.09/0.17, P1P2 2x1.25/0.35, P3P4 1x0.6/0.42, N3 2x2.77/0.15, N4 4x2.12/0.16
134   138.9       423.1     20.3          9.69       68.81      decision_time, energy, sigma N1N2 4x1.06/0.15, P1P2 2x1.26/0.36, P3P4 1x0.65/0.4, N3 2x2.82/0.15, N4 4x2.06/0.16
111   143.4       411.8     20.5          8.92       71.05      decision_time, energy, sigma N1N2 4x1.18/0.15, P1P2 2x1.37/0.35, P3P4 1x0.66/0.4, N3 2x2.68/0.16, N4 4x2.13/0.16
103   153.4       394.5     26.3          8.32       73.91      energy, sigma                N1N2 4x1.28/0.15, P1P2 2x1.56/0.35, P3P4 1x0.84/0.41, N3 2x2.79/0.16, N4 4x2.19/0.15
===== =========== ========= ============= ========== ========== ============================ ====================================================================================

The second front holds only the trials that meet every constraint other than energy and decision time, the sigma and mean of the offset target and the row 6 margin among them.

===== =========== ========= ============= ========== ========== ===================== ====================================================================================
Trial Energy (fJ) tdec (ps) Kickback (mV) Sigma (mV) Area (um2) Misses                Sizes, fingers x finger width / length (um)
===== =========== ========= ============= ========== ========== ===================== ====================================================================================
157   147.1       501.3     19.6          6.87       70.98      decision_time, energy N1N2 4x1.45/0.19, P1P2 2x1.12/0.37, P3P4 1x0.66/0.37, N3 2x2.73/0.15, N4 4x2.04/0.15
64    157.2       499.9     23.1          6.83       76.67      decision_time, energy N1N2 4x1.55/0.2, P1P2 2x1.43/0.38, P3P4 1x0.71/0.43, N3 2x2.36/0.17, N4 4x2.42/0.15
52    162.5       495.0     24.8          6.76       77.02      decision_time, energy N1N2 4x1.48/0.2, P1P2 2x1.52/0.39, P3P4 1x0.79/0.41, N3 2x2.79/0.18, N4 4x1.97/0.15
47    163.5       469.5     22.6          6.67       77.29      decision_time, energy N1N2 4x1.76/0.19, P1P2 2x1.43/0.36, P3P4 1x0.79/0.36, N3 2x2.7/0.16, N4 4x2.41/0.15
===== =========== ========= ============= ========== ========== ===================== ====================================================================================

.. figure:: search/front.png

   Worst energy against worst decision time of every simulated trial, made by citsam size --trials 160 --workers 2 --cores 4 --report doc/search.rst --allow-miss energy,decision_time at commit 42298c2.

The command took 1 s.
