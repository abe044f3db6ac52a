Sensitivity fit
===============

This report was written by ``citsam fit --corners all --samples 200 --checks --report doc/fit.rst`` at commit f856e15. Do not edit it. Run the command again.

The wide Monte Carlo ran 200 samples of cell ``ltsa`` from ``build/extracted/ltsa.spice``, in decks of up to 25 copies with seeds from 1000, at each corner and precharge level below. Each sample's offset was found by bisection on V(bl) − V(blb), and its thresholds were read at the operating point of the sampling state. The fit is offset = a·Diff(Vtn) + b·Diff(Vtp) + c on those samples.

Fit
---

======= ========= ===== ====== ====== ===== ===== ============== ==================== ====================
Corner  Vpc (VDD) a     b      c (mV) cc_n  cc_p  rms error (mV) sigma predicted (mV) sigma simulated (mV)
======= ========= ===== ====== ====== ===== ===== ============== ==================== ====================
tt      0.7       0.659 0.427  -0.05  0.700 0.724 0.96           7.58                 7.64
tt      0.8       0.919 0.090  0.02   0.984 0.220 0.70           7.41                 7.44
tt      0.9       0.992 0.003  0.08   0.995 0.081 0.81           7.82                 7.86
tt      1         0.988 -0.001 0.13   0.995 0.075 0.78           7.78                 7.82
tt_cold 0.7       0.876 0.155  -0.19  0.958 0.329 0.80           7.29                 7.33
tt_cold 0.8       0.985 0.022  -0.12  0.993 0.111 0.90           7.79                 7.84
tt_cold 0.9       0.996 0.011  -0.08  0.994 0.094 0.84           7.86                 7.91
tt_cold 1         0.997 0.010  -0.05  0.994 0.093 0.82           7.87                 7.91
tt_hot  0.7       0.500 0.683  -0.09  0.398 0.893 1.67           9.37                 9.52
tt_hot  0.8       0.737 0.342  -0.03  0.811 0.618 0.36           7.37                 7.38
tt_hot  0.9       0.925 0.092  -0.04  0.985 0.222 0.61           7.45                 7.48
tt_hot  1         0.940 -0.004 0.01   0.996 0.069 0.66           7.40                 7.43
ss_cold 0.7       0.928 0.057  -0.25  0.985 0.171 1.07           7.40                 7.48
ss_cold 0.8       0.978 0.015  -0.16  0.992 0.100 0.97           7.72                 7.78
ss_cold 0.9       0.985 0.011  -0.08  0.994 0.094 0.87           7.77                 7.82
ss_cold 1         0.988 0.011  -0.04  0.994 0.094 0.82           7.79                 7.84
ss_hot  0.7       0.522 0.592  -0.05  0.489 0.864 1.57           8.58                 8.72
ss_hot  0.8       0.803 0.210  0.04   0.924 0.435 0.45           7.01                 7.03
ss_hot  0.9       0.948 0.032  0.08   0.994 0.128 0.72           7.51                 7.54
ss_hot  1         0.941 -0.001 0.15   0.995 0.075 0.71           7.42                 7.45
ff_cold 0.7       0.742 0.353  -0.18  0.797 0.615 0.70           7.42                 7.46
ff_cold 0.8       0.986 0.048  -0.18  0.992 0.147 0.80           7.83                 7.87
ff_cold 0.9       1.027 -0.001 -0.13  0.995 0.074 0.85           8.09                 8.13
ff_cold 1         1.023 0.000  -0.08  0.995 0.077 0.82           8.06                 8.10
ff_hot  0.7       0.637 0.668  -0.15  0.488 0.844 1.49           9.65                 9.77
ff_hot  0.8       0.800 0.401  -0.15  0.785 0.636 0.39           8.16                 8.17
ff_hot  0.9       0.955 0.162  -0.21  0.964 0.313 0.51           7.90                 7.92
ff_hot  1         0.979 0.003  -0.19  0.997 0.082 0.62           7.71                 7.74
======= ========= ===== ====== ====== ===== ===== ============== ==================== ====================

The sigma predicted is the sigma of the model's predictions on the samples it was fitted to. The rms error is that of the offset against the model.

