Crossing study
==============

This report was written by ``citsam crossings --report doc/crossings.rst`` at commit 17c679c. Do not edit it. Run the command again.

The read and offset benches ran with ``signoff sim`` on the configuration ``signoff/crossings.toml``, which adds the crossing corners to those of the locked specification and is never the sign-off. The skewed corners sf and fs run at −40 C and 125 C, the supply runs 5 % low at ss −40 C and ff 125 C, and ff 125 C at 5 % high is held only against the energy and kickback rows. The passive crossing runs two copies of the extracted netlist with every wiring capacitor, and every wire resistor of an RC netlist, scaled by 0.8 and 1.2, written by ``signoff/scale_wiring.py``, at ss −40 C, ss 125 C and ff 125 C. The offset row takes its 30 fixed samples at Vpc = VDD at each corner, and the read rows the worse of the two measured cycles.

Each figure is the worst over its corner's values, the one nearest the limit. A case fails where a row is missed or the block stops deciding. The energy row is out of reach at every corner of the specification, so its figures are shown and compared but a miss of that row alone fails no case. It stays open in ``signoff/pending`` as ``ltsa:spec:energy``.

Figures at the crossings
------------------------

================ ============================== =========== ========= =========== ============= =======
Case             Conditions                     Offset (mV) tdec (ps) Energy (fJ) Kickback (mV) Verdict
================ ============================== =========== ========= =========== ============= =======
sf_cold          sf, 1.2 V, -40 C, extracted    -27.7       295.5     153.4       11.9          holds
sf_hot           sf, 1.2 V, 125 C, extracted    -26.4       364.3     172.1       20.4          holds
fs_cold          fs, 1.2 V, -40 C, extracted    -28.3       282.7     157.9       22.7          holds
fs_hot           fs, 1.2 V, 125 C, extracted    -28.4       386.1     184.9       29.1          holds
ss_cold_1v14     ss, 1.14 V, -40 C, extracted   -27.3       340.9     133.7       12.2          holds
ff_hot_1v14      ff, 1.14 V, 125 C, extracted   -27.6       357.9     167.1       26.2          holds
ff_hot_1v26      ff, 1.26 V, 125 C, extracted   not held    not held  207.6       29.5          holds
wire_0.8_ss_cold ss, 1.2 V, -40 C, wiring x 0.8 -27.4       294.9     145.7       13.4          holds
wire_0.8_ss_hot  ss, 1.2 V, 125 C, wiring x 0.8 -26.1       379.5     164.7       21.8          holds
wire_0.8_ff_hot  ff, 1.2 V, 125 C, wiring x 0.8 -27.5       321.9     181.1       27.5          holds
wire_1.2_ss_cold ss, 1.2 V, -40 C, wiring x 1.2 -27.6       326.3     155.8       14.2          holds
wire_1.2_ss_hot  ss, 1.2 V, 125 C, wiring x 1.2 -26.1       414.3     175.4       22.6          fails
wire_1.2_ff_hot  ff, 1.2 V, 125 C, wiring x 1.2 -27.7       354.7     192.4       28.2          holds
================ ============================== =========== ========= =========== ============= =======

The plain corner beside each case
---------------------------------

The plain corner is the sign-off corner nearest the case: tt at the same temperature for a skewed corner, the same corner at 1.2 V for a supply case, and the same corner on the extracted netlist for a passive case. A passive case whose decision time and energy both equal its plain corner's would be a fault of the study.

================ ============ =========== ========= =========== ============= ===============
Case             Plain corner Offset (mV) tdec (ps) Energy (fJ) Kickback (mV) tdec change (%)
================ ============ =========== ========= =========== ============= ===============
sf_cold          tt_cold      -27.9       275.1     155.7       17.2          +7.4
sf_hot           tt_hot       -26.3       360.4     176.9       25.2          +1.1
fs_cold          tt_cold      -27.9       275.1     155.7       17.2          +2.8
fs_hot           tt_hot       -26.3       360.4     176.9       25.2          +7.1
ss_cold_1v14     ss_cold      -27.5       310.4     150.8       13.8          +9.8
ff_hot_1v14      ff_hot       -27.7       338.2     186.8       27.9          +5.8
ff_hot_1v26      ff_hot       not held    not held  186.8       27.9          -
wire_0.8_ss_cold ss_cold      -27.5       310.4     150.8       13.8          -5.0
wire_0.8_ss_hot  ss_hot       -26.1       396.5     170.0       22.2          -4.3
wire_0.8_ff_hot  ff_hot       -27.7       338.2     186.8       27.9          -4.8
wire_1.2_ss_cold ss_cold      -27.5       310.4     150.8       13.8          +5.1
wire_1.2_ss_hot  ss_hot       -26.1       396.5     170.0       22.2          +4.5
wire_1.2_ff_hot  ff_hot       -27.7       338.2     186.8       27.9          +4.9
================ ============ =========== ========= =========== ============= ===============

Worst figure of each row
------------------------

============= ============== ====================== ===============
Row           Limit          Worst at the crossings Case
============= ============== ====================== ===============
offset        within ±30 mV  -28.43 mV              fs_hot
decision_time at most 400 ps 414.3 ps               wire_1.2_ss_hot
energy        at most 80 fJ  207.6 fJ               ff_hot_1v26
kickback      at most 30 mV  29.48 mV               ff_hot_1v26
============= ============== ====================== ===============

Failing cases
-------------

Each failing case is listed in ``signoff/pending`` under its own item.

- ``citsam:crossings:wire_1.2_ss_hot``: decision_time 414.3 against at most 400.

Cost
----

The study took 86 s of wall time and 10.1 core-minutes, counting signoff and every ngspice run that it waited for.
