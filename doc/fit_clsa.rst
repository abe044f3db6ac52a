Sensitivity fit
===============

This report was written by ``citsam fit --cell clsa --corners all --samples 200 --checks --report doc/fit_clsa.rst`` at commit 6386331. Do not edit it. Run the command again.

The wide Monte Carlo ran 200 samples of cell ``clsa`` from ``build/extracted/clsa.spice``, in decks of up to 25 copies with seeds from 1000, at each corner and precharge level below. Each sample's offset was found by bisection on V(bl) − V(blb), and its thresholds were read at the operating point of the sampling state. The fit is offset = a·Diff(Vtn) + b·Diff(Vtp) + d·Diff(Vti) + c on those samples.

Fit
---

======= ========= ===== ===== ===== ====== ===== ====== ===== ============== ==================== ====================
Corner  Vpc (VDD) a     b     d     c (mV) cc_n  cc_p   cc_i  rms error (mV) sigma predicted (mV) sigma simulated (mV)
======= ========= ===== ===== ===== ====== ===== ====== ===== ============== ==================== ====================
tt      0.7       0.214 0.007 0.976 0.32   0.415 0.017  0.972 0.47           7.83                 7.84
tt      0.8       0.470 0.006 0.950 -0.20  0.618 -0.013 0.890 0.64           8.80                 8.83
tt      0.9       0.979 0.006 0.914 -1.55  0.824 -0.047 0.711 1.09           11.85                11.90
tt      1         1.671 0.010 0.873 -3.86  0.922 -0.066 0.501 1.90           17.32                17.43
tt_cold 0.7       0.174 0.005 0.985 0.27   0.361 0.018  0.980 0.51           7.80                 7.82
tt_cold 0.8       0.445 0.007 0.964 -0.16  0.584 -0.007 0.902 0.64           8.76                 8.78
tt_cold 0.9       0.785 0.009 0.947 -0.55  0.753 -0.031 0.781 0.95           10.64                10.68
tt_cold 1         1.682 0.015 0.891 -3.77  0.918 -0.060 0.513 1.89           17.31                17.42
tt_hot  0.7       0.272 0.015 0.954 0.48   0.488 0.028  0.955 0.46           7.86                 7.88
tt_hot  0.8       0.521 0.012 0.921 0.03   0.668 -0.005 0.868 0.64           8.91                 8.93
tt_hot  0.9       1.007 0.013 0.870 -1.36  0.847 -0.039 0.692 1.05           11.89                11.94
tt_hot  1         1.724 0.016 0.837 -3.33  0.932 -0.062 0.481 1.81           17.71                17.80
ss_cold 0.7       0.136 0.002 0.988 0.42   0.305 0.016  0.986 0.61           7.72                 7.74
ss_cold 0.8       0.338 0.003 0.977 0.22   0.492 -0.003 0.937 0.55           8.33                 8.35
ss_cold 0.9       0.888 0.007 0.936 -1.27  0.783 -0.040 0.738 1.05           11.23                11.28
ss_cold 1         1.651 0.012 0.913 -3.09  0.912 -0.063 0.518 1.83           17.13                17.23
ss_hot  0.7       0.222 0.012 0.959 0.68   0.418 0.028  0.968 0.46           7.74                 7.76
ss_hot  0.8       0.474 0.010 0.934 0.19   0.619 -0.005 0.885 0.61           8.72                 8.74
ss_hot  0.9       0.835 0.011 0.898 -0.82  0.788 -0.032 0.744 0.97           10.75                10.80
ss_hot  1         1.509 0.012 0.885 -3.22  0.907 -0.059 0.526 1.60           16.05                16.13
ff_cold 0.7       0.234 0.006 0.980 -0.01  0.444 0.010  0.969 0.47           7.97                 7.98
ff_cold 0.8       0.474 0.005 0.960 -0.04  0.623 -0.016 0.897 0.64           8.91                 8.94
ff_cold 0.9       1.128 0.007 0.899 -2.08  0.857 -0.053 0.684 1.22           12.78                12.84
ff_cold 1         1.757 0.008 0.880 -3.95  0.927 -0.069 0.512 1.87           17.88                17.98
ff_hot  0.7       0.348 0.021 0.946 0.24   0.579 0.030  0.933 0.53           8.13                 8.14
ff_hot  0.8       0.624 0.020 0.906 -0.01  0.739 -0.002 0.836 0.72           9.45                 9.48
ff_hot  0.9       1.055 0.023 0.841 -1.14  0.869 -0.027 0.686 1.07           12.12                12.17
ff_hot  1         1.781 0.031 0.811 -3.43  0.940 -0.049 0.480 1.72           18.08                18.16
======= ========= ===== ===== ===== ====== ===== ====== ===== ============== ==================== ====================

