Fit on fresh seeds
==================

This report was written by ``citsam reseed --report doc/fresh_seeds.rst`` at commit 3648330. Do not edit it. Run the command again.

The wide Monte Carlo of ``citsam fit`` ran 800 samples at each precharge level at tt_cold, ss_cold and ff_cold, and 200 at tt, tt_hot, ss_hot and ff_hot, twice on the same extracted block, in decks seeded from 1000 and from 11000. The first set repeats the seeds of ``doc/fit.rst``, and the fits of its first 200 samples at each corner agree with that report's a, b and c within its rounding. The decks take consecutive seeds, so those are the report's copies. No committed report used the decks seeded from 11000. The fit reports used seeds from 1000, the confirming run seeds from 7000, the fit bench of row 6 seeds from 1000, 1500, 2000 and 2500, the speed check of the fit report seeds from 9000, and the offset rows seeds 1 to 30.

Each coefficient is given with its 95% percentile bootstrap interval from 2000 resamples of all the samples of its set, drawn with the fixed seed 1.

======= ========= ====================== ========================= ====================== ====================== ========================= ======================
Corner  Vpc (VDD) a, seed 1              b, seed 1                 c (mV), seed 1         a, seed 11             b, seed 11                c (mV), seed 11
======= ========= ====================== ========================= ====================== ====================== ========================= ======================
tt      0.7       0.677 (0.658 to 0.697) 0.439 (0.427 to 0.451)    -0.16 (-0.31 to -0.01) 0.654 (0.638 to 0.671) 0.448 (0.435 to 0.460)    0.04 (-0.11 to 0.18)
tt      0.8       0.911 (0.897 to 0.925) 0.086 (0.079 to 0.093)    0.05 (-0.06 to 0.15)   0.917 (0.905 to 0.930) 0.095 (0.088 to 0.102)    0.01 (-0.09 to 0.10)
tt      0.9       0.982 (0.965 to 1.000) -0.004 (-0.013 to 0.005)  0.06 (-0.06 to 0.19)   0.992 (0.978 to 1.007) 0.003 (-0.005 to 0.012)   -0.03 (-0.15 to 0.08)
tt      1         0.978 (0.962 to 0.995) -0.008 (-0.016 to 0.001)  0.03 (-0.09 to 0.15)   0.989 (0.975 to 1.002) -0.002 (-0.010 to 0.006)  -0.08 (-0.20 to 0.03)
tt_cold 0.7       0.874 (0.867 to 0.880) 0.156 (0.151 to 0.160)    -0.13 (-0.18 to -0.07) 0.875 (0.868 to 0.882) 0.162 (0.158 to 0.166)    -0.13 (-0.19 to -0.07)
tt_cold 0.8       0.978 (0.970 to 0.986) 0.014 (0.009 to 0.019)    -0.16 (-0.23 to -0.10) 0.987 (0.979 to 0.995) 0.018 (0.014 to 0.023)    -0.16 (-0.23 to -0.10)
tt_cold 0.9       0.990 (0.982 to 0.998) 0.002 (-0.003 to 0.007)   -0.22 (-0.28 to -0.15) 0.998 (0.990 to 1.006) 0.005 (0.001 to 0.010)    -0.22 (-0.28 to -0.15)
tt_cold 1         0.990 (0.983 to 0.998) 0.002 (-0.003 to 0.007)   -0.29 (-0.35 to -0.23) 0.997 (0.990 to 1.005) 0.004 (-0.000 to 0.008)   -0.29 (-0.36 to -0.23)
tt_hot  0.7       0.533 (0.498 to 0.568) 0.703 (0.683 to 0.723)    -0.28 (-0.56 to -0.01) 0.496 (0.468 to 0.526) 0.706 (0.685 to 0.726)    0.02 (-0.23 to 0.27)
tt_hot  0.8       0.742 (0.734 to 0.749) 0.347 (0.342 to 0.352)    -0.10 (-0.15 to -0.04) 0.734 (0.726 to 0.741) 0.354 (0.349 to 0.358)    -0.04 (-0.10 to 0.01)
tt_hot  0.9       0.918 (0.905 to 0.930) 0.089 (0.082 to 0.096)    -0.07 (-0.16 to 0.02)  0.924 (0.913 to 0.935) 0.095 (0.089 to 0.102)    -0.13 (-0.22 to -0.05)
tt_hot  1         0.932 (0.917 to 0.947) -0.009 (-0.017 to -0.002) -0.08 (-0.19 to 0.02)  0.942 (0.930 to 0.953) -0.005 (-0.012 to 0.002)  -0.18 (-0.28 to -0.09)
ss_cold 0.7       0.923 (0.915 to 0.932) 0.052 (0.047 to 0.058)    -0.16 (-0.23 to -0.09) 0.930 (0.921 to 0.939) 0.060 (0.055 to 0.065)    -0.15 (-0.22 to -0.07)
ss_cold 0.8       0.971 (0.963 to 0.980) 0.006 (0.001 to 0.011)    -0.12 (-0.19 to -0.05) 0.980 (0.972 to 0.989) 0.010 (0.006 to 0.015)    -0.12 (-0.19 to -0.05)
ss_cold 0.9       0.979 (0.971 to 0.987) 0.003 (-0.002 to 0.008)   -0.14 (-0.21 to -0.07) 0.987 (0.979 to 0.995) 0.006 (0.002 to 0.011)    -0.14 (-0.20 to -0.07)
ss_cold 1         0.982 (0.974 to 0.989) 0.003 (-0.002 to 0.008)   -0.19 (-0.26 to -0.13) 0.989 (0.981 to 0.996) 0.005 (0.001 to 0.010)    -0.19 (-0.25 to -0.12)
ss_hot  0.7       0.551 (0.519 to 0.583) 0.613 (0.594 to 0.632)    -0.24 (-0.50 to 0.02)  0.515 (0.490 to 0.543) 0.618 (0.597 to 0.638)    0.06 (-0.18 to 0.30)
ss_hot  0.8       0.801 (0.793 to 0.810) 0.212 (0.207 to 0.217)    0.05 (-0.02 to 0.11)   0.801 (0.792 to 0.809) 0.220 (0.215 to 0.224)    0.06 (-0.00 to 0.12)
ss_hot  0.9       0.938 (0.923 to 0.954) 0.026 (0.018 to 0.034)    0.13 (0.02 to 0.24)    0.948 (0.935 to 0.961) 0.033 (0.025 to 0.040)    0.05 (-0.05 to 0.16)
ss_hot  1         0.934 (0.919 to 0.950) -0.008 (-0.016 to -0.000) 0.15 (0.04 to 0.26)    0.945 (0.932 to 0.957) -0.003 (-0.011 to 0.005)  0.05 (-0.05 to 0.15)
ff_cold 0.7       0.750 (0.743 to 0.756) 0.363 (0.358 to 0.368)    -0.16 (-0.21 to -0.10) 0.739 (0.732 to 0.746) 0.370 (0.366 to 0.375)    -0.16 (-0.21 to -0.11)
ff_cold 0.8       0.977 (0.970 to 0.985) 0.044 (0.039 to 0.049)    -0.32 (-0.38 to -0.26) 0.983 (0.976 to 0.990) 0.047 (0.043 to 0.052)    -0.33 (-0.39 to -0.27)
ff_cold 0.9       1.019 (1.011 to 1.027) -0.008 (-0.013 to -0.003) -0.44 (-0.51 to -0.38) 1.026 (1.018 to 1.034) -0.006 (-0.010 to -0.001) -0.47 (-0.53 to -0.40)
ff_cold 1         1.016 (1.008 to 1.024) -0.007 (-0.012 to -0.002) -0.57 (-0.63 to -0.50) 1.022 (1.015 to 1.030) -0.005 (-0.010 to -0.001) -0.59 (-0.65 to -0.52)
ff_hot  0.7       0.669 (0.637 to 0.700) 0.684 (0.667 to 0.701)    -0.36 (-0.60 to -0.11) 0.636 (0.611 to 0.663) 0.686 (0.669 to 0.704)    -0.09 (-0.31 to 0.15)
ff_hot  0.8       0.809 (0.801 to 0.817) 0.405 (0.400 to 0.409)    -0.28 (-0.34 to -0.23) 0.799 (0.792 to 0.807) 0.410 (0.406 to 0.414)    -0.22 (-0.28 to -0.17)
ff_hot  0.9       0.952 (0.942 to 0.962) 0.160 (0.154 to 0.166)    -0.36 (-0.44 to -0.29) 0.955 (0.945 to 0.965) 0.166 (0.160 to 0.171)    -0.42 (-0.49 to -0.34)
ff_hot  1         0.976 (0.963 to 0.990) -0.002 (-0.009 to 0.005)  -0.41 (-0.51 to -0.32) 0.984 (0.973 to 0.995) 0.003 (-0.004 to 0.009)   -0.51 (-0.61 to -0.42)
======= ========= ====================== ========================= ====================== ====================== ========================= ======================

