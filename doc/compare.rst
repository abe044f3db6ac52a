Pelgrom comparison
==================

This report was written by ``citsam compare sizing/ltsa.toml build/extracted/ltsa.spice tests/cases/sizing_pelgrom_only.toml build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice --names 'the searched sizing,the Pelgrom-only sizing' --corners tt,ss_hot,ff_hot --samples 400 --offset-runs build/signoff/ltsa/spec/offset build/candidates/sizing_pelgrom_only/build/signoff/ltsa/spec/offset --report doc/compare.rst`` at commit 63f32f9. Do not edit it. Run the command again.

It sets two sizings side by side, the searched sizing from ``sizing/ltsa.toml`` on ``build/extracted/ltsa.spice`` and the Pelgrom-only sizing from ``tests/cases/sizing_pelgrom_only.toml`` on ``build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice``. For each, the wide Monte Carlo ran 400 samples at each corner and precharge level, with seeds from 1000, and fitted offset = a·Diff(Vtn) + b·Diff(Vtp) + c.

The Pelgrom prediction is the sigma of Diff(Vtn) from the kit's constant and the areas of N1 and N2, which the area rule takes as the sigma of the offset at every level. The model's sigma is sqrt((a·sigma(Diff(Vtn)))² + (b·sigma(Diff(Vtp)))²), with a and b from the fit and both sigmas from the kit's constants and the device areas. The Monte Carlo sigma is that of the simulated offsets.

Sigma against Vpc
-----------------

======================= ====== ========= ====== ============ ========== ================ ===========================
Sizing                  Corner Vpc (VDD) b      Pelgrom (mV) Model (mV) Monte Carlo (mV) Pelgrom against Monte Carlo
======================= ====== ========= ====== ============ ========== ================ ===========================
the searched sizing     tt     0.7       +0.347 7.35         7.90       8.33             -11.8 %
the searched sizing     tt     0.8       +0.062 7.35         6.86       6.51             +13.0 %
the searched sizing     tt     0.9       -0.000 7.35         7.15       6.63             +10.9 %
the searched sizing     tt     1         -0.003 7.35         7.13       6.61             +11.2 %
the searched sizing     ss_hot 0.7       +0.517 7.35         9.78       10.59            -30.6 %
the searched sizing     ss_hot 0.8       +0.170 7.35         6.76       6.73             +9.2 %
the searched sizing     ss_hot 0.9       +0.022 7.35         6.98       6.52             +12.7 %
the searched sizing     ss_hot 1         -0.004 7.35         7.00       6.48             +13.5 %
the searched sizing     ff_hot 0.7       +0.559 7.35         10.65      11.38            -35.4 %
the searched sizing     ff_hot 0.8       +0.323 7.35         8.02       8.29             -11.4 %
the searched sizing     ff_hot 0.9       +0.123 7.35         7.10       6.88             +6.8 %
the searched sizing     ff_hot 1         -0.003 7.35         7.00       6.47             +13.6 %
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

For the searched sizing, the Pelgrom prediction of 7.35 mV departs from Monte Carlo by more than 10 % at tt at 0.7, 0.8, 0.9, 1 VDD; ss_hot at 0.7, 0.9, 1 VDD; ff_hot at 0.7, 0.8, 1 VDD.
For the Pelgrom-only sizing, the Pelgrom prediction of 7.00 mV departs from Monte Carlo by more than 10 % at tt at 0.7, 0.8 VDD; ss_hot at 0.7, 0.9, 1 VDD; ff_hot at 0.7, 0.8 VDD.

With 400 samples, a sigma scatters by about 3.5 %, and the difference of two independent ones by about 5.0 %. A departure or a ratio within that of its prediction does not tell the two apart.

.. figure:: compare/sigma.png

   Sigma of offset against Vpc for both sizings, made by citsam compare sizing/ltsa.toml build/extracted/ltsa.spice tests/cases/sizing_pelgrom_only.toml build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice --names 'the searched sizing,the Pelgrom-only sizing' --corners tt,ss_hot,ff_hot --samples 400 --offset-runs build/signoff/ltsa/spec/offset build/candidates/sizing_pelgrom_only/build/signoff/ltsa/spec/offset --report doc/compare.rst at commit 63f32f9.