b grows at every step as Vpc falls at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_hot. b does not grow at ff_cold from 1 to 0.9 VDD (b 0.000 then -0.001).

Offset row
----------

The offset row judges \|mean\| + 3 sigma of 30 samples against 30 mV. Taking the mean and sigma of the wide Monte Carlo at Vpc = VDD as true, 100,000 draws of 30 normal samples, seed 1, give the probability that such a figure exceeds 30 mV.

======= ========= ========== =================================
Corner  Mean (mV) Sigma (mV) Probability of failing row offset
======= ========= ========== =================================
tt      0.40      7.82       0.0447
tt_cold 0.24      7.91       0.0534
tt_hot  0.27      7.43       0.0152
ss_cold 0.25      7.84       0.0457
ss_hot  0.41      7.45       0.0166
ff_cold 0.21      8.10       0.0800
ff_hot  0.08      7.74       0.0352
======= ========= ========== =================================

Plots
-----

.. figure:: fit/scatter_tt.png

   Offset against Diff(Vtn) and Diff(Vtp) at tt, made by citsam fit --corners all --samples 200 --checks --report doc/fit.rst at commit f856e15.

.. figure:: fit/correlation.png

   Correlation of the offset with each term against Vpc, made by citsam fit --corners all --samples 200 --checks --report doc/fit.rst at commit f856e15.

Second simulations
------------------

These ran in the same command at tt. For the finite differences, one deck held 4 copies of the circuit without mismatch. For each pair, the delvto of every finger of its first device was raised by 5 mV in one copy and lowered by 5 mV in the next with ``alter`` (copies 1 and 2 N1, copies 3 and 4 P2). The offset was found by 16 bisection steps. A step on one device also moves the thresholds that the operating point reports for the other pairs, because it moves the bias of the sampling state, so the coefficients by difference solve the changes of offset against the changes of Diff(Vtn) and Diff(Vtp) in all the steps together. A PMOS threshold as ngspice reports it falls when delvto rises, so raising the delvto of P2 lowers Diff(Vtp).

========= ======== =============== ======== ===============
Vpc (VDD) a fitted a by difference b fitted b by difference
========= ======== =============== ======== ===============
0.7       0.659    0.668           0.427    0.429
0.8       0.919    0.918           0.090    0.084
0.9       0.992    0.986           0.003    -0.001
1         0.988    0.980           -0.001   -0.005
========= ======== =============== ======== ===============

The fitted a and the difference agree within 1.3 % at every level. Where the fitted b is 0.05 or more (0.7, 0.8 VDD), b agrees within 6.7 % with the same sign. Elsewhere b is too small for a relative comparison.

signoff gives the samples of a row the seeds 1, 2 and on, and the offset row draws 30. citsam's single-copy decks with those 30 seeds at Vpc = 1 VDD gave a sigma of 7.31 mV and a mean of -1.19 mV. The wide Monte Carlo above gave 7.82 mV and +0.40 mV, so the two sigmas differ by 7 %. The offset row of ``signoff run``, read from ``build/signoff/ltsa/spec/offset``, gave 7.31 mV and -1.19 mV on its 30 samples, and its 30 samples of the same seeds differ from citsam's by 3.7e-09 mV at most.

For the speed figure, one wide deck at Vpc = 1 VDD was set against 2 samples whose 15 steps (the operating point, both ends of the bracket and every bisection step) each ran in an ngspice process of its own, on the same netlist and one after the other. Core-seconds are the processor time of the ngspice processes.

========= ====== ========================== =============================== =====
Netlist   Copies Wide deck (samples/core-s) One run a step (samples/core-s) Ratio
========= ====== ========================== =============================== =====
schematic 50     8.596                      0.226                           38.0
extracted 25     0.788                      0.153                           5.2
========= ====== ========================== =============================== =====

The wide deck's first copy and the first sample run a step at a time share a seed, and gave offsets of schematic +12.781 mV against +12.781 mV, and extracted -5.237 mV against -5.237 mV.

Run time
--------

The fit took 1834 s of wall time and 7305 core-seconds of ngspice with 8 workers, or 0.19 samples per core-second, counting each sample once for all its levels.
