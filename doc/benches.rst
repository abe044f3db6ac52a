Benches
=======

The benches are plain ngspice decks in ``benches/``. ``signoff`` runs each of
them on the netlist that ``signoff extract`` writes, at every corner that its
rows name, and supplies the models, the temperature, the seed of each sample,
the cell and the parameters of the row (``pc``, ``dvin``, ``cload``,
``cbl``). Each deck instantiates ``ltsa`` as ``xdut`` in the port order
``bl blb outp outn clk en vdd vss`` and prints its figures as
``name = number``. The fit bench is a command, and ``doc/fit.rst`` describes
it.

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - Bench
     - Rows
     - Prints
   * - offset
     - offset, offset_pc07
     - ``offset_mv``
   * - read
     - decision_time, energy, kickback
     - ``tdec_ps``, ``energy_fj``, ``kick_mv`` and ``reset_err_mv`` for each
       measured cycle, and the four terms of the energy
   * - standby
     - leakage
     - ``leak_na``

Offset bench
------------

The bitlines come from two sources. For a bitline differential d, the higher
bitline sits at Vpc and the other at Vpc − \|d\|, the way a cell discharges
one bitline. Each output carries 20 fF. Each decision is one transient that
starts from the sampling state at the operating point, raises CLK after
20 ps with a 50 ps edge, and reads the sign of V(outp) − V(outn) as its mean
over the last 100 ps of a 1 ns window.

The control section first decides at d = −150 mV and at d = +150 mV. It then
halves the bracket twelve times with ``alter`` on both sources between
transients, which leaves it 0.073 mV wide. The bench prints
``offset_mv``, the negated midpoint of the bracket in millivolts. When both
ends of the bracket decide the same way, the offset lies outside it, the bench
prints ``offset: FAIL`` and no figure, and the row fails. The bracket holds the
offsets of the n1_half_width fault, whose 210 samples lay between 32.7 and
80.3 mV in the faults check of the ``signoff run`` that added the benches.

The deck's transient, clock, loads, bracket and steps are those of the wide
Monte Carlo deck of ``citsam/montecarlo.py``, and a test holds the two
together. With a single copy, the deck keeps its bracket in scalars, because
the control language cannot index a vector of length one.

Read bench
----------

Each bitline is ``{cbl}`` to ground, and each output carries ``{cload}``.
CLK has 50 ps edges and is high for 1 ns and low for the CLK-low time of
``sizing/ltsa.toml``, which the build writes to ``build/ltsa/clock.spice`` for
the deck to include. The bench runs five cycles with the input signs
+, +, −, −, + and measures cycles 1, 3 and 5. Cycle 1 starts from the settled
sampling state of the operating point, as the first read after any idle time
does. Cycles 3 and 5 each follow a decision of the other sign. Each row takes
the worst of the three. A cycle runs as follows, with t the time from the
start of the CLK fall.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Time
     - Phase
   * - 100 ps to half the CLK-low time
     - Both bitlines are precharged to Vpc through 100 Ω switches. The
       outputs reset through P3 and P4.
   * - from 50 ps later to the CLK rise
     - A 100 Ω switch holds the low bitline (blb for +, bl for −) at
       Vpc − ``{dvin}`` from a source, as a bit cell does while its word line
       is open. The high bitline stays on its precharge switch.
   * - CLK rise to CLK fall
     - Both bitlines float. The latch decides.

The high bitline stays precharged until CLK rises because a floating high
bitline drooped by about 2 mV during the hold, through the latch's own
coupling as the low output followed its bitline down. The input check below
then rejected every cycle.

Three checks guard every figure. If one fails, the bench prints
``read: FAIL`` with the check's words and no figure, and the rows fail.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Check
     - Fails when
   * - input
     - V(bl) − V(blb) at any CLK rise differs from ±dvin by more than 0.5 mV
   * - reset
     - V(outp) − V(outn) at the CLK rise of cycle 5 (+ after −) and of cycle 2
       (+ after +) differ by more than 1 mV, or those of cycle 3 (− after +)
       and cycle 4 (− after −)
   * - decision
     - V(outp) − V(outn) 10 ps before CLK falls has the wrong sign in any
       cycle

