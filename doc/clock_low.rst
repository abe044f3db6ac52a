Least CLK-low time
==================

This report was written by ``citsam clock-low --report doc/clock_low.rst`` at commit d756bf7. Do not edit it. Run the command again.

The read bench of the signoff run in ``build/signoff/ltsa`` ran again at every corner of row decision_time on its RC netlist, with its CLK-low time bisected to 50 ps between 200 ps and the sign-off's 9000 ps. At 9000 ps each corner's deck repeats the signoff run's decision times. A time passes when every check of the bench holds and all five decisions are right. The erase check compares the latch at the CLK rise of cycle 5 with that of cycle 2, and of cycle 4 with that of cycle 3, and fails above 1 mV.

No corner's bound was the bitline arrival check, so every figure is the block's, from the read bench as it is.

======= ================== ========================== ================================ =========== ====
Corner  Least CLK-low (ps) Bounded by                 Worst erase comparison below it  Bench bound Runs
======= ================== ========================== ================================ =========== ====
tt      4180               the erase check at 4150 ps cycle 4 against cycle 3, 1.04 mV no          10
tt_cold 3920               the erase check at 3880 ps cycle 4 against cycle 3, 1.05 mV no          10
tt_hot  4640               the erase check at 4600 ps cycle 4 against cycle 3, 1.01 mV no          10
ss_cold 4780               the erase check at 4740 ps cycle 4 against cycle 3, 1.07 mV no          10
ss_hot  5250               the erase check at 5220 ps cycle 4 against cycle 3, 1.05 mV no          10
ff_cold 3360               the erase check at 3320 ps cycle 4 against cycle 3, 1.08 mV no          10
ff_hot  4120               the erase check at 4080 ps cycle 4 against cycle 3, 1.03 mV no          10
======= ================== ========================== ================================ =========== ====

The bitline arrival check failed first at 200 and 2400 ps at tt, 200 and 2400 ps at tt_cold, 200 ps at tt_hot, 200 ps at ss_cold, 200 ps at ss_hot, 200 ps at ff_cold and 200 and 2400 ps at ff_hot. Each of those times lies below a probe that failed the erase check, so the arrival check bounds no figure.

The least CLK-low time of the block is 5250 ps, at ss_hot. The sign-off runs the read bench with 9000 ps.

Hand calculation
----------------

At tt, the low output is recharged from its bitline through P3 alone, while P1 and P2 hold the high output. Taken as one RC from a full swing of 1.2 V to the erase check's 1 mV, the time is R·C·ln(1.2 V / 1 mV). R is P3's on-resistance in its linear region, from one operating point of the device alone with its gate at 0 V, its source and body at VDD and its drain 10 mV below, 8.13 kΩ. C is the total on outp.

======================================= =====
Part of C                               fF
======================================= =====
load on outp                            20.00
wiring of outp in the extracted netlist 4.86
gates of N2 and P2                      21.99
drains of N1, P1 and P3                 3.30
total                                   50.15
======================================= =====

The hand figure is 2889 ps against 4180 ps measured at tt, a ratio of 1.45. The two agree within a factor of 2. The hand figure leaves out the falling edge of CLK, the 100 ps after CLK falls before the bench's switch holds the bitline, and the time that P3 spends in saturation at the start of the swing, and each of them lengthens the measured time.

The study took 82 s of wall time and 271 core-seconds of ngspice with 8 workers.
