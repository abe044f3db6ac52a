Confirming Monte Carlo
======================

This report was written by ``citsam confirm --offset-run build/signoff/ltsa --report doc/confirm.rst`` at commit 86f8072. Do not edit it. Run the command again.

It simulated 400 samples at each corner on ``build/extracted/ltsa.spice``, in wide Monte Carlo decks with seeds from 7000, at Vpc = VDD, which took 1763 core-seconds.

The figure is \|mean\| + 3 times the upper 95 % bound of sigma, which is 1.0621 times the sample sigma for 400 samples. The probability is the chance that \|mean\| + 3 sigma of a fresh draw of the offset row's samples from a normal law with this mean and sample sigma exceeds the row's limit.

The offset row's own figure, \|mean\| + 3 sigma of its fixed samples, comes from the run folder ``build/signoff/ltsa``.

======= ======= ========= ========== ================ =========== =========== ===============
Corner  Samples Mean (mV) Sigma (mV) Upper sigma (mV) Figure (mV) Probability Offset row (mV)
======= ======= ========= ========== ================ =========== =========== ===============
tt      400     -0.02     8.08       8.58             25.75       0.0756      27.45
tt_cold 400     -0.22     8.13       8.64             26.13       0.0849      27.88
tt_hot  400     -0.12     7.70       8.18             24.64       0.0320      26.26
ss_cold 400     -0.12     8.06       8.56             25.81       0.0739      27.49
ss_hot  400     +0.12     7.72       8.20             24.71       0.0337      26.05
ff_cold 400     -0.47     8.35       8.87             27.09       0.1294      28.92
ff_hot  400     -0.45     8.03       8.53             26.04       0.0719      27.73
======= ======= ========= ========== ================ =========== =========== ===============

The worst figure is 27.09 mV at ff_cold, and the greatest probability is 0.1294 at ff_cold.

The block is confirmed at every corner.

The command took 398 s.