The figures of each measured cycle are below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - ``tdec_ps``
     - From CLK crossing 0.5 VDD to \|V(outp) − V(outn)\| reaching 0.9 VDD
   * - ``energy_fj``
     - VDD times the charge that vdd, clk, en and both precharge sources
       deliver over the cycle, from the start of one CLK fall to the next,
       counting only the intervals in which a source's current flows out of
       it. Cycle 1 runs from the operating point, so it holds no reset of an
       earlier decision and no bitline restore. The sink is not counted. It is the sum of ``energy_vdd_fj``,
       ``energy_clk_fj``, ``energy_en_fj`` and ``energy_bl_fj``.
   * - ``kick_mv``
     - The largest excursion of either bitline from its value when CLK
       crosses 0.1 VDD, up to the CLK fall
   * - ``reset_err_mv``
     - V(outp) − V(outn) less V(bl) − V(blb) at the CLK rise, the part of the
       input that the outputs do not carry

The CLK-low time
~~~~~~~~~~~~~~~~

The reset check sets the CLK-low time. The read bench ran on the extracted
block at all seven corners with ``signoff sim signoff/ltsa.toml read`` and
``build/ltsa/clock.spice`` set to each time in turn. At 3.0 ns, the time of the
first sizing file, every corner failed the input check or the reset check,
and the reset difference reached 78.6 mV at tt. From 5.0 ns up, the largest difference of the reset check came at ss,
125 C.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - CLK-low time (ns)
     - Reset difference at ss, 125 C (mV)
     - Corners that fail the reset check
   * - 5.0
     - 16.8
     - all but ff, −40 C
   * - 6.0
     - 4.19
     - ss at both temperatures
   * - 7.0
     - 1.05
     - ss, 125 C
   * - 7.5
     - 0.53
     - none
   * - 8.0
     - 0.27
     - none

The starting sizing therefore held 7.5 ns, the least time on a 0.5 ns grid
that passes at every corner. The sizing that the search chose holds 9 ns,
the CLK-low time of its trial, which passed the reset check at the search's
four read corners. The least time that passes for that sizing was not looked
for again, so 9 ns is not yet known to be the minimum that the datasheet is
to publish. The difference falls with the whole CLK-low time and hardly with
how it is split between precharge and hold, so the low output's recharge is
not the only slow part. A split with a 1.5 ns or 2 ns hold gave the same
1.0 mV at 7.0 ns.

Standby bench
-------------

EN and CLK are low and both bitlines sit at VDD. The bench runs an operating
point and prints ``leak_na``, the sum of the currents that vdd, en, clk, bl and
blb deliver, counting each source only when its current flows out of it.

Known-answer cases
------------------

``tests/test_benches.py`` runs each bench through ngspice on stand-in cells in
``tests/cases/``, composed the way ``signoff`` composes a run. The stand-in
latch samples V(bl) − V(blb) plus a set offset when CLK rises, drives its
outputs towards the decision 200 ps later through an ideal delay line, and
draws no current from its supplies.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Stand-in
     - Requires
   * - offset of +7 mV and of −7 mV
     - ``offset_mv`` within 0.2 mV, with its sign
   * - offset of +7 mV, in the read bench
     - ``tdec_ps`` within 5 ps of 221.8 ps for both signs. That is the delay
       line's 200 ps, and 44.8 ps of the 50 ps edge to reach 0.9 VDD from
       50 mV, less the 25 ps to CLK's midpoint, and 2 ps of lag in the
       stand-in's 100 Ω output resistors. No kick and no reset error.
   * - offset of +149 mV and of +151 mV
     - a figure just inside the bracket and a failed measure just outside it
   * - offset of +200 mV
     - a failed measure
   * - capacitors, 10 fF from clk to vss, 3 fF from clk to vdd, 5 fF from each
       bitline to vss
     - within 5 % of the hand figures, 18.72 fJ of CLK (13 fF times VDD²),
       4.32 fJ of vdd (3 fF times VDD², charged on each CLK fall), 3.30 fJ of
       bitline (55 fF times dvin times VDD) and 26.34 fJ in all. An integral
       of v·i would credit the CLK fall and give nothing for CLK.
   * - outputs reset through 10 kΩ
     - figures at a CLK-low time of 3 ns and a failed reset check at 1 ns
   * - outputs that keep 0.45 mV and 0.55 mV of the previous decision
     - figures at a reset difference of 0.9 mV and a failed reset check at
       1.1 mV
   * - 20 pF on each bitline
     - a failed input check
   * - 20.4 kΩ and 16.6 kΩ from each bitline to vdd
     - figures with the input 0.45 mV short of dvin and a failed input check
       at 0.56 mV short
   * - decisions the wrong way
     - a failed decision check
   * - resistors drawing 1 nA from vdd to vss, 1 nA from vdd into en and
       0.5 nA from each bitline
     - ``leak_na`` of 3.0 nA, where en's inflow earns nothing

