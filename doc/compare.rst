Pelgrom comparison
==================

This report was written by ``citsam compare sizing/ltsa.toml build/extracted/ltsa.spice tests/cases/sizing_pelgrom_only.toml build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice --names 'the searched sizing,the Pelgrom-only sizing' --corners tt,ss_hot,ff_hot --samples 400 --offset-runs build/signoff/ltsa/spec/offset build/candidates/sizing_pelgrom_only/build/offset/spec/offset --report doc/compare.rst`` at commit 17c679c with uncommitted changes. Do not edit it. Run the command again.

It sets two sizings side by side, the searched sizing from ``sizing/ltsa.toml`` on ``build/extracted/ltsa.spice`` and the Pelgrom-only sizing from ``tests/cases/sizing_pelgrom_only.toml`` on ``build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice``. For each, the wide Monte Carlo ran 400 samples at each corner and precharge level, with seeds from 1000, and fitted offset = a·Diff(Vtn) + b·Diff(Vtp) + c.

The Pelgrom prediction is the sigma of Diff(Vtn) from the kit's constant and the areas of N1 and N2, the input pair, which the area rule takes as the sigma of the offset at every level. The model's sigma is sqrt((a·sigma(Diff(Vtn)))² + (b·sigma(Diff(Vtp)))²), with each coefficient from the fit and each sigma from the kit's constants and the device areas. The Monte Carlo sigma is that of the simulated offsets.

Sigma against Vpc
-----------------

======================= ====== ========= ====== ====== ============ ========== ================ ===========================
Sizing                  Corner Vpc (VDD) a      b      Pelgrom (mV) Model (mV) Monte Carlo (mV) Pelgrom against Monte Carlo
======================= ====== ========= ====== ====== ============ ========== ================ ===========================
the searched sizing     tt     0.7       +0.677 +0.441 8.05         8.03       7.57             +6.4 %
the searched sizing     tt     0.8       +0.911 +0.089 8.05         7.43       7.40             +8.9 %
the searched sizing     tt     0.9       +0.983 -0.001 8.05         7.91       7.98             +0.9 %
the searched sizing     tt     1         +0.979 -0.006 8.05         7.88       7.95             +1.3 %
the searched sizing     ss_hot 0.7       +0.552 +0.614 8.05         9.32       8.88             -9.3 %
the searched sizing     ss_hot 0.8       +0.801 +0.214 8.05         7.05       6.85             +17.5 %
the searched sizing     ss_hot 0.9       +0.938 +0.029 8.05         7.57       7.60             +6.0 %
the searched sizing     ss_hot 1         +0.935 -0.006 8.05         7.53       7.59             +6.1 %
the searched sizing     ff_hot 0.7       +0.670 +0.685 8.05         10.62      9.80             -17.8 %
the searched sizing     ff_hot 0.8       +0.809 +0.406 8.05         8.48       7.94             +1.4 %
the searched sizing     ff_hot 0.9       +0.952 +0.162 8.05         7.96       7.82             +3.0 %
the searched sizing     ff_hot 1         +0.976 -0.000 8.05         7.86       7.91             +1.8 %
the Pelgrom-only sizing tt     0.7       +0.652 +0.449 7.99         9.05       8.52             -6.2 %
the Pelgrom-only sizing tt     0.8       +0.876 +0.096 7.99         7.18       6.75             +18.4 %
the Pelgrom-only sizing tt     0.9       +0.950 +0.003 7.99         7.59       7.18             +11.4 %
the Pelgrom-only sizing tt     1         +0.953 -0.004 7.99         7.62       7.20             +11.0 %
the Pelgrom-only sizing ss_hot 0.7       +0.540 +0.639 7.99         11.37      10.88            -26.5 %
the Pelgrom-only sizing ss_hot 0.8       +0.781 +0.229 7.99         7.30       6.82             +17.2 %
the Pelgrom-only sizing ss_hot 0.9       +0.923 +0.037 7.99         7.40       6.98             +14.5 %
the Pelgrom-only sizing ss_hot 1         +0.936 -0.004 7.99         7.48       7.07             +13.1 %
the Pelgrom-only sizing ff_hot 0.7       +0.654 +0.657 7.99         12.01      11.26            -29.0 %
the Pelgrom-only sizing ff_hot 0.8       +0.777 +0.393 7.99         8.97       8.33             -4.0 %
the Pelgrom-only sizing ff_hot 0.9       +0.911 +0.163 7.99         7.76       7.25             +10.2 %
the Pelgrom-only sizing ff_hot 1         +0.954 +0.003 7.99         7.63       7.19             +11.1 %
======================= ====== ========= ====== ====== ============ ========== ================ ===========================

For the searched sizing, the Pelgrom prediction of 8.05 mV departs from Monte Carlo by more than 10 % at ss_hot at 0.8 VDD; ff_hot at 0.7 VDD, and by no more than 10 % at any level at tt.
For the Pelgrom-only sizing, the Pelgrom prediction of 7.99 mV departs from Monte Carlo by more than 10 % at tt at 0.8, 0.9, 1 VDD; ss_hot at 0.7, 0.8, 0.9, 1 VDD; ff_hot at 0.7, 0.9, 1 VDD.

