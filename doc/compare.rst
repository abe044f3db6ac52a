Pelgrom comparison
==================

This report was written by ``citsam compare sizing/ltsa.toml build/extracted/ltsa.spice tests/cases/sizing_pelgrom_only.toml build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice --names 'the block,the Pelgrom-only sizing' --corners tt,ss_hot,ff_hot --samples 400 --offset-runs build/signoff/ltsa/spec/offset build/candidates/sizing_pelgrom_only/build/offset/spec/offset --report doc/compare.rst`` at commit 0134656. Do not edit it. Run the command again.

It sets two sizings side by side, the block from ``sizing/ltsa.toml`` on ``build/extracted/ltsa.spice`` and the Pelgrom-only sizing from ``tests/cases/sizing_pelgrom_only.toml`` on ``build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice``. For each, the wide Monte Carlo ran 400 samples at each corner and precharge level, with seeds from 1000, and fitted offset = a·Diff(Vtn) + b·Diff(Vtp) + c.

The Pelgrom prediction is the sigma of Diff(Vtn) from the kit's constant and the areas of N1 and N2, the input pair, which the area rule takes as the sigma of the offset at every level. The model's sigma is sqrt((a·sigma(Diff(Vtn)))² + (b·sigma(Diff(Vtp)))²), with each coefficient from the fit and each sigma from the kit's constants and the device areas. The Monte Carlo sigma is that of the simulated offsets.

Sigma against Vpc
-----------------

======================= ====== ========= ====== ====== ============ ========== ================ ===========================
Sizing                  Corner Vpc (VDD) a      b      Pelgrom (mV) Model (mV) Monte Carlo (mV) Pelgrom against Monte Carlo
======================= ====== ========= ====== ====== ============ ========== ================ ===========================
the block               tt     0.7       +0.666 +0.437 7.90         7.86       7.90             -0.1 %
the block               tt     0.8       +0.913 +0.084 7.90         7.30       7.20             +9.7 %
the block               tt     0.9       +0.984 -0.005 7.90         7.78       7.62             +3.7 %
the block               tt     1         +0.980 -0.009 7.90         7.75       7.58             +4.2 %
the block               ss_hot 0.7       +0.535 +0.610 7.90         9.18       9.36             -15.6 %
the block               ss_hot 0.8       +0.800 +0.209 7.90         6.91       6.90             +14.5 %
the block               ss_hot 0.9       +0.941 +0.025 7.90         7.44       7.30             +8.2 %
the block               ss_hot 1         +0.934 -0.009 7.90         7.38       7.22             +9.3 %
the block               ff_hot 0.7       +0.651 +0.684 7.90         10.48      10.35            -23.7 %
the block               ff_hot 0.8       +0.802 +0.403 7.90         8.32       8.23             -4.0 %
the block               ff_hot 0.9       +0.951 +0.158 7.90         7.80       7.70             +2.5 %
the block               ff_hot 1         +0.972 -0.003 7.90         7.68       7.51             +5.2 %
the Pelgrom-only sizing tt     0.7       +0.641 +0.448 7.99         8.99       8.91             -10.3 %
the Pelgrom-only sizing tt     0.8       +0.878 +0.099 7.99         7.21       6.79             +17.8 %
the Pelgrom-only sizing tt     0.9       +0.955 +0.006 7.99         7.63       7.22             +10.8 %
the Pelgrom-only sizing tt     1         +0.959 -0.002 7.99         7.66       7.24             +10.3 %
the Pelgrom-only sizing ss_hot 0.7       +0.522 +0.633 7.99         11.23      11.48            -30.4 %
the Pelgrom-only sizing ss_hot 0.8       +0.779 +0.232 7.99         7.30       6.95             +15.0 %
the Pelgrom-only sizing ss_hot 0.9       +0.927 +0.040 7.99         7.44       7.01             +14.0 %
the Pelgrom-only sizing ss_hot 1         +0.941 -0.001 7.99         7.52       7.11             +12.4 %
the Pelgrom-only sizing ff_hot 0.7       +0.641 +0.649 7.99         11.85      11.84            -32.5 %
the Pelgrom-only sizing ff_hot 0.8       +0.775 +0.392 7.99         8.94       8.62             -7.3 %
the Pelgrom-only sizing ff_hot 0.9       +0.914 +0.165 7.99         7.79       7.33             +9.0 %
the Pelgrom-only sizing ff_hot 1         +0.960 +0.005 7.99         7.67       7.24             +10.5 %
======================= ====== ========= ====== ====== ============ ========== ================ ===========================

For the block, the Pelgrom prediction of 7.90 mV departs from Monte Carlo by more than 10 % at ss_hot at 0.7, 0.8 VDD; ff_hot at 0.7 VDD, and by no more than 10 % at any level at tt.
For the Pelgrom-only sizing, the Pelgrom prediction of 7.99 mV departs from Monte Carlo by more than 10 % at tt at 0.7, 0.8, 0.9, 1 VDD; ss_hot at 0.7, 0.8, 0.9, 1 VDD; ff_hot at 0.7, 1 VDD.

