Sensitivity fit
===============

This report was written by ``citsam fit --corners all --samples 200 --checks --report doc/fit.rst`` at commit 0e796e2 with uncommitted changes. Do not edit it. Run the command again.

The wide Monte Carlo ran 200 samples of cell ``ltsa`` from ``build/extracted/ltsa.spice``, in decks of up to 25 copies with seeds from 1000, at each corner and precharge level below. Each sample's offset was found by bisection on V(bl) − V(blb), and its thresholds were read at the operating point of the sampling state. The fit is offset = a·Diff(Vtn) + b·Diff(Vtp) + c on those samples.

Fit
---

======= ========= ===== ====== ====== ===== ===== ============== ==================== ====================
Corner  Vpc (VDD) a     b      c (mV) cc_n  cc_p  rms error (mV) sigma predicted (mV) sigma simulated (mV)
======= ========= ===== ====== ====== ===== ===== ============== ==================== ====================
tt      0.7       0.728 0.342  -0.62  0.697 0.802 1.07           8.22                 8.29
tt      0.8       0.924 0.059  -0.86  0.982 0.315 0.70           6.47                 6.50
tt      0.9       0.972 -0.002 -0.87  0.992 0.162 0.81           6.54                 6.59
tt      1         0.969 -0.004 -0.84  0.993 0.158 0.80           6.52                 6.57
tt_cold 0.7       0.907 0.101  -0.98  0.960 0.413 0.72           6.62                 6.66
tt_cold 0.8       0.973 0.010  -1.02  0.991 0.191 0.87           6.58                 6.64
tt_cold 0.9       0.978 0.003  -0.98  0.992 0.174 0.83           6.60                 6.65
tt_cold 1         0.977 0.003  -0.95  0.992 0.175 0.81           6.59                 6.64
tt_hot  0.7       0.577 0.583  -0.36  0.451 0.924 2.12           11.26                11.46
tt_hot  0.8       0.765 0.279  -0.67  0.775 0.741 0.38           7.58                 7.59
tt_hot  0.9       0.917 0.068  -0.82  0.979 0.339 0.62           6.47                 6.50
tt_hot  1         0.940 -0.009 -0.81  0.993 0.145 0.71           6.31                 6.35
ss_cold 0.7       0.946 0.030  -1.07  0.988 0.242 0.85           6.48                 6.53
ss_cold 0.8       0.975 0.004  -1.04  0.991 0.177 0.89           6.58                 6.64
ss_cold 0.9       0.978 0.003  -1.00  0.992 0.174 0.84           6.60                 6.65
ss_cold 1         0.980 0.003  -0.97  0.993 0.176 0.81           6.61                 6.66
ss_hot  0.7       0.606 0.512  -0.42  0.512 0.903 2.03           10.28                10.48
ss_hot  0.8       0.834 0.167  -0.76  0.903 0.566 0.46           6.72                 6.74
ss_hot  0.9       0.949 0.020  -0.84  0.992 0.219 0.74           6.46                 6.50
ss_hot  1         0.951 -0.005 -0.81  0.993 0.153 0.75           6.39                 6.43
ff_cold 0.7       0.786 0.265  -0.79  0.792 0.715 0.72           7.50                 7.54
ff_cold 0.8       0.961 0.025  -0.98  0.991 0.230 0.79           6.56                 6.60
ff_cold 0.9       0.982 -0.004 -0.96  0.992 0.157 0.82           6.61                 6.66
ff_cold 1         0.978 -0.002 -0.93  0.993 0.161 0.81           6.58                 6.63
ff_hot  0.7       0.677 0.556  -0.47  0.508 0.903 1.84           11.13                11.28
ff_hot  0.8       0.801 0.321  -0.69  0.747 0.766 0.37           8.28                 8.28
ff_hot  0.9       0.924 0.121  -0.84  0.951 0.450 0.50           6.87                 6.89
ff_hot  1         0.951 -0.004 -0.83  0.995 0.157 0.66           6.39                 6.43
======= ========= ===== ====== ====== ===== ===== ============== ==================== ====================

The sigma predicted is the sigma of the model's predictions on the samples it was fitted to. The rms error is that of the offset against the model.