.. image:: fresh_seeds.png
   :alt: b against Vpc at each corner for both seed sets

b grows as Vpc falls
--------------------

Each copy of the wide deck keeps its mismatch at every precharge level, so the fits at two levels share their samples and their errors, and the intervals of b above cannot be set against each other. The check is made on the difference of b between adjacent levels instead, with a paired bootstrap. Each of 2000 resamples, drawn with the fixed seed 1, takes the same copies at every level, and b is fitted at each level on those copies. The check holds at a corner when the 95% percentile intervals of b(0.7 VDD) − b(0.8 VDD) and of b(0.8 VDD) − b(0.9 VDD) lie wholly above zero, and when the interval of b(0.9 VDD) − b(1 VDD) reaches above zero. It is judged on the fresh seeds, and shown for both sets.

The power beside each interval is the chance that the interval of that pair would lie wholly above zero if the true difference were the measured one. With d the measured difference, SE the standard deviation of its resampled differences and Φ the standard normal distribution, it is Φ(d/SE − 1.96), the normal approximation of a one-sided test at the lower end of the 95% interval. The check of b(0.9 VDD) − b(1 VDD) asks only that its interval reach above zero, so its power shows how clearly b grows there and not how likely that check is to hold.

======================= ========================= ===== ========================= =====
Pair at tt              seed 1                    Power seed 11                   Power
======================= ========================= ===== ========================= =====
b(0.7 VDD) − b(0.8 VDD) 0.3531 (0.3371 to 0.3694) 1.000 0.3530 (0.3372 to 0.3686) 1.000
b(0.8 VDD) − b(0.9 VDD) 0.0900 (0.0871 to 0.0932) 1.000 0.0917 (0.0882 to 0.0946) 1.000
b(0.9 VDD) − b(1 VDD)   0.0041 (0.0032 to 0.0050) 1.000 0.0054 (0.0043 to 0.0064) 1.000
Verdict                 holds                           holds
======================= ========================= ===== ========================= =====

