Pelgrom comparison
==================

This report was written by ``citsam compare sizing/ltsa.toml build/extracted/ltsa.spice tests/cases/sizing_pelgrom_only.toml build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice --names 'the starting sizing,the Pelgrom-only sizing' --corners tt,ss_hot,ff_hot --samples 400 --offset-runs build/signoff/ltsa/spec/offset build/candidates/sizing_pelgrom_only/build/signoff/ltsa/spec/offset --report doc/compare.rst`` at commit 7994d10. Do not edit it. Run the command again.

It sets two sizings side by side, the starting sizing from ``sizing/ltsa.toml`` on ``build/extracted/ltsa.spice`` and the Pelgrom-only sizing from ``tests/cases/sizing_pelgrom_only.toml`` on ``build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice``. For each, the wide Monte Carlo ran 400 samples at each corner and precharge level, with seeds from 1000, and fitted offset = a·Diff(Vtn) + b·Diff(Vtp) + c.

The Pelgrom prediction is the sigma of Diff(Vtn) from the kit's constant and the areas of N1 and N2, which the area rule takes as the sigma of the offset at every level. The model's sigma is sqrt((a·sigma(Diff(Vtn)))² + (b·sigma(Diff(Vtp)))²), with a and b from the fit and both sigmas from the kit's constants and the device areas. The Monte Carlo sigma is that of the simulated offsets.

Sigma against Vpc
-----------------

======================= ====== ========= ====== ============ ========== ================ ===========================
Sizing                  Corner Vpc (VDD) b      Pelgrom (mV) Model (mV) Monte Carlo (mV) Pelgrom against Monte Carlo
======================= ====== ========= ====== ============ ========== ================ ===========================
the starting sizing     tt     0.7       +0.422 7.04         8.41       8.13             -13.3 %
the starting sizing     tt     0.8       +0.089 7.04         6.45       6.40             +10.1 %
the starting sizing     tt     0.9       +0.003 7.04         6.77       6.84             +3.0 %
the starting sizing     tt     1         -0.002 7.04         6.78       6.86             +2.7 %
the starting sizing     ss_hot 0.7       +0.605 7.04         10.69      10.56            -33.3 %
the starting sizing     ss_hot 0.8       +0.216 7.04         6.65       6.43             +9.5 %
the starting sizing     ss_hot 0.9       +0.034 7.04         6.60       6.62             +6.4 %
the starting sizing     ss_hot 1         -0.002 7.04         6.64       6.71             +4.9 %
the starting sizing     ff_hot 0.7       +0.623 7.04         11.28      10.93            -35.5 %
the starting sizing     ff_hot 0.8       +0.372 7.04         8.29       7.89             -10.8 %
the starting sizing     ff_hot 0.9       +0.152 7.04         6.97       6.81             +3.4 %
the starting sizing     ff_hot 1         +0.002 7.04         6.74       6.80             +3.6 %
the Pelgrom-only sizing tt     0.7       +0.428 7.00         8.45       8.51             -17.7 %
the Pelgrom-only sizing tt     0.8       +0.092 7.00         6.44       6.22             +12.4 %
the Pelgrom-only sizing tt     0.9       +0.005 7.00         6.75       6.44             +8.6 %
the Pelgrom-only sizing tt     1         -0.001 7.00         6.76       6.45             +8.5 %
the Pelgrom-only sizing ss_hot 0.7       +0.612 7.00         10.77      10.99            -36.3 %
the Pelgrom-only sizing ss_hot 0.8       +0.220 7.00         6.66       6.55             +6.8 %
the Pelgrom-only sizing ss_hot 0.9       +0.036 7.00         6.58       6.31             +11.0 %
the Pelgrom-only sizing ss_hot 1         -0.001 7.00         6.62       6.32             +10.8 %
the Pelgrom-only sizing ff_hot 0.7       +0.630 7.00         11.36      11.40            -38.6 %
the Pelgrom-only sizing ff_hot 0.8       +0.375 7.00         8.30       8.21             -14.7 %
the Pelgrom-only sizing ff_hot 0.9       +0.154 7.00         6.95       6.75             +3.7 %
the Pelgrom-only sizing ff_hot 1         +0.003 7.00         6.72       6.40             +9.3 %
======================= ====== ========= ====== ============ ========== ================ ===========================