The sigma predicted is the sigma of the model's predictions on the samples it was fitted to. The rms error is that of the offset against the model.

The share of a term in the model's variance is its coefficient squared times the variance of its threshold difference in the samples, over the sum of those of all the terms.

======= ========= ========= ======== ========= =======
Corner  Vpc (VDD) latch (a) load (b) input (d) Largest
======= ========= ========= ======== ========= =======
tt      0.7       6.1 %     0.027 %  93.9 %    input
tt      0.8       24.9 %    0.017 %  75.1 %    input
tt      0.9       61.0 %    0.01 %   39.0 %    latch
tt      1         84.2 %    0.01 %   15.8 %    latch
tt_cold 0.7       3.9 %     0.016 %  96.1 %    input
tt_cold 0.8       21.8 %    0.024 %  78.2 %    input
tt_cold 0.9       47.5 %    0.025 %  52.5 %    input
tt_cold 1         83.4 %    0.027 %  16.6 %    latch
tt_hot  0.7       10.1 %    0.1 %    89.8 %    input
tt_hot  0.8       30.8 %    0.071 %  69.1 %    input
tt_hot  0.9       65.3 %    0.044 %  34.7 %    latch
tt_hot  1         86.3 %    0.026 %  13.7 %    latch
ss_cold 0.7       2.4 %     0.0017 % 97.6 %    input
ss_cold 0.8       13.5 %    0.0057 % 86.5 %    input
ss_cold 0.9       54.3 %    0.015 %  45.7 %    latch
ss_cold 1         82.2 %    0.016 %  17.8 %    latch
ss_hot  0.7       6.8 %     0.082 %  93.2 %    input
ss_hot  0.8       26.0 %    0.047 %  74.0 %    input
ss_hot  0.9       54.3 %    0.036 %  45.7 %    latch
ss_hot  1         81.0 %    0.02 %   18.9 %    latch
ff_cold 0.7       6.8 %     0.019 %  93.2 %    input
ff_cold 0.8       23.9 %    0.011 %  76.1 %    input
ff_cold 0.9       67.2 %    0.01 %   32.8 %    latch
ff_cold 1         84.9 %    0.0076 % 15.1 %    latch
ff_hot  0.7       16.1 %    0.3 %    83.6 %    input
ff_hot  0.8       40.2 %    0.2 %    59.6 %    input
ff_hot  0.9       69.1 %    0.1 %    30.8 %    latch
ff_hot  1         87.7 %    0.099 %  12.2 %    latch
======= ========= ========= ======== ========= =======

At tt the largest share is the input pair's at 0.7 and 0.8 VDD, and the latch pair's at 0.9 and 1 VDD. At tt_cold the largest share is the input pair's at 0.7, 0.8 and 0.9 VDD, and the latch pair's at 1 VDD. At tt_hot the largest share is the input pair's at 0.7 and 0.8 VDD, and the latch pair's at 0.9 and 1 VDD. At ss_cold the largest share is the input pair's at 0.7 and 0.8 VDD, and the latch pair's at 0.9 and 1 VDD. At ss_hot the largest share is the input pair's at 0.7 and 0.8 VDD, and the latch pair's at 0.9 and 1 VDD. At ff_cold the largest share is the input pair's at 0.7 and 0.8 VDD, and the latch pair's at 0.9 and 1 VDD. At ff_hot the largest share is the input pair's at 0.7 and 0.8 VDD, and the latch pair's at 0.9 and 1 VDD.

As Vpc falls, the share of the latch pair (a, N1/N2) falls at every step at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot.
As Vpc falls, the share of the load pair (b, P2/P1) rises at every step at tt_hot, ss_hot, ff_cold, ff_hot and falls at every step at tt_cold, ss_cold. It moves both ways elsewhere: at tt it falls from 1 to 0.9 VDD (0.01 % then 0.01 %), rises from 0.9 to 0.8 VDD (0.01 % then 0.017 %), rises from 0.8 to 0.7 VDD (0.017 % then 0.027 %). The share stays below 1 % at every corner and level, 0.25 % at most, so this trend carries no weight in the offset.
As Vpc falls, the share of the input pair (d, N3/N4) rises at every step at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot.