======================= ========================== ===== ========================= =====
Pair at tt_cold         seed 1                     Power seed 11                   Power
======================= ========================== ===== ========================= =====
b(0.7 VDD) − b(0.8 VDD) 0.1413 (0.1377 to 0.1449)  1.000 0.1437 (0.1402 to 0.1470) 1.000
b(0.8 VDD) − b(0.9 VDD) 0.0120 (0.0111 to 0.0128)  1.000 0.0132 (0.0124 to 0.0141) 1.000
b(0.9 VDD) − b(1 VDD)   0.0002 (-0.0003 to 0.0008) 0.129 0.0010 (0.0004 to 0.0016) 0.916
Verdict                 holds                            holds
======================= ========================== ===== ========================= =====

======================= ========================= ===== ========================= =====
Pair at tt_hot          seed 1                    Power seed 11                   Power
======================= ========================= ===== ========================= =====
b(0.7 VDD) − b(0.8 VDD) 0.3564 (0.3381 to 0.3744) 1.000 0.3520 (0.3338 to 0.3704) 1.000
b(0.8 VDD) − b(0.9 VDD) 0.2579 (0.2503 to 0.2657) 1.000 0.2583 (0.2509 to 0.2656) 1.000
b(0.9 VDD) − b(1 VDD)   0.0985 (0.0967 to 0.1004) 1.000 0.1002 (0.0979 to 0.1023) 1.000
Verdict                 holds                           holds
======================= ========================= ===== ========================= =====