b grows at every step as Vpc falls at tt, tt_hot, ss_hot, ff_hot. b does not grow at tt_cold from 1 to 0.9 VDD (b 0.003 then 0.003); at ss_cold from 1 to 0.9 VDD (b 0.003 then 0.003); at ff_cold from 1 to 0.9 VDD (b -0.002 then -0.004).

Offset row
----------

The offset row judges \|mean\| + 3 sigma of 30 samples against 30 mV. Taking the mean and sigma of the wide Monte Carlo at Vpc = VDD as true, 100,000 draws of 30 normal samples, seed 1, give the probability that such a figure exceeds 30 mV.

======= ========= ========== =================================
Corner  Mean (mV) Sigma (mV) Probability of failing row offset
======= ========= ========== =================================
tt      -0.57     6.57       0.0006
tt_cold -0.69     6.64       0.0008
tt_hot  -0.54     6.35       0.0001
ss_cold -0.71     6.66       0.0009
ss_hot  -0.54     6.43       0.0002
ff_cold -0.66     6.63       0.0007
ff_hot  -0.56     6.43       0.0002
======= ========= ========== =================================

Plots
-----

.. figure:: fit/scatter_tt.png

   Offset against Diff(Vtn) and Diff(Vtp) at tt, made by citsam fit --corners all --samples 200 --checks --report doc/fit.rst at commit 0e796e2 with uncommitted changes.

.. figure:: fit/correlation.png

   Correlation of the offset with each term against Vpc, made by citsam fit --corners all --samples 200 --checks --report doc/fit.rst at commit 0e796e2 with uncommitted changes.

Second simulations
------------------

These ran in the same command at tt. For the finite differences, one deck held three copies of the circuit without mismatch. The second copy had the delvto of every N1 finger raised by 5 mV and the third that of every P2 finger, each with ``alter``. The offset was found by 16 bisection steps, and each slope is the change of offset over the change of Diff(Vtn) or Diff(Vtp) that the operating point reported. A PMOS threshold as ngspice reports it falls when delvto rises, so the P2 step lowers Diff(Vtp).

========= ======== =============== ======== ===============
Vpc (VDD) a fitted a by difference b fitted b by difference
========= ======== =============== ======== ===============
0.7       0.728    0.713           0.342    0.332
0.8       0.924    0.919           0.059    0.058
0.9       0.972    0.968           -0.002   -0.002
1         0.969    0.965           -0.004   -0.004
========= ======== =============== ======== ===============

The fitted a and the difference agree within 2.0 % at every level. Where the fitted b is 0.05 or more (0.7, 0.8 VDD), b agrees within 2.9 % with the same sign. Elsewhere b is too small for a relative comparison.

signoff gives the samples of a row the seeds 1, 2 and on, and the offset row draws 30. citsam's single-copy decks with those 30 seeds at Vpc = 1 VDD gave a sigma of 7.94 mV and a mean of -0.12 mV. The wide Monte Carlo above gave 6.57 mV and -0.57 mV, so the two sigmas differ by 17 %. The offset row of ``signoff run``, read from ``build/signoff/ltsa/spec/offset``, gave 7.94 mV and -0.12 mV on its 30 samples, and its 30 samples of the same seeds differ from citsam's by 3.8e-09 mV at most.

For the speed figure, one wide deck at Vpc = 1 VDD was set against 2 samples whose 15 steps (the operating point, both ends of the bracket and every bisection step) each ran in an ngspice process of its own, on the same netlist and one after the other. Core-seconds are the processor time of the ngspice processes.

========= ====== ========================== =============================== =====
Netlist   Copies Wide deck (samples/core-s) One run a step (samples/core-s) Ratio
========= ====== ========================== =============================== =====
schematic 50     7.845                      0.228                           34.4
extracted 25     2.966                      0.236                           12.6
========= ====== ========================== =============================== =====

The wide deck's first copy and the first sample run a step at a time share a seed, and gave offsets of schematic +11.682 mV against +11.682 mV, and extracted +3.699 mV against +3.699 mV.

Run time
--------

The fit took 487 s of wall time and 2045 core-seconds of ngspice with 8 workers, or 0.68 samples per core-second, counting each sample once for all its levels.
