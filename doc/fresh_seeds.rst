Fit on fresh seeds
==================

This report was written by ``citsam reseed --report doc/fresh_seeds.rst`` at commit 3e6a59f. Do not edit it. Run the command again.

The wide Monte Carlo of ``citsam fit`` ran 800 samples at each precharge level at tt_cold, ss_cold and ff_cold, and 200 at tt, tt_hot, ss_hot and ff_hot, twice on the same extracted block, in decks seeded from 1000 and from 11000. The first set repeats the seeds of ``doc/fit.rst``, and the fits of its first 200 samples at each corner agree with that report's a, b and c within its rounding. The decks take consecutive seeds, so those are the report's copies. No committed report used the decks seeded from 11000. The fit reports used seeds from 1000, the confirming run seeds from 7000, the fit bench of row 6 seeds from 1000, 1500, 2000 and 2500, the speed check of the fit report seeds from 9000, and the offset rows seeds 1 to 30.

Each coefficient is given with its 95% percentile bootstrap interval from 2000 resamples of all the samples of its set, drawn with the fixed seed 1.

======= ========= ====================== ========================= ====================== ====================== ========================= ======================
Corner  Vpc (VDD) a, seed 1              b, seed 1                 c (mV), seed 1         a, seed 11             b, seed 11                c (mV), seed 11
======= ========= ====================== ========================= ====================== ====================== ========================= ======================
tt      0.7       0.659 (0.642 to 0.675) 0.427 (0.416 to 0.438)    -0.05 (-0.18 to 0.08)  0.670 (0.652 to 0.688) 0.433 (0.422 to 0.444)    -0.08 (-0.22 to 0.04)
tt      0.8       0.919 (0.907 to 0.932) 0.090 (0.083 to 0.098)    0.02 (-0.07 to 0.12)   0.908 (0.898 to 0.918) 0.092 (0.084 to 0.098)    0.07 (-0.02 to 0.16)
tt      0.9       0.992 (0.977 to 1.006) 0.003 (-0.005 to 0.012)   0.08 (-0.04 to 0.18)   0.980 (0.968 to 0.992) 0.004 (-0.005 to 0.012)   0.14 (0.03 to 0.25)
tt      1         0.988 (0.974 to 1.002) -0.001 (-0.009 to 0.007)  0.13 (0.02 to 0.23)    0.976 (0.964 to 0.988) -0.001 (-0.009 to 0.007)  0.20 (0.10 to 0.30)
tt_cold 0.7       0.871 (0.865 to 0.878) 0.155 (0.151 to 0.159)    -0.21 (-0.26 to -0.16) 0.873 (0.867 to 0.880) 0.159 (0.155 to 0.163)    -0.20 (-0.25 to -0.15)
tt_cold 0.8       0.981 (0.972 to 0.989) 0.015 (0.010 to 0.020)    -0.17 (-0.23 to -0.10) 0.982 (0.974 to 0.991) 0.019 (0.015 to 0.024)    -0.13 (-0.20 to -0.08)
tt_cold 0.9       0.992 (0.984 to 1.000) 0.004 (-0.001 to 0.008)   -0.12 (-0.18 to -0.05) 0.993 (0.985 to 1.001) 0.007 (0.002 to 0.011)    -0.09 (-0.15 to -0.03)
tt_cold 1         0.993 (0.985 to 1.000) 0.003 (-0.001 to 0.008)   -0.08 (-0.14 to -0.02) 0.992 (0.985 to 1.001) 0.006 (0.002 to 0.011)    -0.05 (-0.11 to 0.00)
tt_hot  0.7       0.500 (0.471 to 0.527) 0.683 (0.663 to 0.701)    -0.09 (-0.32 to 0.15)  0.527 (0.496 to 0.555) 0.689 (0.669 to 0.709)    -0.20 (-0.44 to 0.01)
tt_hot  0.8       0.737 (0.730 to 0.743) 0.342 (0.338 to 0.346)    -0.03 (-0.08 to 0.02)  0.738 (0.732 to 0.744) 0.345 (0.341 to 0.349)    -0.04 (-0.08 to 0.01)
tt_hot  0.9       0.925 (0.914 to 0.936) 0.092 (0.085 to 0.098)    -0.04 (-0.12 to 0.05)  0.914 (0.905 to 0.923) 0.094 (0.087 to 0.100)    0.01 (-0.07 to 0.09)
tt_hot  1         0.940 (0.928 to 0.952) -0.004 (-0.011 to 0.002)  0.01 (-0.09 to 0.09)   0.930 (0.920 to 0.940) -0.004 (-0.011 to 0.003)  0.06 (-0.02 to 0.15)
ss_cold 0.7       0.921 (0.913 to 0.931) 0.053 (0.047 to 0.058)    -0.29 (-0.36 to -0.22) 0.927 (0.919 to 0.935) 0.059 (0.053 to 0.063)    -0.26 (-0.33 to -0.19)
ss_cold 0.8       0.972 (0.963 to 0.981) 0.007 (0.002 to 0.013)    -0.22 (-0.28 to -0.15) 0.975 (0.967 to 0.984) 0.012 (0.007 to 0.016)    -0.17 (-0.24 to -0.11)
ss_cold 0.9       0.980 (0.972 to 0.988) 0.004 (-0.001 to 0.009)   -0.13 (-0.19 to -0.07) 0.982 (0.974 to 0.991) 0.008 (0.003 to 0.012)    -0.10 (-0.16 to -0.04)
ss_cold 1         0.984 (0.976 to 0.991) 0.004 (-0.000 to 0.009)   -0.08 (-0.14 to -0.02) 0.984 (0.977 to 0.992) 0.007 (0.003 to 0.011)    -0.05 (-0.11 to 0.00)
ss_hot  0.7       0.522 (0.494 to 0.546) 0.592 (0.574 to 0.610)    -0.05 (-0.27 to 0.17)  0.545 (0.515 to 0.573) 0.599 (0.581 to 0.618)    -0.15 (-0.38 to 0.06)
ss_hot  0.8       0.803 (0.795 to 0.812) 0.210 (0.205 to 0.216)    0.04 (-0.02 to 0.10)   0.798 (0.791 to 0.804) 0.214 (0.210 to 0.219)    0.06 (0.01 to 0.12)
ss_hot  0.9       0.948 (0.935 to 0.961) 0.032 (0.025 to 0.040)    0.08 (-0.02 to 0.18)   0.936 (0.925 to 0.947) 0.033 (0.025 to 0.040)    0.14 (0.05 to 0.24)
ss_hot  1         0.941 (0.928 to 0.954) -0.001 (-0.009 to 0.006)  0.15 (0.04 to 0.24)    0.931 (0.920 to 0.942) -0.002 (-0.009 to 0.006)  0.21 (0.12 to 0.31)
ff_cold 0.7       0.742 (0.736 to 0.749) 0.362 (0.358 to 0.367)    -0.16 (-0.21 to -0.11) 0.743 (0.736 to 0.749) 0.364 (0.360 to 0.368)    -0.20 (-0.26 to -0.15)
ff_cold 0.8       0.981 (0.974 to 0.989) 0.043 (0.039 to 0.047)    -0.22 (-0.27 to -0.16) 0.981 (0.974 to 0.989) 0.047 (0.043 to 0.051)    -0.19 (-0.25 to -0.14)
ff_cold 0.9       1.023 (1.015 to 1.031) -0.008 (-0.013 to -0.003) -0.17 (-0.23 to -0.11) 1.023 (1.016 to 1.032) -0.005 (-0.009 to -0.001) -0.14 (-0.20 to -0.09)
ff_cold 1         1.019 (1.011 to 1.027) -0.007 (-0.011 to -0.002) -0.12 (-0.18 to -0.05) 1.019 (1.011 to 1.027) -0.004 (-0.008 to 0.000)  -0.09 (-0.15 to -0.03)
ff_hot  0.7       0.637 (0.611 to 0.662) 0.668 (0.652 to 0.684)    -0.15 (-0.36 to 0.06)  0.662 (0.636 to 0.688) 0.672 (0.656 to 0.690)    -0.26 (-0.47 to -0.06)
ff_hot  0.8       0.800 (0.793 to 0.807) 0.401 (0.397 to 0.405)    -0.15 (-0.21 to -0.10) 0.804 (0.798 to 0.809) 0.403 (0.400 to 0.407)    -0.17 (-0.21 to -0.12)
ff_hot  0.9       0.955 (0.946 to 0.964) 0.162 (0.157 to 0.167)    -0.21 (-0.29 to -0.14) 0.947 (0.940 to 0.955) 0.164 (0.159 to 0.169)    -0.18 (-0.24 to -0.11)
ff_hot  1         0.979 (0.968 to 0.990) 0.003 (-0.003 to 0.009)   -0.19 (-0.28 to -0.11) 0.969 (0.960 to 0.978) 0.004 (-0.003 to 0.010)   -0.14 (-0.22 to -0.06)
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
b(0.7 VDD) − b(0.8 VDD) 0.3371 (0.3220 to 0.3516) 1.000 0.3414 (0.3265 to 0.3570) 1.000
b(0.8 VDD) − b(0.9 VDD) 0.0867 (0.0839 to 0.0896) 1.000 0.0878 (0.0850 to 0.0906) 1.000
b(0.9 VDD) − b(1 VDD)   0.0044 (0.0034 to 0.0055) 1.000 0.0046 (0.0036 to 0.0054) 1.000
Verdict                 holds                           holds
======================= ========================= ===== ========================= =====

