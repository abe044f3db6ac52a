Sensitivity fit
===============

This report was written by ``citsam fit --corners all --samples 200 --checks --report doc/fit.rst`` at commit b1e8f84. Do not edit it. Run the command again.

The wide Monte Carlo ran 200 samples of cell ``ltsa`` from ``build/extracted/ltsa.spice``, in decks of up to 25 copies with seeds from 1000, at each corner and precharge level below. Each sample's offset was found by bisection on V(bl) − V(blb), and its thresholds were read at the operating point of the sampling state. The fit is offset = a·Diff(Vtn) + b·Diff(Vtp) + c on those samples.

Fit
---

======= ========= ===== ====== ====== ===== ====== ============== ==================== ====================
Corner  Vpc (VDD) a     b      c (mV) cc_n  cc_p   rms error (mV) sigma predicted (mV) sigma simulated (mV)
======= ========= ===== ====== ====== ===== ====== ============== ==================== ====================
tt      0.7       0.676 0.421  -0.62  0.548 0.809  1.43           8.37                 8.50
tt      0.8       0.896 0.087  -0.81  0.971 0.215  0.60           6.50                 6.53
tt      0.9       0.964 0.002  -0.85  0.994 0.002  0.73           6.83                 6.87
tt      1         0.965 -0.004 -0.83  0.995 -0.011 0.71           6.83                 6.87
tt_cold 0.7       0.866 0.141  -0.91  0.929 0.349  0.69           6.55                 6.59
tt_cold 0.8       0.958 0.015  -0.98  0.993 0.033  0.80           6.79                 6.84
tt_cold 0.9       0.970 0.004  -0.96  0.994 0.007  0.76           6.87                 6.91
tt_cold 1         0.972 0.004  -0.94  0.994 0.006  0.73           6.88                 6.92
tt_hot  0.7       0.536 0.672  -0.52  0.287 0.924  2.48           11.60                11.86
tt_hot  0.8       0.735 0.338  -0.66  0.674 0.725  0.55           7.58                 7.60
tt_hot  0.9       0.903 0.094  -0.79  0.969 0.230  0.53           6.57                 6.60
tt_hot  1         0.937 -0.006 -0.79  0.995 -0.017 0.63           6.64                 6.67
ss_cold 0.7       0.919 0.045  -1.01  0.986 0.110  0.80           6.55                 6.60
ss_cold 0.8       0.962 0.006  -1.00  0.993 0.012  0.83           6.81                 6.86
ss_cold 0.9       0.970 0.004  -0.97  0.994 0.006  0.77           6.88                 6.92
ss_cold 1         0.974 0.004  -0.95  0.994 0.007  0.73           6.90                 6.94
ss_hot  0.7       0.556 0.606  -0.52  0.338 0.905  2.51           10.67                10.97
ss_hot  0.8       0.800 0.215  -0.72  0.844 0.526  0.48           6.67                 6.69
ss_hot  0.9       0.937 0.033  -0.81  0.992 0.077  0.65           6.66                 6.69
ss_hot  1         0.945 -0.004 -0.80  0.995 -0.012 0.67           6.69                 6.73
ff_cold 0.7       0.730 0.340  -0.72  0.664 0.723  0.96           7.56                 7.62
ff_cold 0.8       0.936 0.044  -0.93  0.989 0.104  0.70           6.66                 6.70
ff_cold 0.9       0.974 -0.003 -0.95  0.994 -0.010 0.74           6.90                 6.94
ff_cold 1         0.973 -0.003 -0.92  0.994 -0.009 0.72           6.89                 6.93
ff_hot  0.7       0.668 0.626  -0.66  0.381 0.892  2.07           11.22                11.41
ff_hot  0.8       0.795 0.372  -0.74  0.665 0.730  0.53           8.26                 8.28
ff_hot  0.9       0.925 0.151  -0.83  0.932 0.349  0.41           6.99                 7.01
ff_hot  1         0.959 0.001  -0.82  0.996 -0.000 0.60           6.79                 6.82
======= ========= ===== ====== ====== ===== ====== ============== ==================== ====================

The sigma predicted is the sigma of the model's predictions on the samples it was fitted to. The rms error is that of the offset against the model.

b grows at every step as Vpc falls at tt, tt_cold, tt_hot, ss_hot, ff_hot. b does not grow at ss_cold from 1 to 0.9 VDD (b 0.004 then 0.004); at ff_cold from 1 to 0.9 VDD (b -0.003 then -0.003).

Plots
-----

.. figure:: fit/scatter_tt.png

   Offset against Diff(Vtn) and Diff(Vtp) at tt, made by citsam fit --corners all --samples 200 --checks --report doc/fit.rst at commit b1e8f84.

.. figure:: fit/correlation.png

   Correlation of the offset with each term against Vpc, made by citsam fit --corners all --samples 200 --checks --report doc/fit.rst at commit b1e8f84.

Second simulations
------------------

These ran in the same command at tt. For the finite differences, one deck held three copies of the circuit without mismatch. The second copy had the delvto of every N1 finger raised by 5 mV and the third that of every P2 finger, each with ``alter``. The offset was found by 16 bisection steps, and each slope is the change of offset over the change of Diff(Vtn) or Diff(Vtp) that the operating point reported. A PMOS threshold as ngspice reports it falls when delvto rises, so the P2 step lowers Diff(Vtp).

========= ======== =============== ======== ===============
Vpc (VDD) a fitted a by difference b fitted b by difference
========= ======== =============== ======== ===============
0.7       0.676    0.656           0.421    0.411
0.8       0.896    0.900           0.087    0.085
0.9       0.964    0.969           0.002    0.002
1         0.965    0.968           -0.004   -0.004
========= ======== =============== ======== ===============

The fitted a and the difference agree within 2.9 % at every level. Where the fitted b is 0.05 or more (0.7, 0.8 VDD), b agrees within 2.3 % with the same sign. Elsewhere b is too small for a relative comparison.

signoff gives the samples of a row the seeds 1, 2 and on, and the offset row draws 30. citsam's single-copy decks with those 30 seeds at Vpc = 1 VDD gave a sigma of 7.51 mV and a mean of -0.15 mV. The wide Monte Carlo above gave 6.87 mV and -0.75 mV, so the two sigmas differ by 8 %. The offset row of ``signoff run``, read from ``build/signoff/ltsa/spec/offset``, gave 7.51 mV and -0.15 mV on its 30 samples, and its 30 samples of the same seeds differ from citsam's by 3.8e-09 mV at most.

For the speed figure, one wide deck at Vpc = 1 VDD was set against 2 samples whose 15 steps (the operating point, both ends of the bracket and every bisection step) each ran in an ngspice process of its own, on the same netlist and one after the other. Core-seconds are the processor time of the ngspice processes.

========= ====== ========================== =============================== =====
Netlist   Copies Wide deck (samples/core-s) One run a step (samples/core-s) Ratio
========= ====== ========================== =============================== =====
schematic 50     14.638                     0.393                           37.2
extracted 25     5.744                      0.343                           16.7
========= ====== ========================== =============================== =====

The wide deck's first copy and the first sample run a step at a time share a seed, and gave offsets of schematic +11.243 mV against +11.243 mV, and extracted +2.527 mV against +2.527 mV.

Run time
--------

The fit took 186 s of wall time and 1304 core-seconds of ngspice with 8 workers, or 1.07 samples per core-second, counting each sample once for all its levels.