With 400 samples, a sigma scatters by about 3.5 %, and the difference of two independent ones by about 5.0 %. A departure or a ratio within that of its prediction does not tell the two apart.

.. figure:: compare/sigma.png

   Sigma of offset against Vpc for both sizings, made by citsam compare sizing/ltsa.toml build/extracted/ltsa.spice tests/cases/sizing_pelgrom_only.toml build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice --names 'the searched sizing,the Pelgrom-only sizing' --corners tt,ss_hot,ff_hot --samples 400 --offset-runs build/signoff/ltsa/spec/offset build/candidates/sizing_pelgrom_only/build/offset/spec/offset --report doc/compare.rst at commit 17c679c with uncommitted changes.

Ratios
------

Equation (5) of *Mismatch Analysis and Statistical Design at 65 nm and Below* predicts the ratio of sigmas, the Pelgrom-only sizing over the searched sizing, as the square root of the ratio of input-pair areas, the searched sizing over the Pelgrom-only sizing. The model and Monte Carlo ratios are the same ratio of their sigmas.

====== ========= ======================== =========== =================
Corner Vpc (VDD) Area ratio, equation (5) Model ratio Monte Carlo ratio
====== ========= ======================== =========== =================
tt     0.7       0.992                    1.127       1.125
tt     0.8       0.992                    0.966       0.912
tt     0.9       0.992                    0.959       0.899
tt     1         0.992                    0.966       0.905
ss_hot 0.7       0.992                    1.220       1.225
ss_hot 0.8       0.992                    1.035       0.995
ss_hot 0.9       0.992                    0.979       0.919
ss_hot 1         0.992                    0.994       0.931
ff_hot 0.7       0.992                    1.130       1.149
ff_hot 0.8       0.992                    1.058       1.049
ff_hot 0.9       0.992                    0.975       0.928
ff_hot 1         0.992                    0.970       0.910
====== ========= ======================== =========== =================

Area and sigma
--------------

The Pelgrom-only sizing spends 1.864 um² of gate on N1 and N2 against 1.836 um² for the searched sizing. At tt it reaches a Monte Carlo sigma of 7.20 mV at 1 VDD and 8.52 mV at 0.7 VDD, against 7.95 mV and 7.57 mV for the searched sizing. Against the target of 8 mV that the area rule sized it for, its Monte Carlo sigma lies -10 % at tt, -12 % at ss_hot, -10 % at ff_hot at 1 VDD, and +6 % at tt, +36 % at ss_hot, +41 % at ff_hot at 0.7 VDD.

The sigma reduction is that of the searched sizing's Monte Carlo sigma against the Pelgrom-only sizing's, and the area change is that of the searched sizing's input-pair area against the Pelgrom-only sizing's.

====== ========= =============================== =================================== =============== ======================
Corner Vpc (VDD) Sigma, the searched sizing (mV) Sigma, the Pelgrom-only sizing (mV) Sigma reduction Input-pair area change
====== ========= =============================== =================================== =============== ======================
tt     1         7.95                            7.20                                -10.4 %         -1.5 %
tt     0.7       7.57                            8.52                                +11.1 %         -1.5 %
ss_hot 1         7.59                            7.07                                -7.4 %          -1.5 %
ss_hot 0.7       8.88                            10.88                               +18.3 %         -1.5 %
ff_hot 1         7.91                            7.19                                -9.9 %          -1.5 %
ff_hot 0.7       9.80                            11.26                               +13.0 %         -1.5 %
====== ========= =============================== =================================== =============== ======================

The offset bench, read from ``build/signoff/ltsa/spec/offset``, gives \|mean\| + 3 sigma of 27.45 mV at tt and 1 VDD on 30 samples; 27.25 mV at tt and 0.7 VDD on 20 samples; 26.05 mV at ss_hot and 1 VDD on 30 samples; 32.48 mV at ss_hot and 0.7 VDD on 20 samples; 27.73 mV at ff_hot and 1 VDD on 30 samples; 36.27 mV at ff_hot and 0.7 VDD on 20 samples for the searched sizing.
The offset bench, read from ``build/candidates/sizing_pelgrom_only/build/offset/spec/offset``, gives \|mean\| + 3 sigma of 19.50 mV at tt and 1 VDD on 30 samples; 28.88 mV at tt and 0.7 VDD on 20 samples; 18.92 mV at ss_hot and 1 VDD on 30 samples; 38.76 mV at ss_hot and 0.7 VDD on 20 samples; 19.72 mV at ff_hot and 1 VDD on 30 samples; 39.33 mV at ff_hot and 0.7 VDD on 20 samples for the Pelgrom-only sizing.

The comparison took 778 s of wall time with 8 workers.
