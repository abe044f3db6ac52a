Energy floor study
==================

This report was written by ``citsam floor --report doc/attempts/energy_floor.rst`` at commit 80a2dee. Do not edit it. Run the command again.

Every deck is the read bench of ``benches/read.sp`` with 20 fF on each output, 50 fF bitlines, a 50 mV input and Vpc = 1 VDD, run by ngspice with one thread at the seven corners of the specification, without mismatch. The cells come from ``doc/studies/energy_floor.spice``, which ``doc/studies/energy_floor.py`` types. The floor and the buffered latches hold CLK high for 3 ns instead of the bench's 1 ns, so that their slow decisions complete. The floor holds CLK low for 10 ns and the block for 9 ns. Energy is the worst of the three measured cycles, split by the supply that delivered it.

Floor of the topology
---------------------

Every device but the input pair is at its least drawn size for its role: P1 and P2 at 2 x 0.42/0.35, P3 and P4 at 1 x 0.42/0.35, and N3 and N4 at 2 x 0.42/0.15. N1 and N2 have the least length and finger count with the width at which the kit's mismatch constant gives sigma(Diff(Vtn)) of the named sigma. The fit report gives a near 1 and b near zero at Vpc = VDD, so this is the model sigma there within a few percent. The cells carry no wiring capacitance.

========== ============== ======= ========= ========================== =============== ========================== ======== ======== =============
Sigma (mV) N1, N2 (um)    Corner  tdec (ps) Energy, CLK high 3 ns (fJ) Leakage (fJ/ns) Energy, CLK high 1 ns (fJ) vdd (fJ) clk (fJ) Bitlines (fJ)
========== ============== ======= ========= ========================== =============== ========================== ======== ======== =============
7          4 x 2.03/0.15  tt      1192.2    84.1                       0.09            83.9                       17.2     4.1      62.7
7          4 x 2.03/0.15  tt_cold 1035.8    80.8                       0.03            80.7                       15.9     3.8      61.0
7          4 x 2.03/0.15  tt_hot  1400.7    90.7                       0.55            89.6                       20.9     4.7      64.9
7          4 x 2.03/0.15  ss_cold 1344.4    79.5                       0.16            79.2                       15.0     3.5      61.0
7          4 x 2.03/0.15  ss_hot  1771.8    87.4                       0.65            86.1                       18.2     4.2      64.9
7          4 x 2.03/0.15  ff_cold 842.9     82.0                       0.01            82.0                       16.8     4.1      60.9
7          4 x 2.03/0.15  ff_hot  1174.9    95.8                       1.45            92.9                       26.1     4.9      64.7
8          4 x 1.555/0.15 tt      1023.5    74.8                       0.03            74.7                       14.1     4.1      56.5
8          4 x 1.555/0.15 tt_cold 887.4     72.0                       0.01            72.0                       13.0     3.8      55.1
8          4 x 1.555/0.15 tt_hot  1210.1    80.4                       0.40            79.6                       17.3     4.7      58.3
8          4 x 1.555/0.15 ss_cold 1149.8    70.9                       0.06            70.8                       12.4     3.5      55.0
8          4 x 1.555/0.15 ss_hot  1533.2    77.7                       0.28            77.1                       15.1     4.2      58.4
8          4 x 1.555/0.15 ff_cold 723.1     73.1                       0.01            73.1                       13.8     4.2      55.1
8          4 x 1.555/0.15 ff_hot  1014.3    85.2                       1.41            82.3                       21.9     4.9      58.1
9          4 x 1.23/0.15  tt      913.6     68.5                       0.02            68.4                       12.0     4.1      52.2
9          4 x 1.23/0.15  tt_cold 791.4     66.1                       0.01            66.1                       11.1     3.8      51.0
9          4 x 1.23/0.15  tt_hot  1084.8    73.3                       0.34            72.6                       14.8     4.6      53.7
9          4 x 1.23/0.15  ss_cold 1023.0    65.0                       0.02            65.0                       10.5     3.5      50.9
9          4 x 1.23/0.15  ss_hot  1376.7    71.0                       0.17            70.7                       12.9     4.2      53.8
9          4 x 1.23/0.15  ff_cold 645.9     67.1                       0.00            67.1                       11.8     4.1      51.1
9          4 x 1.23/0.15  ff_hot  909.2     77.9                       1.40            75.1                       19.1     5.0      53.7
========== ============== ======= ========= ========================== =============== ========================== ======== ======== =============