======================= ========================== ===== ========================= =====
Pair at tt_cold         seed 1                     Power seed 11                   Power
======================= ========================== ===== ========================= =====
b(0.7 VDD) − b(0.8 VDD) 0.1396 (0.1365 to 0.1429)  1.000 0.1401 (0.1368 to 0.1434) 1.000
b(0.8 VDD) − b(0.9 VDD) 0.0116 (0.0107 to 0.0125)  1.000 0.0123 (0.0115 to 0.0131) 1.000
b(0.9 VDD) − b(1 VDD)   0.0002 (-0.0002 to 0.0006) 0.149 0.0006 (0.0002 to 0.0010) 0.783
Verdict                 holds                            holds
======================= ========================== ===== ========================= =====

======================= ========================= ===== ========================= =====
Pair at tt_hot          seed 1                    Power seed 11                   Power
======================= ========================= ===== ========================= =====
b(0.7 VDD) − b(0.8 VDD) 0.3402 (0.3227 to 0.3569) 1.000 0.3432 (0.3257 to 0.3615) 1.000
b(0.8 VDD) − b(0.9 VDD) 0.2504 (0.2432 to 0.2573) 1.000 0.2517 (0.2447 to 0.2590) 1.000
b(0.9 VDD) − b(1 VDD)   0.0962 (0.0946 to 0.0979) 1.000 0.0977 (0.0960 to 0.0994) 1.000
Verdict                 holds                           holds
======================= ========================= ===== ========================= =====

