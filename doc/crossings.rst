Crossing study
==============

This report was written by ``citsam crossings --report doc/crossings.rst`` at commit f1ed764. Do not edit it. Run the command again.

The read and offset benches ran with ``signoff sim`` on the configuration ``signoff/crossings.toml``, which adds the crossing corners to those of the locked specification and is never the sign-off. The skewed corners sf and fs run at −40 C and 125 C, the supply runs 5 % low at ss −40 C and ff 125 C, and ff 125 C at 5 % high is held only against the energy and kickback rows. The passive crossing runs two copies of the extracted netlist with every wiring capacitor scaled by 0.8 and 1.2, written by ``signoff/scale_wiring.py``, at ss −40 C, ss 125 C and ff 125 C. The offset row takes its 30 fixed samples at Vpc = VDD at each corner, and the read rows the worse of the two measured cycles.

Each figure is the worst over its corner's values, the one nearest the limit. A case fails where a row is missed or the block stops deciding. The energy row is out of reach at every corner of the specification, so its figures are shown and compared but a miss of that row alone fails no case. It stays open in ``signoff/pending`` as ``ltsa:spec:energy``.

Figures at the crossings
------------------------

================ ============================== =========== ========= =========== ============= =======
Case             Conditions                     Offset (mV) tdec (ps) Energy (fJ) Kickback (mV) Verdict
================ ============================== =========== ========= =========== ============= =======
sf_cold          sf, 1.2 V, -40 C, extracted    -25.3       258.8     137.4       11.1          holds
sf_hot           sf, 1.2 V, 125 C, extracted    -24.5       334.7     154.4       19.6          holds
fs_cold          fs, 1.2 V, -40 C, extracted    -26.2       256.4     143.3       21.9          holds
fs_hot           fs, 1.2 V, 125 C, extracted    -26.2       367.8     169.1       28.3          holds
ss_cold_1v14     ss, 1.14 V, -40 C, extracted   -25.4       317.2     120.8       11.4          holds
ff_hot_1v14      ff, 1.14 V, 125 C, extracted   -25.3       329.0     151.0       25.4          holds
ff_hot_1v26      ff, 1.26 V, 125 C, extracted   not held    not held  187.3       28.6          holds
wire_0.8_ss_cold ss, 1.2 V, -40 C, wiring x 0.8 -25.2       275.6     131.9       12.7          holds
wire_0.8_ss_hot  ss, 1.2 V, 125 C, wiring x 0.8 -24.1       372.8     149.5       21.1          holds
wire_0.8_ff_hot  ff, 1.2 V, 125 C, wiring x 0.8 -25.0       300.1     164.1       26.8          holds
wire_1.2_ss_cold ss, 1.2 V, -40 C, wiring x 1.2 -25.7       289.6     140.5       13.2          holds
wire_1.2_ss_hot  ss, 1.2 V, 125 C, wiring x 1.2 -24.5       389.3     158.3       21.6          holds
wire_1.2_ff_hot  ff, 1.2 V, 125 C, wiring x 1.2 -25.4       312.8     173.3       27.3          holds
================ ============================== =========== ========= =========== ============= =======

The plain corner beside each case
---------------------------------

The plain corner is the sign-off corner nearest the case: tt at the same temperature for a skewed corner, the same corner at 1.2 V for a supply case, and the same corner on the extracted netlist for a passive case. A passive case whose decision time and energy both equal its plain corner's would be a fault of the study.

================ ============ =========== ========= =========== ============= ===============
Case             Plain corner Offset (mV) tdec (ps) Energy (fJ) Kickback (mV) tdec change (%)
================ ============ =========== ========= =========== ============= ===============
sf_cold          tt_cold      -25.7       243.0     140.3       16.3          +6.5
sf_hot           tt_hot       -24.4       336.6     159.9       24.4          -0.6
fs_cold          tt_cold      -25.7       243.0     140.3       16.3          +5.5
fs_hot           tt_hot       -24.4       336.6     159.9       24.4          +9.3
ss_cold_1v14     ss_cold      -25.5       282.5     136.2       12.9          +12.3
ff_hot_1v14      ff_hot       -25.3       306.4     168.6       27.0          +7.4
ff_hot_1v26      ff_hot       not held    not held  168.6       27.0          -
wire_0.8_ss_cold ss_cold      -25.5       282.5     136.2       12.9          -2.5
wire_0.8_ss_hot  ss_hot       -24.3       381.1     154.0       21.4          -2.2
wire_0.8_ff_hot  ff_hot       -25.3       306.4     168.6       27.0          -2.1
wire_1.2_ss_cold ss_cold      -25.5       282.5     136.2       12.9          +2.5
wire_1.2_ss_hot  ss_hot       -24.3       381.1     154.0       21.4          +2.2
wire_1.2_ff_hot  ff_hot       -25.3       306.4     168.6       27.0          +2.1
================ ============ =========== ========= =========== ============= ===============

Worst figure of each row
------------------------

============= ============== ====================== ===============
Row           Limit          Worst at the crossings Case
============= ============== ====================== ===============
offset        within ±30 mV  -26.22 mV              fs_hot
decision_time at most 400 ps 389.3 ps               wire_1.2_ss_hot
energy        at most 80 fJ  187.3 fJ               ff_hot_1v26
kickback      at most 30 mV  28.59 mV               ff_hot_1v26
============= ============== ====================== ===============

Failing cases
-------------

No case fails.

Cost
----

The study took 56 s of wall time and 6.0 core-minutes, counting signoff and every ngspice run that it waited for.
