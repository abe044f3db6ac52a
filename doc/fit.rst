Sensitivity fit
===============

This report was written by ``citsam fit --corners all --samples 200 --checks --report doc/fit.rst`` at commit 0425cad. Do not edit it. Run the command again.

The wide Monte Carlo ran 200 samples of cell ``ltsa`` from ``build/extracted/ltsa.spice``, in decks of up to 25 copies with seeds from 1000, at each corner and precharge level below. Each sample's offset was found by bisection on V(bl) − V(blb), and its thresholds were read at the operating point of the sampling state. The fit is offset = a·Diff(Vtn) + b·Diff(Vtp) + c on those samples.

Fit
---

======= ========= ===== ====== ====== ===== ===== ============== ==================== ====================
Corner  Vpc (VDD) a     b      c (mV) cc_n  cc_p  rms error (mV) sigma predicted (mV) sigma simulated (mV)
======= ========= ===== ====== ====== ===== ===== ============== ==================== ====================
tt      0.7       0.699 0.431  -0.73  0.702 0.677 1.08           8.10                 8.17
tt      0.8       0.925 0.087  -1.03  0.985 0.152 0.73           7.93                 7.96
tt      0.9       0.989 0.001  -1.09  0.995 0.014 0.85           8.38                 8.42
tt      1         0.981 -0.001 -1.06  0.995 0.011 0.82           8.31                 8.35
tt_cold 0.7       0.894 0.155  -1.14  0.960 0.263 0.80           7.85                 7.89
tt_cold 0.8       0.986 0.020  -1.24  0.993 0.044 0.93           8.36                 8.42
tt_cold 0.9       0.993 0.009  -1.22  0.994 0.027 0.88           8.41                 8.46
tt_cold 1         0.990 0.009  -1.18  0.995 0.027 0.85           8.39                 8.43
tt_hot  0.7       0.560 0.684  -0.54  0.402 0.863 1.94           9.92                 10.11
tt_hot  0.8       0.757 0.338  -0.80  0.814 0.563 0.39           7.76                 7.77
tt_hot  0.9       0.928 0.088  -0.99  0.986 0.152 0.66           7.95                 7.98
tt_hot  1         0.936 -0.006 -0.97  0.996 0.003 0.71           7.93                 7.96
ss_cold 0.7       0.945 0.057  -1.28  0.987 0.106 1.05           8.05                 8.12
ss_cold 0.8       0.981 0.013  -1.27  0.993 0.034 0.99           8.32                 8.38
ss_cold 0.9       0.983 0.010  -1.24  0.994 0.029 0.89           8.33                 8.38
ss_cold 1         0.982 0.010  -1.20  0.995 0.030 0.85           8.32                 8.37
ss_hot  0.7       0.573 0.601  -0.57  0.485 0.833 1.79           9.17                 9.35
ss_hot  0.8       0.813 0.211  -0.90  0.924 0.377 0.49           7.44                 7.45
ss_hot  0.9       0.946 0.030  -1.03  0.994 0.062 0.78           8.03                 8.07
ss_hot  1         0.937 -0.003 -0.99  0.995 0.009 0.77           7.94                 7.97
ff_cold 0.7       0.776 0.351  -0.87  0.804 0.556 0.76           7.91                 7.95
ff_cold 0.8       0.989 0.043  -1.17  0.993 0.075 0.81           8.40                 8.44
ff_cold 0.9       1.021 -0.003 -1.20  0.995 0.008 0.85           8.65                 8.69
ff_cold 1         1.012 -0.000 -1.16  0.995 0.013 0.83           8.58                 8.62
ff_hot  0.7       0.695 0.662  -0.69  0.499 0.803 1.77           10.14                10.30
ff_hot  0.8       0.825 0.390  -0.86  0.795 0.576 0.41           8.54                 8.55
ff_hot  0.9       0.961 0.153  -1.00  0.968 0.238 0.52           8.38                 8.40
ff_hot  1         0.972 -0.001 -0.98  0.997 0.013 0.65           8.24                 8.26
======= ========= ===== ====== ====== ===== ===== ============== ==================== ====================

The sigma predicted is the sigma of the model's predictions on the samples it was fitted to. The rms error is that of the offset against the model.

