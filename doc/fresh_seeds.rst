Fit on fresh seeds
==================

This report was written by ``citsam reseed --report doc/fresh_seeds.rst`` at commit 20316d7. Do not edit it. Run the command again.

The wide Monte Carlo of ``citsam fit`` ran 200 samples at each corner and precharge level twice on the same extracted block, in decks seeded from 1000 and from 11000. The first set repeats the seeds of ``doc/fit.rst``, and its a, b and c agree with that report within its rounding. No committed report used the decks seeded from 11000. The fit reports used seeds from 1000, the confirming run seeds from 7000, the fit bench of row 6 seeds from 1000, 1500, 2000 and 2500, the speed check of the fit report seeds from 9000, and the offset rows seeds 1 to 30.

Each coefficient is given with its 95% percentile bootstrap interval from 2000 resamples of the samples, drawn with the fixed seed 1.

======= ========= ====================== ======================== ====================== ====================== ========================= ======================
Corner  Vpc (VDD) a, seed 1              b, seed 1                c (mV), seed 1         a, seed 11             b, seed 11                c (mV), seed 11
======= ========= ====================== ======================== ====================== ====================== ========================= ======================
tt      0.7       0.699 (0.679 to 0.719) 0.431 (0.416 to 0.444)   -0.73 (-0.87 to -0.58) 0.680 (0.660 to 0.700) 0.437 (0.424 to 0.448)    -0.80 (-0.95 to -0.66)
tt      0.8       0.925 (0.912 to 0.938) 0.087 (0.079 to 0.096)   -1.03 (-1.13 to -0.93) 0.913 (0.900 to 0.925) 0.081 (0.073 to 0.088)    -0.96 (-1.06 to -0.86)
tt      0.9       0.989 (0.974 to 1.004) 0.001 (-0.009 to 0.011)  -1.09 (-1.20 to -0.97) 0.982 (0.968 to 0.996) -0.006 (-0.015 to 0.002)  -1.01 (-1.12 to -0.90)
tt      1         0.981 (0.967 to 0.996) -0.001 (-0.011 to 0.009) -1.06 (-1.17 to -0.94) 0.977 (0.964 to 0.990) -0.009 (-0.017 to -0.002) -0.98 (-1.09 to -0.87)
tt_cold 0.7       0.894 (0.879 to 0.908) 0.155 (0.146 to 0.164)   -1.14 (-1.25 to -1.03) 0.870 (0.855 to 0.885) 0.151 (0.141 to 0.160)    -1.10 (-1.21 to -0.98)
tt_cold 0.8       0.986 (0.970 to 1.003) 0.020 (0.009 to 0.031)   -1.24 (-1.37 to -1.11) 0.972 (0.956 to 0.988) 0.011 (0.002 to 0.021)    -1.16 (-1.29 to -1.03)
tt_cold 0.9       0.993 (0.977 to 1.009) 0.009 (-0.001 to 0.019)  -1.22 (-1.34 to -1.10) 0.984 (0.970 to 0.999) 0.000 (-0.008 to 0.009)   -1.14 (-1.26 to -1.02)
tt_cold 1         0.990 (0.976 to 1.005) 0.009 (-0.001 to 0.019)  -1.18 (-1.30 to -1.07) 0.985 (0.971 to 0.999) 0.001 (-0.007 to 0.009)   -1.11 (-1.22 to -0.99)
tt_hot  0.7       0.560 (0.525 to 0.593) 0.684 (0.658 to 0.709)   -0.54 (-0.81 to -0.27) 0.538 (0.504 to 0.570) 0.700 (0.679 to 0.719)    -0.72 (-0.98 to -0.48)
tt_hot  0.8       0.757 (0.750 to 0.764) 0.338 (0.334 to 0.343)   -0.80 (-0.85 to -0.75) 0.748 (0.740 to 0.756) 0.338 (0.333 to 0.343)    -0.80 (-0.86 to -0.75)
tt_hot  0.9       0.928 (0.916 to 0.939) 0.088 (0.080 to 0.096)   -0.99 (-1.08 to -0.90) 0.922 (0.911 to 0.932) 0.082 (0.075 to 0.088)    -0.92 (-1.01 to -0.83)
tt_hot  1         0.936 (0.923 to 0.949) -0.006 (-0.014 to 0.002) -0.97 (-1.06 to -0.87) 0.932 (0.921 to 0.944) -0.013 (-0.020 to -0.006) -0.91 (-1.00 to -0.81)
ss_cold 0.7       0.945 (0.926 to 0.964) 0.057 (0.046 to 0.070)   -1.28 (-1.42 to -1.14) 0.914 (0.895 to 0.932) 0.051 (0.039 to 0.062)    -1.22 (-1.37 to -1.07)
ss_cold 0.8       0.981 (0.963 to 1.000) 0.013 (0.002 to 0.025)   -1.27 (-1.41 to -1.13) 0.963 (0.946 to 0.980) 0.004 (-0.006 to 0.014)   -1.20 (-1.33 to -1.06)
ss_cold 0.9       0.983 (0.967 to 0.999) 0.010 (-0.000 to 0.021)  -1.24 (-1.36 to -1.11) 0.973 (0.958 to 0.987) 0.002 (-0.007 to 0.011)   -1.16 (-1.28 to -1.04)
ss_cold 1         0.982 (0.967 to 0.997) 0.010 (0.001 to 0.021)   -1.20 (-1.32 to -1.09) 0.976 (0.962 to 0.989) 0.002 (-0.006 to 0.010)   -1.12 (-1.24 to -1.01)
ss_hot  0.7       0.573 (0.542 to 0.604) 0.601 (0.577 to 0.624)   -0.57 (-0.81 to -0.32) 0.551 (0.519 to 0.581) 0.617 (0.597 to 0.634)    -0.73 (-0.97 to -0.51)
ss_hot  0.8       0.813 (0.803 to 0.821) 0.211 (0.206 to 0.217)   -0.90 (-0.97 to -0.83) 0.803 (0.794 to 0.812) 0.208 (0.202 to 0.214)    -0.86 (-0.93 to -0.79)
ss_hot  0.9       0.946 (0.933 to 0.961) 0.030 (0.022 to 0.040)   -1.03 (-1.14 to -0.93) 0.939 (0.926 to 0.952) 0.024 (0.016 to 0.031)    -0.96 (-1.07 to -0.86)
ss_hot  1         0.937 (0.923 to 0.951) -0.003 (-0.011 to 0.007) -0.99 (-1.10 to -0.89) 0.932 (0.919 to 0.944) -0.010 (-0.017 to -0.002) -0.93 (-1.03 to -0.83)
ff_cold 0.7       0.776 (0.762 to 0.790) 0.351 (0.342 to 0.361)   -0.87 (-0.98 to -0.77) 0.760 (0.745 to 0.775) 0.352 (0.342 to 0.362)    -0.89 (-1.00 to -0.79)
ff_cold 0.8       0.989 (0.974 to 1.004) 0.043 (0.034 to 0.053)   -1.17 (-1.28 to -1.06) 0.978 (0.965 to 0.992) 0.036 (0.028 to 0.044)    -1.10 (-1.21 to -0.98)
ff_cold 0.9       1.021 (1.006 to 1.036) -0.003 (-0.013 to 0.007) -1.20 (-1.31 to -1.08) 1.016 (1.002 to 1.029) -0.011 (-0.020 to -0.003) -1.12 (-1.23 to -1.00)
ff_cold 1         1.012 (0.997 to 1.027) -0.000 (-0.010 to 0.010) -1.16 (-1.27 to -1.05) 1.010 (0.997 to 1.023) -0.008 (-0.016 to -0.000) -1.08 (-1.19 to -0.97)
ff_hot  0.7       0.695 (0.663 to 0.726) 0.662 (0.638 to 0.684)   -0.69 (-0.93 to -0.45) 0.675 (0.645 to 0.705) 0.675 (0.657 to 0.692)    -0.85 (-1.08 to -0.63)
ff_hot  0.8       0.825 (0.817 to 0.832) 0.390 (0.385 to 0.396)   -0.86 (-0.91 to -0.80) 0.816 (0.807 to 0.824) 0.391 (0.386 to 0.396)    -0.87 (-0.93 to -0.82)
ff_hot  0.9       0.961 (0.952 to 0.970) 0.153 (0.147 to 0.159)   -1.00 (-1.07 to -0.93) 0.957 (0.949 to 0.965) 0.148 (0.143 to 0.153)    -0.95 (-1.01 to -0.88)
ff_hot  1         0.972 (0.961 to 0.984) -0.001 (-0.008 to 0.008) -0.98 (-1.06 to -0.89) 0.969 (0.958 to 0.979) -0.007 (-0.012 to -0.001) -0.92 (-1.00 to -0.83)
======= ========= ====================== ======================== ====================== ====================== ========================= ======================