With 400 samples, a sigma scatters by about 3.5 %, and the difference of two independent ones by about 5.0 %. A departure or a ratio within that of its prediction does not tell the two apart.

.. figure:: compare/sigma.png

   Sigma of offset against Vpc for both sizings, made by citsam compare sizing/ltsa.toml build/extracted/ltsa.spice tests/cases/sizing_pelgrom_only.toml build/candidates/sizing_pelgrom_only/build/extracted/ltsa.spice --names 'the block,the Pelgrom-only sizing' --corners tt,ss_hot,ff_hot --samples 400 --offset-runs build/signoff/ltsa/spec/offset build/candidates/sizing_pelgrom_only/build/offset/spec/offset --report doc/compare.rst at commit 0134656.

Ratios
------

Equation (5) of *Mismatch Analysis and Statistical Design at 65 nm and Below* predicts the ratio of sigmas, the Pelgrom-only sizing over the block, as the square root of the ratio of input-pair areas, the block over the Pelgrom-only sizing. The model and Monte Carlo ratios are the same ratio of their sigmas.

====== ========= ======================== =========== =================
Corner Vpc (VDD) Area ratio, equation (5) Model ratio Monte Carlo ratio
====== ========= ======================== =========== =================
tt     0.7       1.012                    1.144       1.127
tt     0.8       1.012                    0.987       0.942
tt     0.9       1.012                    0.982       0.947
tt     1         1.012                    0.989       0.955
ss_hot 0.7       1.012                    1.223       1.227
ss_hot 0.8       1.012                    1.056       1.007
ss_hot 0.9       1.012                    1.000       0.960
ss_hot 1         1.012                    1.019       0.984
ff_hot 0.7       1.012                    1.130       1.144
ff_hot 0.8       1.012                    1.076       1.048
ff_hot 0.9       1.012                    0.999       0.952
ff_hot 1         1.012                    0.999       0.964
====== ========= ======================== =========== =================

Area and sigma
--------------

The Pelgrom-only sizing spends 1.864 um² of gate on N1 and N2 against 1.908 um² for the block. At tt it reaches a Monte Carlo sigma of 7.24 mV at 1 VDD and 8.91 mV at 0.7 VDD, against 7.58 mV and 7.90 mV for the block. Against the target of 8 mV that the area rule sized it for, its Monte Carlo sigma lies -9 % at tt, -11 % at ss_hot, -10 % at ff_hot at 1 VDD, and +11 % at tt, +43 % at ss_hot, +48 % at ff_hot at 0.7 VDD.

The sigma reduction is that of the block's Monte Carlo sigma against the Pelgrom-only sizing's, and the area change is that of the block's input-pair area against the Pelgrom-only sizing's.

====== ========= ===================== =================================== =============== ======================
Corner Vpc (VDD) Sigma, the block (mV) Sigma, the Pelgrom-only sizing (mV) Sigma reduction Input-pair area change
====== ========= ===================== =================================== =============== ======================
tt     1         7.58                  7.24                                -4.7 %          +2.4 %
tt     0.7       7.90                  8.91                                +11.2 %         +2.4 %
ss_hot 1         7.22                  7.11                                -1.6 %          +2.4 %
ss_hot 0.7       9.36                  11.48                               +18.5 %         +2.4 %
ff_hot 1         7.51                  7.24                                -3.7 %          +2.4 %
ff_hot 0.7       10.35                 11.84                               +12.6 %         +2.4 %
====== ========= ===================== =================================== =============== ======================

The offset bench, read from ``build/signoff/ltsa/spec/offset``, gives \|mean\| + 3 sigma of 23.12 mV at tt and 1 VDD on 30 samples; 15.86 mV at tt and 0.7 VDD on 20 samples; 21.91 mV at ss_hot and 1 VDD on 30 samples; 19.34 mV at ss_hot and 0.7 VDD on 20 samples; 23.09 mV at ff_hot and 1 VDD on 30 samples; 20.80 mV at ff_hot and 0.7 VDD on 20 samples for the block.
The offset bench, read from ``build/candidates/sizing_pelgrom_only/build/offset/spec/offset``, gives \|mean\| + 3 sigma of 19.80 mV at tt and 1 VDD on 30 samples; 29.55 mV at tt and 0.7 VDD on 20 samples; 19.21 mV at ss_hot and 1 VDD on 30 samples; 39.27 mV at ss_hot and 0.7 VDD on 20 samples; 19.96 mV at ff_hot and 1 VDD on 30 samples; 40.35 mV at ff_hot and 0.7 VDD on 20 samples for the Pelgrom-only sizing.

The comparison took 3081 s of wall time with 8 workers.