The leakage is the energy that each cycle gains when CLK stays high 4 ns instead of 3 ns, by a second run of each deck. The energy with the bench's CLK-high time takes 2 ns of it back out, and it is the floor's figure below. The terms by supply are those of the longer CLK-high time.

At 7 mV the worst energy with the bench's CLK-high time is 92.9 fJ at ff_hot, and 6 of 7 corners exceed 80 fJ (tt, tt_cold, tt_hot, ss_hot, ff_cold, ff_hot). The decision takes 843 to 1772 ps, the longest at ss_hot.

At 8 mV the worst energy with the bench's CLK-high time is 82.3 fJ at ff_hot, and 1 of 7 corners exceed 80 fJ (ff_hot). The decision takes 723 to 1533 ps, the longest at ss_hot.

At 9 mV the worst energy with the bench's CLK-high time is 75.1 fJ at ff_hot, and 0 of 7 corners exceed 80 fJ. The decision takes 646 to 1377 ps, the longest at ss_hot.

Hand calculation at tt
----------------------

The hand figure counts the capacitance that each supply charges in one decision. The low output is recharged from its bitline through P3 or P4 across the whole swing, with the load, the gates of the opposite latch devices, and three drains. The tail is recharged through N1 and N2 to about one threshold (0.45 V) below VDD. The winning output sags by about one PMOS threshold (0.4 V) before P1 or P2 restores it from vdd, and CLK charges the gates of N3, P3 and P4. Gate and junction values come from the kit's tt model cards (oxide thickness, overlap and junction parameters), with each junction's capacitance averaged over its swing. The terms for the floor at 8 mV are these.

==================================== ======= ================ ========= ===========
Term                                 Supply  Capacitance (fF) Swing (V) Energy (fJ)
==================================== ======= ================ ========= ===========
load of the low output               bitline 20.00            1.20      28.80
opposite latch gates, N1 and P1      bitline 13.18            1.20      18.98
drains of N2, P2 and P4              bitline 2.19             1.20      3.15
tail, N1 and N2 sources and N3 drain bitline 5.04             0.75      4.54
bitline held at Vpc - dvin           bitline 50.00            0.05      3.00
winning output's common-mode drop    vdd     35.37            0.40      16.98
CLK gates of N3, P3 and P4           clk     3.88             1.20      5.59
total                                                                   81.04
==================================== ======= ================ ========= ===========

The hand figure and the simulated floor at tt, whole and by supply, are these. A ratio of 2 or more either way would be a fault of the study.

========== ========= ============== ================ =============================== ========================== ==========================
Sigma (mV) Hand (fJ) Simulated (fJ) Simulated / hand Bitlines, hand / simulated (fJ) vdd, hand / simulated (fJ) clk, hand / simulated (fJ)
========== ========= ============== ================ =============================== ========================== ==========================
7          89.6      84.1           0.939            65.2 / 62.7                     18.8 / 17.2                5.6 / 4.1
8          81.0      74.8           0.923            58.5 / 56.5                     17.0 / 14.1                5.6 / 4.1
9          75.2      68.5           0.910            53.9 / 52.2                     15.7 / 12.0                5.6 / 4.1
========== ========= ============== ================ =============================== ========================== ==========================

The hand figure leaves out the crossover current of P1 and P2 during regeneration, the Miller charge of the gate-drain overlaps, and the share of the low output's charge that the tail returns.