Offset row
----------

The offset row judges \|mean\| + 3 sigma of 30 samples against 30 mV. Taking the mean and sigma of the wide Monte Carlo at Vpc = VDD as true, 100,000 draws of 30 normal samples, seed 1, give the probability that such a figure exceeds 30 mV.

======= ========= ========== =================================
Corner  Mean (mV) Sigma (mV) Probability of failing row offset
======= ========= ========== =================================
tt      -2.93     17.43      0.9999
tt_cold -2.86     17.42      0.9999
tt_hot  -2.33     17.80      0.9999
ss_cold -2.22     17.23      0.9999
ss_hot  -2.44     16.13      0.9997
ff_cold -2.97     17.98      0.9999
ff_hot  -2.39     18.16      0.9999
======= ========= ========== =================================

Plots
-----

.. figure:: fit_clsa/scatter_tt.png

   Offset against Diff(Vtn), Diff(Vtp) and Diff(Vti) at tt, made by citsam fit --cell clsa --corners all --samples 200 --checks --report doc/fit_clsa.rst at commit 6386331.

.. figure:: fit_clsa/correlation.png

   Correlation of the offset with each term against Vpc, made by citsam fit --cell clsa --corners all --samples 200 --checks --report doc/fit_clsa.rst at commit 6386331.

Second simulations
------------------

These ran in the same command at tt. For the finite differences, one deck held 6 copies of the circuit without mismatch. For each pair, the delvto of every finger of its first device was raised by 5 mV in one copy and lowered by 5 mV in the next with ``alter`` (copies 1 and 2 N1, copies 3 and 4 P2, copies 5 and 6 N3). The offset was found by 16 bisection steps. A step on one device also moves the thresholds that the operating point reports for the other pairs, because it moves the bias of the sampling state, so the coefficients by difference solve the changes of offset against the changes of Diff(Vtn), Diff(Vtp) and Diff(Vti) in all the steps together. A PMOS threshold as ngspice reports it falls when delvto rises, so raising the delvto of P2 lowers Diff(Vtp).

========= ======== =============== ======== =============== ======== ===============
Vpc (VDD) a fitted a by difference b fitted b by difference d fitted d by difference
========= ======== =============== ======== =============== ======== ===============
0.7       0.214    0.218           0.007    0.007           0.976    0.976
0.8       0.470    0.481           0.006    0.005           0.950    0.959
0.9       0.979    0.993           0.006    0.006           0.914    0.912
1         1.671    1.748           0.010    0.007           0.873    0.898
========= ======== =============== ======== =============== ======== ===============

Where the fitted a is 0.05 or more (0.7, 0.8, 0.9, 1 VDD), a and the difference agree within 4.6 % with the same sign. The fitted b is below 0.05 at every level, too small for a relative comparison. Where the fitted d is 0.05 or more (0.7, 0.8, 0.9, 1 VDD), d and the difference agree within 2.9 % with the same sign.

signoff gives the samples of a row the seeds 1, 2 and on, and the offset row draws 30. citsam's single-copy decks with those 30 seeds at Vpc = 1 VDD gave a sigma of 16.93 mV and a mean of -9.74 mV. The wide Monte Carlo above gave 17.43 mV and -2.93 mV, so the two sigmas differ by 3 %. The offset row of ``signoff run``, read from ``build/signoff/clsa/spec/offset``, gave 16.93 mV and -9.74 mV on its 30 samples, and its 30 samples of the same seeds differ from citsam's by 3.8e-09 mV at most.

For the speed figure, one wide deck at Vpc = 1 VDD was set against 2 samples whose 15 steps (the operating point, both ends of the bracket and every bisection step) each ran in an ngspice process of its own, on the same netlist and one after the other. Core-seconds are the processor time of the ngspice processes.

========= ====== ========================== =============================== =====
Netlist   Copies Wide deck (samples/core-s) One run a step (samples/core-s) Ratio
========= ====== ========================== =============================== =====
schematic 50     11.464                     0.353                           32.5
extracted 25     0.811                      0.225                           3.6
========= ====== ========================== =============================== =====

The wide deck's first copy and the first sample run a step at a time share a seed, and gave offsets of schematic -5.530 mV against -5.530 mV, and extracted +26.331 mV against +26.331 mV.

Run time
--------

The fit took 2036 s of wall time and 9121 core-seconds of ngspice with 8 workers, or 0.15 samples per core-second, counting each sample once for all its levels.
