Crossing study
==============

This report was written by ``citsam crossings --report doc/crossings.rst`` at commit b604b61. Do not edit it. Run the command again.

The read and offset benches ran with ``signoff sim`` on the configuration ``signoff/crossings.toml``, which adds the crossing corners to those of the locked specification and is never the sign-off. The skewed corners sf and fs run at −40 C and 125 C, the supply runs 5 % low at ss −40 C and ff 125 C, and ff 125 C at 5 % high is held only against the energy and kickback rows. The passive crossing runs two copies of the extracted netlist with every wiring capacitor, and every wire resistor of an RC netlist, scaled by 0.8 and 1.2, written by ``signoff/scale_wiring.py``, at ss −40 C, ss 125 C and ff 125 C. The offset row takes its 30 fixed samples at Vpc = VDD at each corner, and the read rows the worst of the three measured cycles.

Each figure is the worst over its corner's values, the one nearest the limit. A case fails where a row is missed or the block stops deciding. The energy row is out of reach at every corner of the specification, so its figures are shown and compared but a miss of that row alone fails no case. It stays open in ``signoff/pending`` as ``ltsa:spec:energy``.

Figures at the crossings
------------------------

================ ============================== =========== ========= =========== ============= =======
Case             Conditions                     Offset (mV) tdec (ps) Energy (fJ) Kickback (mV) Verdict
================ ============================== =========== ========= =========== ============= =======
sf_cold          sf, 1.2 V, -40 C, extracted    -23.1       308.6     152.6       12.2          holds
sf_hot           sf, 1.2 V, 125 C, extracted    -22.1       365.9     171.1       20.7          holds
fs_cold          fs, 1.2 V, -40 C, extracted    -23.9       285.2     156.9       23.0          holds
fs_hot           fs, 1.2 V, 125 C, extracted    -24.1       378.0     184.1       29.4          holds
ss_cold_1v14     ss, 1.14 V, -40 C, extracted   -23.2       352.2     132.8       12.4          holds
ff_hot_1v14      ff, 1.14 V, 125 C, extracted   -23.2       354.1     166.6       26.5          holds
ff_hot_1v26      ff, 1.26 V, 125 C, extracted   not held    not held  207.2       29.7          holds
wire_0.8_ss_cold ss, 1.2 V, -40 C, wiring x 0.8 -23.3       303.9     144.9       13.6          holds
wire_0.8_ss_hot  ss, 1.2 V, 125 C, wiring x 0.8 -21.9       378.1     163.6       22.0          holds
wire_0.8_ff_hot  ff, 1.2 V, 125 C, wiring x 0.8 -23.0       319.2     180.9       27.7          holds
wire_1.2_ss_cold ss, 1.2 V, -40 C, wiring x 1.2 -23.3       335.2     154.6       14.5          holds
wire_1.2_ss_hot  ss, 1.2 V, 125 C, wiring x 1.2 -21.9       412.9     173.8       22.9          fails
wire_1.2_ff_hot  ff, 1.2 V, 125 C, wiring x 1.2 -23.2       351.4     191.7       28.5          holds
================ ============================== =========== ========= =========== ============= =======

The plain corner beside each case
---------------------------------

The plain corner is the sign-off corner nearest the case: tt at the same temperature for a skewed corner, the same corner at 1.2 V for a supply case, and the same corner on the extracted netlist for a passive case. A passive case whose decision time and energy both equal its plain corner's would be a fault of the study.

================ ============ =========== ========= =========== ============= ===============
Case             Plain corner Offset (mV) tdec (ps) Energy (fJ) Kickback (mV) tdec change (%)
================ ============ =========== ========= =========== ============= ===============
sf_cold          tt_cold      -23.5       281.6     154.7       17.4          +9.6
sf_hot           tt_hot       -22.0       358.1     175.9       25.5          +2.2
fs_cold          tt_cold      -23.5       281.6     154.7       17.4          +1.3
fs_hot           tt_hot       -22.0       358.1     175.9       25.5          +5.6
ss_cold_1v14     ss_cold      -23.2       319.6     149.8       14.1          +10.2
ff_hot_1v14      ff_hot       -23.1       335.3     186.3       28.1          +5.6
ff_hot_1v26      ff_hot       not held    not held  186.3       28.1          -
wire_0.8_ss_cold ss_cold      -23.2       319.6     149.8       14.1          -4.9
wire_0.8_ss_hot  ss_hot       -21.9       395.3     168.7       22.5          -4.4
wire_0.8_ff_hot  ff_hot       -23.1       335.3     186.3       28.1          -4.8
wire_1.2_ss_cold ss_cold      -23.2       319.6     149.8       14.1          +4.9
wire_1.2_ss_hot  ss_hot       -21.9       395.3     168.7       22.5          +4.4
wire_1.2_ff_hot  ff_hot       -23.1       335.3     186.3       28.1          +4.8
================ ============ =========== ========= =========== ============= ===============

Worst figure of each row
------------------------

============= ============== ====================== ===============
Row           Limit          Worst at the crossings Case
============= ============== ====================== ===============
offset        within ±30 mV  -24.09 mV              fs_hot
decision_time at most 400 ps 412.9 ps               wire_1.2_ss_hot
energy        at most 80 fJ  207.2 fJ               ff_hot_1v26
kickback      at most 30 mV  29.72 mV               ff_hot_1v26
============= ============== ====================== ===============

Failing cases
-------------

Each failing case is listed in ``signoff/pending`` under its own item.

- ``citsam:crossings:wire_1.2_ss_hot``: decision_time 412.9 against at most 400.

Cost
----

The study took 262 s of wall time and 16.9 core-minutes, counting signoff and every ngspice run that it waited for.
