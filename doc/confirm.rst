Confirming Monte Carlo
======================

This report was written by ``citsam confirm --offset-run build/signoff/ltsa --report doc/confirm.rst`` at commit 09e67e7. Do not edit it. Run the command again.

It simulated 400 samples at each corner on ``build/extracted/ltsa.spice``, in wide Monte Carlo decks with seeds from 7000, at Vpc = VDD, which took 682 core-seconds.

The figure is \|mean\| + 3 times the upper 95 % bound of sigma, which is 1.0621 times the sample sigma for 400 samples. The probability is the chance that \|mean\| + 3 sigma of a fresh draw of the offset row's samples from a normal law with this mean and sample sigma exceeds the row's limit.

The offset row's own figure, \|mean\| + 3 sigma of its fixed samples, comes from the run folder ``build/signoff/ltsa``.

======= ======= ========= ========== ================ =========== =========== ===============
Corner  Samples Mean (mV) Sigma (mV) Upper sigma (mV) Figure (mV) Probability Offset row (mV)
======= ======= ========= ========== ================ =========== =========== ===============
tt      400     -0.94     7.90       8.39             26.11       0.0621      25.49
tt_cold 400     -1.07     7.97       8.47             26.47       0.0753      25.67
tt_hot  400     -0.86     7.52       7.99             24.81       0.0240      24.38
ss_cold 400     -1.09     7.91       8.40             26.28       0.0667      25.46
ss_hot  400     -0.88     7.53       8.00             24.88       0.0251      24.34
ff_cold 400     -1.03     8.16       8.66             27.02       0.1049      26.40
ff_hot  400     -0.86     7.80       8.29             25.73       0.0491      25.27
======= ======= ========= ========== ================ =========== =========== ===============

The worst figure is 27.02 mV at ff_cold, and the greatest probability is 0.1049 at ff_cold.

The block is confirmed at every corner.

The command took 97 s.