Ratios
------

Equation (5) of *Mismatch Analysis and Statistical Design at 65 nm and Below* predicts the ratio of sigmas, the Pelgrom-only sizing over the searched sizing, as the square root of the ratio of input-pair areas, the searched sizing over the Pelgrom-only sizing. The model and Monte Carlo ratios are the same ratio of their sigmas.

====== ========= ======================== =========== =================
Corner Vpc (VDD) Area ratio, equation (5) Model ratio Monte Carlo ratio
====== ========= ======================== =========== =================
tt     0.7       0.952                    1.070       1.021
tt     0.8       0.952                    0.939       0.957
tt     0.9       0.952                    0.944       0.972
tt     1         0.952                    0.948       0.976
ss_hot 0.7       0.952                    1.101       1.038
ss_hot 0.8       0.952                    0.985       0.973
ss_hot 0.9       0.952                    0.943       0.967
ss_hot 1         0.952                    0.947       0.975
ff_hot 0.7       0.952                    1.066       1.002
ff_hot 0.8       0.952                    1.035       0.990
ff_hot 0.9       0.952                    0.979       0.981
ff_hot 1         0.952                    0.960       0.990
====== ========= ======================== =========== =================

Area and sigma
--------------

The Pelgrom-only sizing spends 2.432 um² of gate on N1 and N2 against 2.204 um² for the searched sizing. At tt it reaches a Monte Carlo sigma of 6.45 mV at 1 VDD and 8.51 mV at 0.7 VDD, against 6.61 mV and 8.33 mV for the searched sizing. Against the target of 7 mV that the area rule sized it for, its Monte Carlo sigma lies -8 % at tt, -10 % at ss_hot, -9 % at ff_hot at 1 VDD, and +22 % at tt, +57 % at ss_hot, +63 % at ff_hot at 0.7 VDD.

The sigma reduction is that of the searched sizing's Monte Carlo sigma against the Pelgrom-only sizing's, and the area change is that of the searched sizing's input-pair area against the Pelgrom-only sizing's.

====== ========= =============================== =================================== =============== ======================
Corner Vpc (VDD) Sigma, the searched sizing (mV) Sigma, the Pelgrom-only sizing (mV) Sigma reduction Input-pair area change
====== ========= =============================== =================================== =============== ======================
tt     1         6.61                            6.45                                -2.5 %          -9.4 %
tt     0.7       8.33                            8.51                                +2.1 %          -9.4 %
ss_hot 1         6.48                            6.32                                -2.5 %          -9.4 %
ss_hot 0.7       10.59                           10.99                               +3.6 %          -9.4 %
ff_hot 1         6.47                            6.40                                -1.1 %          -9.4 %
ff_hot 0.7       11.38                           11.40                               +0.2 %          -9.4 %
====== ========= =============================== =================================== =============== ======================

The offset bench, read from ``build/signoff/ltsa/spec/offset``, gives \|mean\| + 3 sigma of 23.96 mV at tt and 1 VDD on 30 samples; 26.60 mV at tt and 0.7 VDD on 20 samples; 23.55 mV at ss_hot and 1 VDD on 30 samples; 37.01 mV at ss_hot and 0.7 VDD on 20 samples; 23.52 mV at ff_hot and 1 VDD on 30 samples; 38.92 mV at ff_hot and 0.7 VDD on 20 samples for the searched sizing.
The offset bench, read from ``build/candidates/sizing_pelgrom_only/build/signoff/ltsa/spec/offset``, gives \|mean\| + 3 sigma of 18.56 mV at tt and 1 VDD on 30 samples; 30.35 mV at tt and 0.7 VDD on 20 samples; 18.20 mV at ss_hot and 1 VDD on 30 samples; 43.12 mV at ss_hot and 0.7 VDD on 20 samples; 18.41 mV at ff_hot and 1 VDD on 30 samples; 43.66 mV at ff_hot and 0.7 VDD on 20 samples for the Pelgrom-only sizing.

The comparison took 363 s of wall time with 8 workers.
