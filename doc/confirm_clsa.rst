Confirming Monte Carlo
======================

This report was written by ``citsam confirm --cell clsa --copies 10 --out build/confirm_clsa --offset-run build/signoff/clsa --report doc/confirm_clsa.rst`` at commit 3d67c19. Do not edit it. Run the command again.

It simulated 400 samples at each corner on ``build/extracted/clsa.spice``, in wide Monte Carlo decks of 10 copies with seeds from 7000, at Vpc = VDD, which took 4297 core-seconds.

The figure is \|mean\| + 3 times the upper 95 % bound of sigma, which is 1.0621 times the sample sigma for 400 samples. The probability is the chance that \|mean\| + 3 sigma of a fresh draw of the offset row's samples from a normal law with this mean and sample sigma exceeds the row's limit.

The offset row's own figure, \|mean\| + 3 sigma of its fixed samples, comes from the run folder ``build/signoff/clsa``.

======= ======= ========= ========== ================ =========== =========== ===============
Corner  Samples Mean (mV) Sigma (mV) Upper sigma (mV) Figure (mV) Probability Offset row (mV)
======= ======= ========= ========== ================ =========== =========== ===============
tt      400     -3.43     17.51      18.59            59.22       1.0000      60.52
tt_cold 400     -3.38     17.54      18.62            59.25       1.0000      60.71
tt_hot  400     -2.81     17.87      18.98            59.74       1.0000      61.42
ss_cold 400     -2.70     17.29      18.36            57.79       0.9999      59.08
ss_hot  400     -2.86     16.21      17.22            54.53       0.9998      55.35
ff_cold 400     -3.44     18.06      19.18            60.98       1.0000      62.45
ff_hot  400     -2.79     18.24      19.37            60.90       1.0000      62.43
======= ======= ========= ========== ================ =========== =========== ===============

The worst figure is 60.98 mV at ff_cold, and the greatest probability is 1.0000 at ff_hot.

The block is not confirmed:

- tt: offset row 60.52 mV, over 30 mV
- tt_cold: offset row 60.71 mV, over 30 mV
- tt_hot: offset row 61.42 mV, over 30 mV
- ss_cold: offset row 59.08 mV, over 30 mV
- ss_hot: offset row 55.35 mV, over 30 mV
- ff_cold: offset row 62.45 mV, over 30 mV
- ff_hot: offset row 62.43 mV, over 30 mV
- tt: \|mean\| + 3 x upper sigma = 59.22 mV, over 30 mV
- tt: probability 1.000 of failing a fresh draw, over 0.15
- tt_cold: \|mean\| + 3 x upper sigma = 59.25 mV, over 30 mV
- tt_cold: probability 1.000 of failing a fresh draw, over 0.15
- tt_hot: \|mean\| + 3 x upper sigma = 59.74 mV, over 30 mV
- tt_hot: probability 1.000 of failing a fresh draw, over 0.15
- ss_cold: \|mean\| + 3 x upper sigma = 57.79 mV, over 30 mV
- ss_cold: probability 1.000 of failing a fresh draw, over 0.15
- ss_hot: \|mean\| + 3 x upper sigma = 54.53 mV, over 30 mV
- ss_hot: probability 1.000 of failing a fresh draw, over 0.15
- ff_cold: \|mean\| + 3 x upper sigma = 60.98 mV, over 30 mV
- ff_cold: probability 1.000 of failing a fresh draw, over 0.15
- ff_hot: \|mean\| + 3 x upper sigma = 60.90 mV, over 30 mV
- ff_hot: probability 1.000 of failing a fresh draw, over 0.15

The command took 1548 s.