Output buffers
--------------

The attempt puts a pair of inverters (nfet_01v8 and pfet_01v8 at 0.15 um) between the latch nodes and the loaded outputs, so that the load is charged from vdd and the latch nodes carry only the latch and the inverter gates. The buffered outputs are low while CLK is low, and outp still rises for a positive input. The wiring is estimated from the rebuilt block's extraction in ``build/extracted/ltsa.spice``. Each net gets the sum of every capacitor that touches it in the extracted netlist, lumped to vss, and a latch node gets the figure of the output it replaces. The buffer outputs get no wiring, which favours the attempt. The estimate for each net is this.

==== ================
Net  Capacitance (fF)
==== ================
bl   0.54
blb  0.54
outp 4.86
outn 4.91
clk  4.48
en   1.86
tail 5.41
foot 6.04
==== ================

The sweep takes inverter sizes of 1, 2 and 4 units on two latches: the rebuilt block of ``sizing/ltsa.toml`` and the floor at 8 mV. The plain latch of each, with the same wiring estimate, is listed first.

====================== ===== ================== ================= ================= ==========
Cell                   Latch Inverters (N/P um) Worst tdec (ps)   Worst energy (fJ) Unmeasured
====================== ===== ================== ================= ================= ==========
ltsa_wired_block       block none               342.8 at ss_hot   178.0 at ff_hot   none
ltsa_buffered_block_x1 block 0.5 / 1            1090.6 at tt_cold 180.5 at ff_hot   ss_cold
ltsa_buffered_block_x2 block 1 / 2              916.5 at ss_cold  187.2 at ff_hot   none
ltsa_buffered_block_x4 block 2 / 4              595.5 at ss_cold  199.9 at ff_hot   none
ltsa_wired_floor       floor none               1793.0 at ss_hot  103.8 at ff_hot   none
ltsa_buffered_floor_x1 floor 0.5 / 1            2116.3 at ss_cold 111.2 at ff_hot   none
ltsa_buffered_floor_x2 floor 1 / 2              1529.8 at ss_cold 117.5 at ff_hot   none
ltsa_buffered_floor_x4 floor 2 / 4              1249.0 at ss_cold 130.7 at ff_hot   none
====================== ===== ================== ================= ================= ==========

The sweep's choice on the rebuilt block is ltsa_buffered_block_x4, the least worst energy among the sizes that meet 400 ps at every corner, or the fastest when none does. Its figures at every corner stand beside the plain block's below, as tdec (ps) / energy (fJ). The signoff run column comes from ``build/signoff/ltsa``. The study deck on the extracted block must agree with it within 1 %, and it shows what the wiring estimate leaves out.

======= ============= ===================== =============== ================================
Corner  Signoff run   Study deck, extracted Plain, estimate Buffered, ltsa_buffered_block_x4
======= ============= ===================== =============== ================================
tt      312.6 / 162.5 312.6 / 162.5         266.7 / 155.0   339.9 / 172.6
tt_cold 281.6 / 154.7 281.6 / 154.7         237.2 / 147.3   438.8 / 164.2
tt_hot  358.1 / 175.9 358.1 / 175.9         311.3 / 168.0   288.3 / 187.3
ss_cold 319.6 / 149.8 319.6 / 149.8         267.5 / 142.6   595.5 / 159.5
ss_hot  395.3 / 168.7 395.3 / 168.7         342.8 / 161.0   346.8 / 179.9
ff_cold 256.9 / 160.2 256.9 / 160.2         215.4 / 152.7   327.6 / 169.2
ff_hot  335.3 / 186.3 335.3 / 186.3         290.4 / 178.0   241.4 / 199.9
======= ============= ===================== =============== ================================

Unmeasured figures
------------------

- ltsa_buffered_block_x1 at ss_cold: no decision reached 0.9 VDD while CLK was high.

Cost
----

The study ran 105 decks in 64 s of wall time and 2.8 core-minutes of ngspice.