b grows at every step as Vpc falls at tt, tt_hot, ss_hot, ff_hot. b does not grow at tt_cold from 1 to 0.9 VDD (b 0.009 then 0.009); at ss_cold from 1 to 0.9 VDD (b 0.010 then 0.010); at ff_cold from 1 to 0.9 VDD (b -0.000 then -0.003).

Offset row
----------

The offset row judges \|mean\| + 3 sigma of 30 samples against 30 mV. Taking the mean and sigma of the wide Monte Carlo at Vpc = VDD as true, 100,000 draws of 30 normal samples, seed 1, give the probability that such a figure exceeds 30 mV.

======= ========= ========== =================================
Corner  Mean (mV) Sigma (mV) Probability of failing row offset
======= ========= ========== =================================
tt      -0.96     8.35       0.1401
tt_cold -1.09     8.43       0.1632
tt_hot  -0.88     7.96       0.0687
ss_cold -1.11     8.37       0.1485
ss_hot  -0.90     7.97       0.0709
ff_cold -1.06     8.62       0.2080
ff_hot  -0.88     8.26       0.1184
======= ========= ========== =================================

Plots
-----

.. figure:: fit/scatter_tt.png

   Offset against Diff(Vtn) and Diff(Vtp) at tt, made by citsam fit --corners all --samples 200 --checks --report doc/fit.rst at commit 0425cad.

.. figure:: fit/correlation.png

   Correlation of the offset with each term against Vpc, made by citsam fit --corners all --samples 200 --checks --report doc/fit.rst at commit 0425cad.

Second simulations
------------------

These ran in the same command at tt. For the finite differences, one deck held three copies of the circuit without mismatch. The second copy had the delvto of every N1 finger raised by 5 mV and the third that of every P2 finger, each with ``alter``. The offset was found by 16 bisection steps, and each slope is the change of offset over the change of Diff(Vtn) or Diff(Vtp) that the operating point reported. A PMOS threshold as ngspice reports it falls when delvto rises, so the P2 step lowers Diff(Vtp).

========= ======== =============== ======== ===============
Vpc (VDD) a fitted a by difference b fitted b by difference
========= ======== =============== ======== ===============
0.7       0.699    0.678           0.431    0.407
0.8       0.925    0.926           0.087    0.077
0.9       0.989    0.992           0.001    -0.005
1         0.981    0.981           -0.001   -0.006
========= ======== =============== ======== ===============

The fitted a and the difference agree within 2.9 % at every level. Where the fitted b is 0.05 or more (0.7, 0.8 VDD), b agrees within 11.7 % with the same sign. Elsewhere b is too small for a relative comparison.

signoff gives the samples of a row the seeds 1, 2 and on, and the offset row draws 30. citsam's single-copy decks with those 30 seeds at Vpc = 1 VDD gave a sigma of 7.02 mV and a mean of -4.44 mV. The wide Monte Carlo above gave 8.35 mV and -0.96 mV, so the two sigmas differ by 19 %. The offset row of ``signoff run``, read from ``build/signoff/ltsa/spec/offset``, gave 7.02 mV and -4.44 mV on its 30 samples, and its 30 samples of the same seeds differ from citsam's by 3.7e-09 mV at most.

For the speed figure, one wide deck at Vpc = 1 VDD was set against 2 samples whose 15 steps (the operating point, both ends of the bracket and every bisection step) each ran in an ngspice process of its own, on the same netlist and one after the other. Core-seconds are the processor time of the ngspice processes.

========= ====== ========================== =============================== =====
Netlist   Copies Wide deck (samples/core-s) One run a step (samples/core-s) Ratio
========= ====== ========================== =============================== =====
schematic 50     13.143                     0.330                           39.8
extracted 25     4.030                      0.307                           13.1
========= ====== ========================== =============================== =====

The wide deck's first copy and the first sample run a step at a time share a seed, and gave offsets of schematic +13.000 mV against +13.000 mV, and extracted +5.164 mV against +5.164 mV.

Run time
--------

The fit took 180 s of wall time and 1211 core-seconds of ngspice with 8 workers, or 1.16 samples per core-second, counting each sample once for all its levels.