======================= =========================== ===== ========================== =====
Pair at ss_cold         seed 1                      Power seed 11                    Power
======================= =========================== ===== ========================== =====
b(0.7 VDD) − b(0.8 VDD) 0.0455 (0.0432 to 0.0477)   1.000 0.0469 (0.0446 to 0.0493)  1.000
b(0.8 VDD) − b(0.9 VDD) 0.0033 (0.0023 to 0.0043)   1.000 0.0039 (0.0030 to 0.0048)  1.000
b(0.9 VDD) − b(1 VDD)   -0.0001 (-0.0008 to 0.0005) 0.008 0.0004 (-0.0002 to 0.0010) 0.300
Verdict                 holds                             holds
======================= =========================== ===== ========================== =====

======================= ========================= ===== ========================= =====
Pair at ss_hot          seed 1                    Power seed 11                   Power
======================= ========================= ===== ========================= =====
b(0.7 VDD) − b(0.8 VDD) 0.3814 (0.3614 to 0.4004) 1.000 0.3851 (0.3656 to 0.4049) 1.000
b(0.8 VDD) − b(0.9 VDD) 0.1782 (0.1730 to 0.1835) 1.000 0.1811 (0.1756 to 0.1868) 1.000
b(0.9 VDD) − b(1 VDD)   0.0336 (0.0325 to 0.0346) 1.000 0.0346 (0.0335 to 0.0357) 1.000
Verdict                 holds                           holds
======================= ========================= ===== ========================= =====

======================= ============================ ===== ============================ =====
Pair at ff_cold         seed 1                       Power seed 11                      Power
======================= ============================ ===== ============================ =====
b(0.7 VDD) − b(0.8 VDD) 0.3194 (0.3134 to 0.3255)    1.000 0.3172 (0.3115 to 0.3232)    1.000
b(0.8 VDD) − b(0.9 VDD) 0.0512 (0.0502 to 0.0522)    1.000 0.0518 (0.0507 to 0.0529)    1.000
b(0.9 VDD) − b(1 VDD)   -0.0013 (-0.0017 to -0.0009) 0.000 -0.0010 (-0.0014 to -0.0006) 0.000
Verdict                 fails                              fails
======================= ============================ ===== ============================ =====

======================= ========================= ===== ========================= =====
Pair at ff_hot          seed 1                    Power seed 11                   Power
======================= ========================= ===== ========================= =====
b(0.7 VDD) − b(0.8 VDD) 0.2672 (0.2535 to 0.2807) 1.000 0.2692 (0.2551 to 0.2838) 1.000
b(0.8 VDD) − b(0.9 VDD) 0.2390 (0.2319 to 0.2457) 1.000 0.2389 (0.2321 to 0.2460) 1.000
b(0.9 VDD) − b(1 VDD)   0.1587 (0.1570 to 0.1605) 1.000 0.1605 (0.1585 to 0.1624) 1.000
Verdict                 holds                           holds
======================= ========================= ===== ========================= =====

These corners fail on the fresh seeds, and each is listed in ``signoff/pending`` under ``citsam:fresh_seeds:CORNER``.

- ff_cold. b(0.9 VDD) − b(1 VDD) is -0.0010 (-0.0014 to -0.0006), which does not reach above zero.

Bootstrap and normal theory
---------------------------

At tt and 0.7 VDD on the fresh seeds, the t interval of ordinary least squares and the bootstrap interval are these.

=========== ====================== ======================
Coefficient Normal theory          Bootstrap
=========== ====================== ======================
a           0.670 (0.654 to 0.687) 0.670 (0.652 to 0.688)
b           0.433 (0.423 to 0.443) 0.433 (0.422 to 0.444)
c (mV)      -0.08 (-0.22 to 0.05)  -0.08 (-0.22 to 0.04)
=========== ====================== ======================

Cost
----

The two sets took 8375 s of wall time and 589.5 core-minutes of ngspice.
