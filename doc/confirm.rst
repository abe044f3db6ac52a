Confirming Monte Carlo
======================

This report was written by ``citsam confirm --offset-run build/signoff/ltsa --report doc/confirm.rst`` at commit 0ecc1ab. Do not edit it. Run the command again.

It simulated 400 samples at each corner on ``build/extracted/ltsa.spice``, in wide Monte Carlo decks with seeds from 7000, at Vpc = VDD, which took 3883 core-seconds.

The figure is \|mean\| + 3 times the upper 95 % bound of sigma, which is 1.0621 times the sample sigma for 400 samples. The probability is the chance that \|mean\| + 3 sigma of a fresh draw of the offset row's samples from a normal law with this mean and sample sigma exceeds the row's limit.

The offset row's own figure, \|mean\| + 3 sigma of its fixed samples, comes from the run folder ``build/signoff/ltsa``.

======= ======= ========= ========== ================ =========== =========== ===============
Corner  Samples Mean (mV) Sigma (mV) Upper sigma (mV) Figure (mV) Probability Offset row (mV)
======= ======= ========= ========== ================ =========== =========== ===============
tt      400     +0.64     8.02       8.52             26.20       0.0734      23.12
tt_cold 400     +0.48     8.09       8.59             26.25       0.0807      23.48
tt_hot  400     +0.50     7.64       8.11             24.82       0.0290      22.01
ss_cold 400     +0.47     8.02       8.52             26.04       0.0711      23.22
ss_hot  400     +0.63     7.65       8.13             25.01       0.0313      21.91
ff_cold 400     +0.46     8.30       8.82             26.92       0.1192      24.18
ff_hot  400     +0.33     7.94       8.43             25.61       0.0577      23.09
======= ======= ========= ========== ================ =========== =========== ===============

The worst figure is 26.92 mV at ff_cold, and the greatest probability is 0.1192 at ff_cold.

The block is confirmed at every corner.

The command took 963 s.