The kickback against a hand estimate
------------------------------------

At tt and 27 C the read bench gives a kick of 12.6 mV in cycle 3, on blb, the
high bitline, and 12.1 mV in cycle 5 on bl. Both bitlines move up when CLK
rises, the high one from 1.2019 V to 1.2145 V and the low one by 11 mV.

``doc/studies/pass_device_charge.sp`` prints P3's gate capacitance at the
operating point, with source and drain at 1.2 V, before and after CLK rises.
It is run as below.

.. code-block:: sh

   mkdir -p /tmp/pass_device_charge
   printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > /tmp/pass_device_charge/.spiceinit
   cp doc/studies/pass_device_charge.sp /tmp/pass_device_charge/
   (cd /tmp/pass_device_charge && ngspice -b pass_device_charge.sp)

With CLK high only the overlap remains, 0.010 fF to the source (the model's
cgso of 2·10⁻¹¹ F/m times 0.6 um gives 0.012 fF). With CLK low, the gate
couples 0.81 fF to the source side, and the threshold is 0.284 V.

The estimate from P3's overlap and the clock swing is
0.012 fF × 1.2 V / 50 fF = 0.29 mV, about a fortieth of the measured kick.
That comparison fails the factor of 1.5 that it was meant to meet. The kick
comes instead from the channel charge that P3 gives up as it turns off. While
CLK rises by 1.2 − 0.284 = 0.92 V before P3 turns off, the source side takes
0.81 fF × 0.92 V = 0.75 fC, which lifts 50 fF by 15 mV. The measured
12.6 mV is 0.84 times that estimate.

Results on the starting block
-----------------------------

These figures come from ``signoff run signoff/ltsa.toml`` of the commit that
added the benches, with the CLK-low time at 7.5 ns. Offsets are over the
offset row's samples, and the read figures are cycle 3 then cycle 5.

.. list-table::
   :header-rows: 1
   :widths: 11 15 15 15 15 15 14

   * - Corner
     - \|mean\| + 3 sigma at VDD, 30 samples (mV)
     - \|mean\| + 3 sigma at 0.7 VDD, 20 samples (mV)
     - tdec (ps)
     - Energy (fJ)
     - Kick (mV)
     - reset_err (mV)
   * - tt 27 C
     - 22.68
     - 21.27
     - 358.8, 362.5
     - 133.8, 134.0
     - 12.6, 12.1
     - −0.47, +0.47
   * - tt −40 C
     - 22.85
     - 20.43
     - 315.2, 319.0
     - 128.1, 128.3
     - 10.4, 9.9
     - −0.30, +0.31
   * - tt 125 C
     - 22.02
     - 29.58
     - 426.5, 430.0
     - 143.3, 143.6
     - 15.5, 15.0
     - +0.19, −0.19
   * - ss −40 C
     - 22.89
     - 22.66
     - 369.8, 374.8
     - 125.3, 125.5
     - 8.1, 7.6
     - −0.17, +0.18
   * - ss 125 C
     - 22.19
     - 27.20
     - 483.0, 487.5
     - 139.0, 139.2
     - 13.4, 12.9
     - −0.33, +0.33
   * - ff −40 C
     - 22.96
     - 19.81
     - 276.2, 279.2
     - 130.8, 131.0
     - 12.8, 12.3
     - −0.26, +0.27
   * - ff 125 C
     - 22.40
     - 28.19
     - 386.4, 389.3
     - 148.7, 149.0
     - 17.2, 16.7
     - +2.71, −2.71

Rows offset and kickback are met. decision_time fails at tt and ss at 125 C,
worst at ss, 125 C with 487.5 ps, and energy fails at every corner, worst at
ff, 125 C with 149.0 fJ. At ff, 125 C the outputs carry 2.7 mV less than
the input, as the low output sits above its bitline while P2 leaks. Of the
149 fJ there, the precharge sources deliver 84.3 fJ, vdd 42.8 fJ, CLK 20.7 fJ
and en 1.2 fJ. The standby bench gives 2.30 nA at ff, 125 C and 0.02 to
0.89 nA at the other corners.
