Confirming Monte Carlo
======================

This report was written by ``citsam confirm --seed 6029 --out build/confirm_fresh --offset-run build/signoff/ltsa --report doc/confirm_fresh.rst`` at commit 86f8072 with uncommitted changes. Do not edit it. Run the command again.

It simulated 400 samples at each corner on ``build/extracted/ltsa.spice``, in wide Monte Carlo decks with seeds from 6029000, at Vpc = VDD, which took 1957 core-seconds.

The figure is \|mean\| + 3 times the upper 95 % bound of sigma, which is 1.0621 times the sample sigma for 400 samples. The probability is the chance that \|mean\| + 3 sigma of a fresh draw of the offset row's samples from a normal law with this mean and sample sigma exceeds the row's limit.

The offset row's own figure, \|mean\| + 3 sigma of its fixed samples, comes from the run folder ``build/signoff/ltsa``.

======= ======= ========= ========== ================ =========== =========== ===============
Corner  Samples Mean (mV) Sigma (mV) Upper sigma (mV) Figure (mV) Probability Offset row (mV)
======= ======= ========= ========== ================ =========== =========== ===============
tt      400     +0.01     8.30       8.82             26.47       0.1153      27.45
tt_cold 400     -0.18     8.37       8.89             26.87       0.1303      27.88
tt_hot  400     -0.08     7.92       8.41             25.32       0.0544      26.26
ss_cold 400     -0.08     8.31       8.82             26.56       0.1163      27.49
ss_hot  400     +0.14     7.94       8.43             25.44       0.0570      26.05
ff_cold 400     -0.44     8.59       9.12             27.80       0.1830      28.92
ff_hot  400     -0.41     8.28       8.79             26.79       0.1134      27.73
======= ======= ========= ========== ================ =========== =========== ===============

The worst figure is 27.80 mV at ff_cold, and the greatest probability is 0.1830 at ff_cold.

The block is not confirmed:

- ff_cold: probability 0.183 of failing a fresh draw, over 0.15

The command took 435 s.