.. image:: fresh_seeds.png
   :alt: b against Vpc at each corner for both seed sets

b grows as Vpc falls
--------------------

The check holds at a corner when b at 0.7 VDD lies wholly above b at 0.8 VDD and b at 0.8 VDD wholly above b at 0.9 VDD, interval against interval, and when b at 0.9 and 1.0 VDD overlap or b at 0.9 VDD lies wholly above. It is judged on the fresh seeds, and shown for both sets.

======= ====== =======
Corner  seed 1 seed 11
======= ====== =======
tt      holds  holds
tt_cold fails  fails
tt_hot  holds  holds
ss_cold fails  fails
ss_hot  holds  holds
ff_cold holds  holds
ff_hot  holds  holds
======= ====== =======

These corners fail on the fresh seeds, and each is listed in ``signoff/pending`` under ``citsam:fresh_seeds:CORNER``.

- tt_cold: b at 0.8 VDD (0.002 to 0.021) is not wholly above b at 0.9 VDD (-0.008 to 0.009).
- ss_cold: b at 0.8 VDD (-0.006 to 0.014) is not wholly above b at 0.9 VDD (-0.007 to 0.011).

Bootstrap and normal theory
---------------------------

At tt and 0.7 VDD on the fresh seeds, the t interval of ordinary least squares and the bootstrap interval are these.

=========== ====================== ======================
Coefficient Normal theory          Bootstrap
=========== ====================== ======================
a           0.680 (0.662 to 0.698) 0.680 (0.660 to 0.700)
b           0.437 (0.427 to 0.447) 0.437 (0.424 to 0.448)
c (mV)      -0.80 (-0.94 to -0.66) -0.80 (-0.95 to -0.66)
=========== ====================== ======================

Cost
----

The two sets took 491 s of wall time and 44.8 core-minutes of ngspice.
