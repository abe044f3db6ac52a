Confirming Monte Carlo
======================

This report was written by ``citsam confirm --seed 6029 --out build/confirm_fresh --offset-run build/signoff/ltsa --report doc/confirm_fresh.rst`` at commit b3eb803. Do not edit it. Run the command again.

It simulated 400 samples at each corner on ``build/extracted/ltsa.spice``, in wide Monte Carlo decks with seeds from 6029000, at Vpc = VDD, which took 3705 core-seconds.

The figure is \|mean\| + 3 times the upper 95 % bound of sigma, which is 1.0621 times the sample sigma for 400 samples. The probability is the chance that \|mean\| + 3 sigma of a fresh draw of the offset row's samples from a normal law with this mean and sample sigma exceeds the row's limit.

The offset row's own figure, \|mean\| + 3 sigma of its fixed samples, comes from the run folder ``build/signoff/ltsa``.

======= ======= ========= ========== ================ =========== =========== ===============
Corner  Samples Mean (mV) Sigma (mV) Upper sigma (mV) Figure (mV) Probability Offset row (mV)
======= ======= ========= ========== ================ =========== =========== ===============
tt      400     +0.11     7.94       8.43             25.41       0.0572      23.12
tt_cold 400     -0.05     8.01       8.51             25.57       0.0659      23.48
tt_hot  400     -0.01     7.56       8.03             24.09       0.0219      22.01
ss_cold 400     -0.04     7.94       8.43             25.34       0.0569      23.22
ss_hot  400     +0.13     7.57       8.04             24.24       0.0226      21.91
ff_cold 400     -0.09     8.23       8.74             26.30       0.1007      24.18
ff_hot  400     -0.20     7.87       8.36             25.27       0.0490      23.09
======= ======= ========= ========== ================ =========== =========== ===============

The worst figure is 26.30 mV at ff_cold, and the greatest probability is 0.1007 at ff_cold.

The block is confirmed at every corner.

The command took 932 s.
