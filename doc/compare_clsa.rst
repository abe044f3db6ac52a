Pelgrom comparison
==================

This report was written by ``citsam compare --cell clsa sizing/clsa.toml build/extracted/clsa.spice --names 'the hand-sized variant' --corners all --samples 200 --seed 2 --offset-runs build/signoff/clsa/spec/offset --report doc/compare_clsa.rst`` at commit 306e14e. Do not edit it. Run the command again.

It takes one sizing, the hand-sized variant from ``sizing/clsa.toml`` on ``build/extracted/clsa.spice``. For it, the wide Monte Carlo ran 200 samples at each corner and precharge level, with seeds from 2000, and fitted offset = a·Diff(Vtn) + b·Diff(Vtp) + d·Diff(Vti) + c.

The Pelgrom prediction is the sigma of Diff(Vti) from the kit's constant and the areas of N3 and N4, the input pair, which the area rule takes as the sigma of the offset at every level. The model's sigma is sqrt((a·sigma(Diff(Vtn)))² + (b·sigma(Diff(Vtp)))² + (d·sigma(Diff(Vti)))²), with each coefficient from the fit and each sigma from the kit's constants and the device areas. The Monte Carlo sigma is that of the simulated offsets.

Sigma against Vpc
-----------------

====================== ======= ========= ====== ====== ====== ============ ========== ================ ===========================
Sizing                 Corner  Vpc (VDD) a      b      d      Pelgrom (mV) Model (mV) Monte Carlo (mV) Pelgrom against Monte Carlo
====================== ======= ========= ====== ====== ====== ============ ========== ================ ===========================
the hand-sized variant tt      0.7       +0.222 +0.007 +0.985 8.00         8.19       7.64             +4.7 %
the hand-sized variant tt      0.8       +0.478 +0.006 +0.961 8.00         9.04       8.41             -4.8 %
the hand-sized variant tt      0.9       +0.987 +0.009 +0.928 8.00         12.32      11.36            -29.6 %
the hand-sized variant tt      1         +1.679 +0.008 +0.908 8.00         18.24      17.13            -53.3 %
the hand-sized variant tt_cold 0.7       +0.184 +0.005 +0.995 8.00         8.17       7.67             +4.3 %
the hand-sized variant tt_cold 0.8       +0.454 +0.006 +0.976 8.00         9.02       8.39             -4.6 %
the hand-sized variant tt_cold 0.9       +0.796 +0.009 +0.961 8.00         11.04      10.17            -21.3 %
the hand-sized variant tt_cold 1         +1.689 +0.014 +0.931 8.00         18.40      17.12            -53.3 %
the hand-sized variant tt_hot  0.7       +0.279 +0.015 +0.964 8.00         8.20       7.63             +4.8 %
the hand-sized variant tt_hot  0.8       +0.528 +0.012 +0.932 8.00         9.13       8.49             -5.8 %
the hand-sized variant tt_hot  0.9       +1.014 +0.015 +0.887 8.00         12.35      11.44            -30.0 %
the hand-sized variant tt_hot  1         +1.729 +0.015 +0.871 8.00         18.58      17.52            -54.3 %
the hand-sized variant ss_cold 0.7       +0.149 +0.002 +1.000 8.00         8.14       7.68             +4.2 %
the hand-sized variant ss_cold 0.8       +0.346 +0.003 +0.988 8.00         8.62       8.04             -0.5 %
the hand-sized variant ss_cold 0.9       +0.898 +0.006 +0.956 8.00         11.77      10.78            -25.8 %
the hand-sized variant ss_cold 1         +1.659 +0.012 +0.943 8.00         18.17      16.87            -52.6 %
the hand-sized variant ss_hot  0.7       +0.230 +0.012 +0.968 8.00         8.08       7.57             +5.7 %
the hand-sized variant ss_hot  0.8       +0.482 +0.011 +0.944 8.00         8.96       8.33             -4.0 %
the hand-sized variant ss_hot  0.9       +0.843 +0.011 +0.914 8.00         11.14      10.29            -22.3 %
the hand-sized variant ss_hot  1         +1.517 +0.014 +0.912 8.00         16.78      15.75            -49.2 %
the hand-sized variant ff_cold 0.7       +0.242 +0.005 +0.991 8.00         8.29       7.74             +3.4 %
the hand-sized variant ff_cold 0.8       +0.480 +0.004 +0.972 8.00         9.13       8.50             -5.9 %
the hand-sized variant ff_cold 0.9       +1.131 +0.007 +0.923 8.00         13.47      12.34            -35.1 %
the hand-sized variant ff_cold 1         +1.764 +0.009 +0.909 8.00         19.02      17.67            -54.7 %
the hand-sized variant ff_hot  0.7       +0.355 +0.022 +0.957 8.00         8.44       7.82             +2.3 %
the hand-sized variant ff_hot  0.8       +0.630 +0.021 +0.918 8.00         9.67       9.01             -11.2 %
the hand-sized variant ff_hot  0.9       +1.059 +0.024 +0.862 8.00         12.61      11.70            -31.6 %
the hand-sized variant ff_hot  1         +1.786 +0.032 +0.844 8.00         19.04      17.93            -55.4 %
====================== ======= ========= ====== ====== ====== ============ ========== ================ ===========================

For the hand-sized variant, the Pelgrom prediction of 8.00 mV departs from Monte Carlo by more than 10 % at tt at 0.9, 1 VDD; tt_cold at 0.9, 1 VDD; tt_hot at 0.9, 1 VDD; ss_cold at 0.9, 1 VDD; ss_hot at 0.9, 1 VDD; ff_cold at 0.9, 1 VDD; ff_hot at 0.8, 0.9, 1 VDD.

With 200 samples, a sigma scatters by about 5.0 %, and the difference of two independent ones by about 7.1 %. A departure or a ratio within that of its prediction does not tell the two apart.

.. figure:: compare_clsa/sigma.png

   Sigma of offset against Vpc for the hand-sized variant, made by citsam compare --cell clsa sizing/clsa.toml build/extracted/clsa.spice --names 'the hand-sized variant' --corners all --samples 200 --seed 2 --offset-runs build/signoff/clsa/spec/offset --report doc/compare_clsa.rst at commit 306e14e.

The offset bench, read from ``build/signoff/clsa/spec/offset``, gives \|mean\| + 3 sigma of 60.52 mV at tt and 1 VDD on 30 samples; 21.20 mV at tt and 0.7 VDD on 20 samples; 60.71 mV at tt_cold and 1 VDD on 30 samples; 20.77 mV at tt_cold and 0.7 VDD on 20 samples; 61.42 mV at tt_hot and 1 VDD on 30 samples; 21.48 mV at tt_hot and 0.7 VDD on 20 samples; 59.08 mV at ss_cold and 1 VDD on 30 samples; 20.10 mV at ss_cold and 0.7 VDD on 20 samples; 55.35 mV at ss_hot and 1 VDD on 30 samples; 20.41 mV at ss_hot and 0.7 VDD on 20 samples; 62.45 mV at ff_cold and 1 VDD on 30 samples; 22.23 mV at ff_cold and 0.7 VDD on 20 samples; 62.43 mV at ff_hot and 1 VDD on 30 samples; 23.21 mV at ff_hot and 0.7 VDD on 20 samples for the hand-sized variant.

The comparison took 1388 s of wall time with 8 workers.
