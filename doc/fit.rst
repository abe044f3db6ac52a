Sensitivity fit
===============

This report was written by ``citsam fit --corners all --samples 200 --checks --report doc/fit.rst`` at commit 4d632db. Do not edit it. Run the command again.

The wide Monte Carlo ran 200 samples of cell ``ltsa`` from ``build/extracted/ltsa.spice``, in decks of up to 25 copies with seeds from 1000, at each corner and precharge level below. Each sample's offset was found by bisection on V(bl) − V(blb), and its thresholds were read at the operating point of the sampling state. The fit is offset = a·Diff(Vtn) + b·Diff(Vtp) + c on those samples.

Fit
---

======= ========= ===== ====== ====== ===== ====== ============== ==================== ====================
Corner  Vpc (VDD) a     b      c (mV) cc_n  cc_p   rms error (mV) sigma predicted (mV) sigma simulated (mV)
======= ========= ===== ====== ====== ===== ====== ============== ==================== ====================
tt      0.7       0.677 0.439  -0.16  0.646 0.706  1.10           7.68                 7.76
tt      0.8       0.911 0.086  0.05   0.983 0.133  0.74           7.31                 7.35
tt      0.9       0.982 -0.004 0.06   0.993 -0.022 0.92           7.81                 7.87
tt      1         0.978 -0.008 0.03   0.993 -0.028 0.89           7.78                 7.83
tt_cold 0.7       0.875 0.152  -0.16  0.955 0.253  0.76           7.19                 7.23
tt_cold 0.8       0.976 0.012  -0.07  0.992 0.005  0.99           7.76                 7.83
tt_cold 0.9       0.987 0.001  -0.10  0.993 -0.012 0.95           7.85                 7.91
tt_cold 1         0.988 0.002  -0.16  0.993 -0.012 0.91           7.85                 7.91
tt_hot  0.7       0.533 0.703  -0.28  0.320 0.883  1.98           9.78                 9.98
tt_hot  0.8       0.742 0.347  -0.10  0.776 0.588  0.38           7.30                 7.31
tt_hot  0.9       0.918 0.089  -0.07  0.983 0.137  0.67           7.37                 7.40
tt_hot  1         0.932 -0.009 -0.08  0.995 -0.032 0.76           7.41                 7.45
ss_cold 0.7       0.924 0.048  -0.19  0.987 0.068  1.04           7.36                 7.43
ss_cold 0.8       0.969 0.003  -0.06  0.991 -0.009 1.03           7.71                 7.78
ss_cold 0.9       0.977 0.002  -0.05  0.992 -0.012 0.96           7.77                 7.83
ss_cold 1         0.979 0.002  -0.08  0.993 -0.011 0.92           7.78                 7.84
ss_hot  0.7       0.551 0.613  -0.24  0.415 0.853  1.86           8.94                 9.13
ss_hot  0.8       0.801 0.212  0.05   0.911 0.380  0.46           6.89                 6.91
ss_hot  0.9       0.938 0.026  0.13   0.993 0.030  0.81           7.46                 7.51
ss_hot  1         0.934 -0.008 0.15   0.994 -0.029 0.82           7.43                 7.48
ff_cold 0.7       0.752 0.361  -0.27  0.760 0.586  0.77           7.40                 7.44
ff_cold 0.8       0.976 0.043  -0.22  0.991 0.051  0.85           7.77                 7.82
ff_cold 0.9       1.017 -0.009 -0.30  0.993 -0.030 0.94           8.09                 8.14
ff_cold 1         1.014 -0.007 -0.41  0.993 -0.027 0.93           8.06                 8.11
ff_hot  0.7       0.669 0.684  -0.36  0.417 0.831  1.76           9.91                 10.07
ff_hot  0.8       0.809 0.405  -0.28  0.749 0.606  0.40           8.09                 8.10
ff_hot  0.9       0.952 0.160  -0.36  0.960 0.238  0.55           7.79                 7.81
ff_hot  1         0.976 -0.002 -0.41  0.996 -0.018 0.70           7.76                 7.80
======= ========= ===== ====== ====== ===== ====== ============== ==================== ====================

The sigma predicted is the sigma of the model's predictions on the samples it was fitted to. The rms error is that of the offset against the model.