For the starting sizing, the Pelgrom prediction of 7.04 mV departs from Monte Carlo by more than 10 % at tt at 0.7, 0.8 VDD; ss_hot at 0.7 VDD; ff_hot at 0.7, 0.8 VDD.
For the Pelgrom-only sizing, the Pelgrom prediction of 7.00 mV departs from Monte Carlo by more than 10 % at tt at 0.7, 0.8 VDD; ss_hot at 0.7, 0.9, 1 VDD; ff_hot at 0.7, 0.8 VDD.

With 400 samples, a sigma scatters by about 3.5 %, and the difference of two independent ones by about 5.0 %. A departure or a ratio within that of its prediction does not tell the two apart.

.. figure:: compare/sigma.png

   Sigma of offset against Vpc for both sizings, made by citsam compare sizing/ltsa.toml build/extracted/ltsa.spice tests/cases/sizing_pelgrom_only.toml build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice --names 'the starting sizing,the Pelgrom-only sizing' --corners tt,ss_hot,ff_hot --samples 400 --offset-runs build/signoff/ltsa/spec/offset build/candidates/sizing_pelgrom_only/build/signoff/ltsa/spec/offset --report doc/compare.rst at commit 7994d10.

Ratios
------

Equation (5) of *Mismatch Analysis and Statistical Design at 65 nm and Below* predicts the ratio of sigmas, the Pelgrom-only sizing over the starting sizing, as the square root of the ratio of input-pair areas, the starting sizing over the Pelgrom-only sizing. The model and Monte Carlo ratios are the same ratio of their sigmas.

====== ========= ======================== =========== =================
Corner Vpc (VDD) Area ratio, equation (5) Model ratio Monte Carlo ratio
====== ========= ======================== =========== =================
tt     0.7       0.993                    1.005       1.047
tt     0.8       0.993                    0.999       0.973
tt     0.9       0.993                    0.998       0.942
tt     1         0.993                    0.997       0.941
ss_hot 0.7       0.993                    1.007       1.041
ss_hot 0.8       0.993                    1.001       1.019
ss_hot 0.9       0.993                    0.997       0.952
ss_hot 1         0.993                    0.998       0.941
ff_hot 0.7       0.993                    1.006       1.043
ff_hot 0.8       0.993                    1.002       1.039
ff_hot 0.9       0.993                    0.998       0.991
ff_hot 1         0.993                    0.997       0.941
====== ========= ======================== =========== =================

Area and sigma
--------------

The Pelgrom-only sizing spends 2.432 um² of gate on N1 and N2 against 2.400 um² for the starting sizing. At tt it reaches a Monte Carlo sigma of 6.45 mV at 1 VDD and 8.51 mV at 0.7 VDD, against 6.86 mV and 8.13 mV for the starting sizing. Against the target of 7 mV that the area rule sized it for, its Monte Carlo sigma lies -8 % at tt, -10 % at ss_hot, -9 % at ff_hot at 1 VDD, and +22 % at tt, +57 % at ss_hot, +63 % at ff_hot at 0.7 VDD.

The offset bench, read from ``build/signoff/ltsa/spec/offset``, gives \|mean\| + 3 sigma of 22.68 mV at tt and 1 VDD on 30 samples; 21.27 mV at tt and 0.7 VDD on 20 samples; 22.19 mV at ss_hot and 1 VDD on 30 samples; 27.20 mV at ss_hot and 0.7 VDD on 20 samples; 22.40 mV at ff_hot and 1 VDD on 30 samples; 28.19 mV at ff_hot and 0.7 VDD on 20 samples for the starting sizing.
The offset bench, read from ``build/candidates/sizing_pelgrom_only/build/signoff/ltsa/spec/offset``, gives \|mean\| + 3 sigma of 18.56 mV at tt and 1 VDD on 30 samples; 30.35 mV at tt and 0.7 VDD on 20 samples; 18.20 mV at ss_hot and 1 VDD on 30 samples; 43.12 mV at ss_hot and 0.7 VDD on 20 samples; 18.41 mV at ff_hot and 1 VDD on 30 samples; 43.66 mV at ff_hot and 0.7 VDD on 20 samples for the Pelgrom-only sizing.

The comparison took 213 s of wall time with 8 workers.