======================= =========================== ===== ========================= =====
Pair at ss_cold         seed 1                      Power seed 11                   Power
======================= =========================== ===== ========================= =====
b(0.7 VDD) − b(0.8 VDD) 0.0465 (0.0440 to 0.0491)   1.000 0.0494 (0.0469 to 0.0518) 1.000
b(0.8 VDD) − b(0.9 VDD) 0.0031 (0.0022 to 0.0040)   1.000 0.0043 (0.0033 to 0.0052) 1.000
b(0.9 VDD) − b(1 VDD)   -0.0000 (-0.0006 to 0.0006) 0.020 0.0007 (0.0001 to 0.0014) 0.647
Verdict                 holds                             holds
======================= =========================== ===== ========================= =====

======================= ========================= ===== ========================= =====
Pair at ss_hot          seed 1                    Power seed 11                   Power
======================= ========================= ===== ========================= =====
b(0.7 VDD) − b(0.8 VDD) 0.4008 (0.3806 to 0.4209) 1.000 0.3982 (0.3772 to 0.4194) 1.000
b(0.8 VDD) − b(0.9 VDD) 0.1858 (0.1800 to 0.1917) 1.000 0.1867 (0.1806 to 0.1923) 1.000
b(0.9 VDD) − b(1 VDD)   0.0342 (0.0332 to 0.0353) 1.000 0.0360 (0.0346 to 0.0372) 1.000
Verdict                 holds                           holds
======================= ========================= ===== ========================= =====

======================= ============================ ===== ============================ =====
Pair at ff_cold         seed 1                       Power seed 11                      Power
======================= ============================ ===== ============================ =====
b(0.7 VDD) − b(0.8 VDD) 0.3192 (0.3126 to 0.3256)    1.000 0.3232 (0.3170 to 0.3294)    1.000
b(0.8 VDD) − b(0.9 VDD) 0.0524 (0.0513 to 0.0536)    1.000 0.0530 (0.0519 to 0.0540)    1.000
b(0.9 VDD) − b(1 VDD)   -0.0012 (-0.0016 to -0.0008) 0.000 -0.0005 (-0.0009 to -0.0001) 0.000
Verdict                 fails                              fails
======================= ============================ ===== ============================ =====

======================= ========================= ===== ========================= =====
Pair at ff_hot          seed 1                    Power seed 11                   Power
======================= ========================= ===== ========================= =====
b(0.7 VDD) − b(0.8 VDD) 0.2796 (0.2648 to 0.2942) 1.000 0.2763 (0.2620 to 0.2910) 1.000
b(0.8 VDD) − b(0.9 VDD) 0.2446 (0.2375 to 0.2520) 1.000 0.2445 (0.2374 to 0.2517) 1.000
b(0.9 VDD) − b(1 VDD)   0.1618 (0.1598 to 0.1641) 1.000 0.1629 (0.1606 to 0.1651) 1.000
Verdict                 holds                           holds
======================= ========================= ===== ========================= =====

These corners fail on the fresh seeds, and each is listed in ``signoff/pending`` under ``citsam:fresh_seeds:CORNER``.

- ff_cold. b(0.9 VDD) − b(1 VDD) is -0.0005 (-0.0009 to -0.0001), which does not reach above zero.

Bootstrap and normal theory
---------------------------

At tt and 0.7 VDD on the fresh seeds, the t interval of ordinary least squares and the bootstrap interval are these.

=========== ====================== ======================
Coefficient Normal theory          Bootstrap
=========== ====================== ======================
a           0.654 (0.635 to 0.672) 0.654 (0.638 to 0.671)
b           0.448 (0.437 to 0.459) 0.448 (0.435 to 0.460)
c (mV)      0.04 (-0.11 to 0.18)   0.04 (-0.11 to 0.18)
=========== ====================== ======================

Cost
----

The two sets took 2565 s of wall time and 229.2 core-minutes of ngspice.