b grows at every step as Vpc falls at tt, tt_hot, ss_hot, ff_hot. b does not grow at tt_cold from 1 to 0.9 VDD (b 0.002 then 0.001); at ss_cold from 1 to 0.9 VDD (b 0.002 then 0.002); at ff_cold from 1 to 0.9 VDD (b -0.007 then -0.009).

Offset row
----------

The offset row judges \|mean\| + 3 sigma of 30 samples against 30 mV. Taking the mean and sigma of the wide Monte Carlo at Vpc = VDD as true, 100,000 draws of 30 normal samples, seed 1, give the probability that such a figure exceeds 30 mV.

======= ========= ========== =================================
Corner  Mean (mV) Sigma (mV) Probability of failing row offset
======= ========= ========== =================================
tt      -0.46     7.83       0.0466
tt_cold -0.65     7.91       0.0578
tt_hot  -0.55     7.45       0.0173
ss_cold -0.57     7.84       0.0485
ss_hot  -0.32     7.48       0.0177
ff_cold -0.92     8.11       0.0936
ff_hot  -0.90     7.80       0.0489
======= ========= ========== =================================

Plots
-----

.. figure:: fit/scatter_tt.png

   Offset against Diff(Vtn) and Diff(Vtp) at tt, made by citsam fit --corners all --samples 200 --checks --report doc/fit.rst at commit 4d632db.

.. figure:: fit/correlation.png

   Correlation of the offset with each term against Vpc, made by citsam fit --corners all --samples 200 --checks --report doc/fit.rst at commit 4d632db.

Second simulations
------------------

These ran in the same command at tt. For the finite differences, one deck held three copies of the circuit without mismatch. The second copy had the delvto of every N1 finger raised by 5 mV and the third that of every P2 finger, each with ``alter``. The offset was found by 16 bisection steps, and each slope is the change of offset over the change of Diff(Vtn) or Diff(Vtp) that the operating point reported. A PMOS threshold as ngspice reports it falls when delvto rises, so the P2 step lowers Diff(Vtp).

========= ======== =============== ======== ===============
Vpc (VDD) a fitted a by difference b fitted b by difference
========= ======== =============== ======== ===============
0.7       0.677    0.666           0.439    0.417
0.8       0.911    0.917           0.086    0.083
0.9       0.982    0.988           -0.004   -0.001
1         0.978    0.981           -0.008   -0.005
========= ======== =============== ======== ===============

The fitted a and the difference agree within 1.7 % at every level. Where the fitted b is 0.05 or more (0.7, 0.8 VDD), b agrees within 5.0 % with the same sign. Elsewhere b is too small for a relative comparison.

signoff gives the samples of a row the seeds 1, 2 and on, and the offset row draws 30. citsam's single-copy decks with those 30 seeds at Vpc = 1 VDD gave a sigma of 9.04 mV and a mean of -0.33 mV. The wide Monte Carlo above gave 7.83 mV and -0.46 mV, so the two sigmas differ by 13 %. The offset row of ``signoff run``, read from ``build/signoff/ltsa/spec/offset``, gave 9.04 mV and -0.33 mV on its 30 samples, and its 30 samples of the same seeds differ from citsam's by 3.8e-09 mV at most.

For the speed figure, one wide deck at Vpc = 1 VDD was set against 2 samples whose 15 steps (the operating point, both ends of the bracket and every bisection step) each ran in an ngspice process of its own, on the same netlist and one after the other. Core-seconds are the processor time of the ngspice processes.

========= ====== ========================== =============================== =====
Netlist   Copies Wide deck (samples/core-s) One run a step (samples/core-s) Ratio
========= ====== ========================== =============================== =====
schematic 50     18.622                     0.400                           46.6
extracted 25     1.915                      0.293                           6.5
========= ====== ========================== =============================== =====

The wide deck's first copy and the first sample run a step at a time share a seed, and gave offsets of schematic +13.000 mV against +13.000 mV, and extracted -21.350 mV against -21.277 mV.

Run time
--------

The fit took 413 s of wall time and 2877 core-seconds of ngspice with 8 workers, or 0.49 samples per core-second, counting each sample once for all its levels.
