Design review findings
======================

The table below lists findings 1 to 29 of *Design review of the
sense amplifier plan*. Findings 1 to 10 examined the plan before any design
work began, findings 11 to 15 come from its review of the first drawn block
and of the sizing search on extracted candidates, and findings 16 to 29 from
its review of the offset bound, the energy floor, the hand-over views and the
closing studies. Findings 25, 28 and 29 concern the current-latch variant and
are added with it. For each finding it gives the failing case, the fix that
the plan took, and the test or run that covers it in this repository. Where
that test or run is not built yet, the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 26 22

   * - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - 1\. Energy row fails at the first starting sizing
     - high
     - With two identical cycles and a full reset, the first sizing drew 79 to
       107 fJ over the seven corners against the 80 fJ of the energy row. The
       recharge of about 43 fF of low output from its bitline costs about
       63 fJ by itself, more than the plan's estimate, which left out the
       junctions.
     - Energy against decision time is named as the binding trade. A new
       starting sizing sits at the edge of both rows, and the sizing search
       holds energy at ff, 125 C and decision time at ss, 125 C as hard
       constraints and reports the Pareto front when no trial meets both.
     - Covered. The read bench measures energy and decision_time at seven
       corners in ``signoff run``. Two studies under a model sigma of 7.0 mV,
       in ``doc/search.rst`` and ``doc/attempts/search_energy.rst``, met
       neither row together with the offset target and the area row, and
       ``doc/attempts/energy.rst`` records the levers tried one at a time.
       The locked specification marks the energy row out of reach. Under the
       revised offset bound of 8.0 mV, the study in
       ``doc/search_offset_bound.rst`` found four trials that meet
       decision_time with every other row but energy. The block is rebuilt at
       the least-area one, and in the ``make test`` run of commit a765fa0,
       which rebuilt it, it reads 214.7 to 381.1 ps and 136.2 to 168.6 fJ over the
       seven corners. The energy row stays in ``signoff/pending``.
   * - 2\. Output reset through P3/P4 lets the cycle length fake rows 2 and 3
     - high
     - The low output recharges through P3 or P4 in 4.1 to 5.3 ns. With a
       6 ns period at tt, the next cycle began with 139 mV left at the latch,
       and decision_time read 184 ps instead of 252 ps and energy 69 fJ
       instead of 85 fJ.
     - The read bench alternates the input sign and fails the measure when
       V(outp) − V(outn) at the CLK rise is more than 1 mV from the input.
       The CLK-low time comes from the sizing file and is published as a
       minimum. The sizing search includes the reset.
     - Covered. The read bench alternates the input sign, and its reset
       check compares the latch at the CLK rise after decisions of either
       sign, as finding 13 revised it. ``tests/test_benches.py`` runs a
       stand-in whose outputs reset through 10 kΩ, which passes at a CLK-low
       time of 3 ns and fails at 1 ns, and stand-ins that keep 0.45 mV and
       0.55 mV of the previous decision on either side of the 1 mV limit. On
       the extracted block the reset check failed at ss, 125 C up to 7.0 ns,
       and the sizing file now holds 7.5 ns.
   * - 3\. The read bench did not apply 50 mV to the latch
     - medium
     - A sink sized as cbl·dvin left 31 to 34 mV on the bitlines and 20 to
       25 mV at the outputs, because P3 and P4 share the charge with the
       output nodes. decision_time at ss, 125 C then read 392 ps for a
       weaker input than the row states.
     - The sink stops through a voltage-controlled switch at Vpc − dvin, and
       the outputs settle before CLK rises. The reset check also catches an
       input that has not arrived.
     - Covered. A 100 Ω switch holds the low bitline at Vpc − dvin from a
       source until CLK rises. ``tests/test_benches.py`` has stand-ins whose
       bitline leaks leave the input 0.45 mV short of dvin, which passes, and
       0.56 mV short, which fails, and one with 20 pF on each bitline, which
       fails. The known-answer cases are listed in ``doc/benches.rst``.
   * - 4\. Pass-device mismatch uses up the margin of row 6 at 0.7 VDD
     - medium
     - At 0.55/0.35, P3 and P4 have a sigma(ΔVt) of about 35 mV and move the
       trip point by about 0.1 mV per mV near 0.7 VDD. That leaves 2 to
       3.4 mV of offset outside the two-term model, and puts sigma_model and
       sigma_ratio between −3 % and −11 %.
     - Row 6 with margin is a constraint of the sizing search, and the P3/P4
       area is free. The model keeps the form of the specification.
     - Partly covered. The fit bench measures sigma_model and sigma_ratio at
       seven corners and four levels in ``signoff run``. On the starting
       block, in the run of the commit that added the bench, the worst were
       −4.3 % for sigma_model and −3.0 % for sigma_ratio, both at ss, 125 C
       and 0.7 VDD, where the model left an rms error of 2.5 mV in
       ``doc/fit.rst``. The sizing search holds row 6 with a margin of 5 %,
       half the limit, on the fit of 50 samples at ss at −40 C and 125 C and
       at VDD and 0.7 VDD, and ranges P3 and P4 freely from 0.42/0.35 to
       1.5/0.7.
   * - 5\. CI would run past 60 minutes
     - high
     - A 100-copy wide deck of extracted copies took 59 s of CPU, 52 s of it
       setup, so the fit runs cost about 70 core-minutes before the vtp_sign
       fault repeats them. The whole run came to about 100 minutes on
       2 cores.
     - The fit bench simulates the four levels of a corner and seed in one
       ngspice process and caches each copy's results under ``build/cache/``
       by the SHA-256 of the deck text. Extracted decks hold 25 copies, N3
       and N4 use few wide fingers, and offset_pc07 takes 20 samples. The
       budget is about 94 core-minutes.
     - The CI time recorded in the notes of each landing, first recorded by
       the first landing. In the run of the commit that added the fit bench,
       each corner and seed simulated six decks of 25 copies and read the
       other eighteen from the cache, for 98 to 224 core-seconds, and the
       fit bench took 32 core-minutes in all. The vtp_sign fault read every
       deck from the cache. With every bench built, ``.ci/run`` on a clean
       clone of commit c08430f took 673 s for ``make test`` on 8 cores, of
       which the spec group of ``signoff run`` took 521 s and the faults
       108 s.
   * - 6\. Sizing to the mean sigma ignores the 30-sample figure
     - high
     - The offset row judges \|mean\| + 3 sigma of 30 fixed samples, whose
       sigma scatters by about 13 %. A true sigma of 9 mV fails with a
       probability of 0.29, and 7.6 mV with a 3 mV mean fails with 0.09.
     - The sizing aims at a true sigma of 7.0 mV or less and a mean of 2 mV
       or less at every corner, about 1.2 um² per input device, which fails
       with a probability below 0.01.
     - Covered, under the revised bound of findings 17 and 21. The sizing
       aimed first at a model sigma of 7.0 mV, and that margin held the
       decision_time row out. The search now holds a model sigma of 8.0 mV
       or less and a \|c\| of 2 mV or less at VDD at ss at −40 C and 125 C
       as hard filters, and ``citsam confirm`` draws 400 samples at every
       corner and prints the probability that the offset row's 30 samples
       fail. ``tests/test_fit.py`` checks the draw of
       ``model.row_failure_probability`` against the review's 0.29 and 0.09.
       It gives 0.011 for 7.0 mV with a 2 mV mean, slightly above the plan's
       "below 0.01".
   * - 7\. The planned input-pair order gives a systematic offset
     - high
     - In the row "dummy, N1, N2, N2, N1, dummy", outp owns both end drains
       and outn only the centre one. The nominal offset was 4.7 to 14 mV,
       1 fF on outp moved it by about 6 mV, and a dummy on an outp diffusion
       failed LVS.
     - Eight fingers in the order N1 N1 N2 N2 N2 N2 N1 N1, with end dummies
       on tail and their gates on vss. An own check fails when outp and outn
       differ by more than 0.2 fF of extracted capacitance.
     - Covered. The layout draws the row in that order, and ties each
       dummy's gate to tail as well, not to vss, because LVS drops only a
       device whose gate, drain and source are joined, and a gate on vss
       would leave a real gate capacitance between vss and tail.
       ``citsam check-symmetry`` sums every capacitor on outp and on outn in
       the netlist that ``signoff extract`` writes, and fails when the totals
       differ by more than 0.2 fF. ``make check-layout`` on the built block
       reports 4.551 fF on outp and 4.586 fF on outn. The unbalanced_outputs
       fault adds 0.98 fF to outp, and the faults check of ``signoff run``
       shows the symmetry check failing on it. The section on the
       symmetry check below compares that figure with the kit's constants.
   * - 8\. The area budget leaves no room for routing
     - medium
     - Stacking the input pair with island dummies and its ring, N3 and N4,
       and the n-well with its ring made 5.41 × 14.42 um, which is 78 um²
       and left 2 um² of the 80 um² row for rails, routing and pins.
     - The input-pair row of finding 7, N3 and N4 beside its ring, and an
       area budget for each part.
     - Covered. The area row of ``signoff run signoff/ltsa.toml`` reports
       73.0 um² for the bounding box, implants included, and the row is met.
       ``citsam check-layout`` shows that this layout holds the row of
       finding 7, with a dummy of the same length 0.280 um beyond each end
       and an unbroken p+ tap ring around it. The layout draws P1 and P2 in
       two fingers each so that the n-well fits its share. The sizing search
       takes each trial's area from the bounding box of the generator's GDS,
       and ``citsam check-search`` in ``make test`` fails when the chosen
       trial's area differs from the one that ``signoff run`` reports.
   * - 9\. sigma_ratio on 50 fresh samples scatters too much
     - medium
     - At 0.7 VDD, with 50 training and 50 fresh samples, the fresh
       sigma_ratio had a standard deviation of 4.2 %. Each item fell outside
       ±10 % with a probability of about 0.025, so one of twelve items failed
       with about 0.27.
     - sigma_ratio is taken on at least 100 training samples, where it equals
       sqrt(R²) − 1 for least squares. sigma_model, the form that sees the
       sign, is taken on at least 50 fresh samples.
     - Covered. ``tests/test_fit.py`` checks sigma_ratio = sqrt(R²) − 1 on
       the training samples, and that a flipped b fails sigma_model on fresh
       samples while it leaves sigma_ratio unchanged. The fit bench takes 100
       training and 50 fresh samples at each corner, level and seed.
   * - 10\. The magnitude of vth folds PMOS thresholds at ff, 125 C
     - medium
     - At ff and 125 C, ngspice reports pfet_01v8_lvt thresholds of
       +0.025 V at 5/0.35 and −0.031 to −0.042 V at 1 to 3 um. Taking
       magnitudes flips Diff(Vtp) there, and b came out near −1.2 at
       0.7 VDD against a positive b at the other corners.
     - Thresholds keep the sign that ngspice reports, and
       Diff(Vtp) = vth(P2) − vth(P1).
     - Covered. ``tests/test_montecarlo.py`` reads a result whose PMOS
       thresholds are negative and requires Diff(Vtp) = +8 mV, where
       magnitudes would give −8 mV. In the run of the commit that added the
       fit bench, b at ff, 125 C and 0.7 VDD came out at 0.63 and 0.62 for
       the two seeds, positive like every other corner.
   * - 11\. Rows 2 and 3 both fail on the extracted starting sizing
     - high
     - A first estimate timed only the falling output and started the latch
       from an uncharged tail. With the plan's measure and a settled input,
       tdec was 371 ps at tt and 501 ps at ss, 125 C, and energy 100 to
       120 fJ at all seven corners.
     - The plan states the measured table and names both rows as failing at
       the starting sizing. No limit or measure is eased.
     - Covered for the measure. On the starting block the read bench gave
       359 to 363 ps at tt and 487.5 ps at ss, 125 C, and 125 to 149 fJ. The
       energy is higher than the review's, and its vdd term of 32 fJ at tt
       is more than twice the review's 14 fJ. That difference was not traced.
       The decision_time row is met on the block rebuilt under the offset
       bound of finding 21, as finding 1 records, and the energy row stays
       out of reach.
   * - 12\. CLK energy was defined two ways
     - high
     - On one run, VDD times the charge that CLK delivers gave 19 fJ and the
       integral of v·i of the ideal CLK source 2.2 fJ, so the same block read
       96 fJ by one rule and 79 fJ by the other.
     - energy_fj is VDD times the charge that each supplying source
       delivers, counting only outflowing current.
     - Covered. On a stand-in with 13 fF on clk, the read bench's CLK term is
       18.73 fJ against 18.72 fJ for 13 fF times VDD², and the vdd term, which
       charges 3 fF from clk to vdd on each CLK fall, is 4.28 fJ against
       4.32 fJ. On the extracted block CLK delivers 17.5 to 20.7 fJ a cycle.
   * - 13\. At ff 125 C the latch raises the low bitline while sampling
     - high
     - With the pfet_01v8_lvt threshold near zero, P2 leaks and held outn
       2.95 mV above blb. With blb floating, the latch saw 38 mV, and a reset
       check against the input failed for every candidate there.
     - The sink holds the low bitline until CLK rises, the input check allows
       0.5 mV, the reset check compares decisions of either sign, and the
       static error is printed as reset_err_mv.
     - Covered. At ff, 125 C the read bench prints reset_err_mv of +2.71 and
       −2.71 mV for the two signs and passes its checks. The stand-ins of
       findings 2 and 3 fail the checks as they should.
   * - 14\. Many candidates of the search cannot be drawn or simulated
     - medium
     - Fingers under 0.42 um have no model, two fingers a device give the row
       N1 N2 N2 N1, an odd count has no mirrored row, and Optuna stops on the
       first exception.
     - Finger width of 0.42 um or more, N1 and N2 in multiples of four, and
       every failure an infeasible trial with its reason.
     - Covered. The search samples finger widths from 0.42 um, N1 and N2 in
       4 or 8 fingers, and P1 and P2, N3 and N4 in even counts. A candidate
       that the sizing file refuses, that the generator cannot draw, that
       fails DRC, LVS or an own layout check, or whose read bench fails ends
       as an infeasible trial with its reason, and ``tests/test_search.py``
       runs a study whose first two candidates have fingers of 0.3 and
       0.41 um, both of which end so while the study goes on. The four
       corners of the range in ``tests/cases/sizing_range_*.toml`` failed DRC
       or LVS on the first generator, and pass on the mended one in a run of
       ``make range`` at commit 63f32f9. The search found two more sizings inside the range that the
       generator drew wrong, blb shorted to clk and a metal1 spacing error,
       kept as ``tests/cases/sizing_blb_clk_short.toml`` and
       ``sizing_m1_spacing.toml``. In that run both pass DRC and LVS but
       fail the symmetry check by 0.30 and 0.25 fF, because the foot row then sits
       under the pmos row. Such a candidate ends as infeasible at the
       symmetry check.
   * - 15\. Trials on their own extraction are not the signed-off figures
     - medium
     - Other extractions differ from ``signoff extract`` by more than 5 %,
       which is 4 fJ at the energy row, and a candidate with a spacing error
       is smaller and wins on area.
     - Each trial runs ``signoff run --only drc`` and ``signoff extract`` in
       its own run folder, and a DRC error or LVS mismatch is an infeasible
       trial.
     - Covered. Each trial runs ``signoff run --only drc,lvs`` and
       ``signoff extract`` in a run folder of its own and simulates the read
       bench with ``signoff sim`` on that netlist. ``citsam check-search`` in
       ``make test`` compares the chosen trial's recorded tdec and energy with
       the worse cycle that ``signoff run`` simulated at each corner, within
       1 %, and ``tests/test_agreement.py`` holds cases just past 1 % either
       way.
   * - 16\. A met row could be moved into the pending list
     - high
     - The locked list held ``ltsa:*``. After a layout change redrew the
       offset row's 30 samples, a pending row for that met row passed
       ``signoff lock``, the verdict stayed SIGNOFF OPEN, and CI passed with
       a met row missed.
     - The locked list names only the items that are not met, and a layout
       change runs the offset row in a scratch copy before it lands.
     - Covered. ``signoff/pending`` holds only rows of the locked list, and
       the lock check of every ``signoff run`` compares them. The block of
       trial 158 ran the offset row in a scratch copy under
       ``citsam size --confirm`` before it was committed at a765fa0, and read
       26.40 mV at its worst corner, ff_cold, as
       ``doc/search_offset_bound.rst`` records.
   * - 17\. The confirming run did not confirm the odds that the plan quoted
     - high
     - \|mean\| + 3 × 1.062 × s ≤ 30 mV admits a sample sigma up to 8.6 mV
       at a 2 mV mean. A block at 8.8 mV and zero mean passed that check with
       a probability of 0.94 and fails a fresh 30-sample draw with 0.24.
     - The confirming run prints the block's own probability of failing a
       fresh 30-sample draw, and the choice stands only where it is 0.15 or
       less at every corner.
     - Covered. ``citsam confirm`` runs 400 wide Monte Carlo samples at
       Vpc = VDD at every corner and fails when the bound figure exceeds
       30 mV or the probability exceeds 0.15. The probability is an integral
       over the chi-square law of the sample sigma, and
       ``tests/test_confirm.py`` compares it with a direct draw of 200,000
       sets (0.1160 against 0.1165 at a 2 mV mean and 8.0 mV), and the factor 1.062 with
       a chi-square quantile. It also holds cases just past 30 mV and just
       past 0.15, corners in both orders for the worst, and missing and
       garbled sample files. ``make test`` runs the command on the block,
       and ``doc/confirm.rst`` reports it. On the block of trial 158 the
       greatest probability there is 0.105, at ff_cold. The 200 samples of
       ``doc/fit.rst``, with other seeds, read a sigma 5.6 % higher at that
       corner and a probability of 0.208, so the block sits close to the
       0.15 bound.
   * - 18\. The choice rule never used area, and could trade away the offset bound
     - medium
     - With energy out of reach every trial missed a row, so the summed miss
       always decided and area never did. The offset bound and row 6 were
       constraints like the rows, so a trial at a model sigma of 8.3 mV could
       be chosen for a lower energy.
     - The offset bound, the reset and input checks and row 6 with margin are
       hard filters. A row marked ``out_of_reach`` is measured and reported
       only. The least-area trial that passes everything is chosen, and the
       fallback by fewest rows missed applies only when none does.
     - Covered. ``citsam size`` reads ``out_of_reach`` from the limits and
       leaves energy out of the sampler's constraints and the choice.
       ``tests/test_search.py`` holds unequal areas in both orders, a smaller
       trial that fails each filter by a hair, a lower energy that must not
       change the choice, the fallback in both orders, and a garbled study.
       In the study of ``doc/search_offset_bound.rst`` four trials passed
       everything but energy, and the least-area one was chosen.
   * - 19\. The capacitance crossings could not fail
     - medium
     - The kit's capacitance corners reach only its own capacitor models, so
       a plain 10 fF capacitor gave the same delay at high and low
       capacitance, and the crossings repeated their plain corners.
     - The passive crossing runs copies of the extracted netlist with every
       wiring capacitor scaled by 0.8 and 1.2, at ss −40 C, ss 125 C and
       ff 125 C.
     - Covered. ``make crossings`` runs the scaled copies that
       ``signoff/scale_wiring.py`` writes, and ``citsam crossings`` fails
       when a scaled run repeats its plain corner. In ``doc/crossings.rst``
       of commit f1ed764 the decision time at ss 125 C moves from 381.1 ps
       to 372.8 ps at 0.8 and 389.3 ps at 1.2.
   * - 20\. The flipped-sign test of the Verilog model missed small offsets
     - low
     - At the trip point ± 1 mV, a sample with a 0.3 mV offset decides both
       ways in the flipped model too, so the flipped model passed.
     - The test uses the sample of largest offset magnitude among the offset
       row's 30 at tt, which must exceed 2 mV.
     - Covered. ``tests/test_model.py`` takes the sample of largest offset
       magnitude among the offset row's 30 at tt from the run folder of
       ``make test``, which was sample 10 (seed 10) at −17.32 mV in the run
       of commit 77e4403. Its own single-copy deck decides each way at its
       trip point ± 1 mV, the model with that offset decides the same way,
       and a copy of the model with the sign flipped must disagree.
   * - 21\. The offset bound ignored how the row's own samples read
     - high
     - On the block of trial 157, the offset row's 30 samples read a sigma
       1.21 times that of 200 wide samples in the fit report of commit
       5b2ee6c, so a trial at the model-sigma
       bound of 8.0 mV with a 2 mV mean would read about 31 mV in CI.
     - Before the confirming run, the candidate is drawn, extracted and run
       through the offset row in a scratch copy, and the next trial is taken
       when any corner reads above 30 mV.
     - Covered. ``citsam size --confirm`` takes the trials in the order of
       the choice through ``make candidate`` and the offset bench under
       ``signoff sim`` in a scratch copy, and then ``citsam confirm``, and
       keeps both figures of every candidate in the study.
       ``doc/search_offset_bound.rst`` lists them. ``tests/test_search.py``
       covers a rejected candidate giving way to the next, the count of
       candidates, and a scratch copy that cannot be built, which stops the
       choice and rejects nothing.
   * - 22\. Decision time was met only without wire resistance
     - high
     - ``signoff`` extracts capacitance alone unless a cell sets
       ``parasitics = "rc"``. On the block of trial 158 the read bench at
       ss 125 C read 381.1 ps on the capacitance-only netlist and 450.9 ps on
       the RC netlist of the same layout.
     - The block is signed off on the RC netlist, the layout is mended for
       resistance, and the search judges its trials on RC netlists. Until the
       switch lands with decision_time held, ``citsam:rc_extraction`` is
       open.
     - Covered. ``signoff/ltsa.toml`` sets ``parasitics = "rc"`` on the cell,
       and ``signoff run`` in ``make test`` simulates every row on the RC
       netlist. ``citsam/netlist.py`` reads such a netlist, and
       ``tests/test_netlist.py`` holds an RC case with split nets, a net whose
       pieces no resistor joins, a garbled resistor and a resistor between
       two nets. ``doc/attempts/rc.rst`` records the mended layout and the
       resistance of each net before and after it.
   * - 23\. The b-growth check compared unpaired intervals
     - medium
     - Each copy keeps its mismatch at every precharge level, so the fits at
       0.8 and 0.9 VDD share their samples. Their separate bootstrap intervals
       overlapped at tt −40 C and ss −40 C, and both corners were listed,
       while a paired bootstrap of the difference gave 0.0111 (0.0093 to
       0.0127) and 0.0025 (0.0002 to 0.0047) on 200 fresh samples.
     - The check is made on paired differences of adjacent levels, with the
       sample counts of finding 27.
     - Covered. ``citsam reseed`` resamples the copies once for both levels
       of each pair, and fails on a samples file whose copies differ between
       levels. ``tests/test_reseed.py`` holds differences just above and
       just below zero for each pair of levels in both orders, and the paired
       interval against two independent fits at one point, where it is
       0.00189 wide against 0.03134. In ``doc/fresh_seeds.rst`` of commit
       3648330 every corner holds on the block of trial 2 of ltsa-rc but
       ff_cold, where b(0.9 VDD) − b(1.0 VDD) reads −0.0005 (−0.0009 to
       −0.0001), and ``signoff/pending`` lists that corner.
   * - 24\. The wide deck refused blocks with a large offset
     - medium
     - A sense amplifier of least-size devices has an offset sigma of 46 to
       54 mV, so about one copy in a hundred decides the same way at both
       ends of the ±150 mV bracket and fails the whole run.
     - A copy whose ends agree has its bracket doubled, up to ±600 mV, with
       the steps that keep the 0.07 mV resolution. Only a copy that agrees at
       ±600 mV fails, named with its seed.
     - Covered. ``citsam/montecarlo.py`` widens such a copy inside the same
       ngspice run and runs one more step for each doubling that any copy
       took. ``tests/test_montecarlo.py`` holds copies forced just inside and
       just past ±150 mV and ±300 mV of both signs, a copy forced past
       ±600 mV in each of two positions, which fails with its copy and seed,
       and a deck with no widened copy, which gives the offsets of a deck
       without widening. ``tests/cases/ltsa_large_offset.spice``, least-size
       devices with N1 at three times the width of N2, measured 100 samples
       at tt with a mean of −106.8 mV, a sigma of 23.5 mV and five copies at
       ±300 mV.
   * - 25\. The variant's faults could not be caught while their rows were open
     - high
     - ``signoff`` counts a fault only where it turns a passing item into a
       failing one. The hand-sized variant misses its offset row, so
       clsa_input_half_width would fail nothing new, and clsa_sign meets the
       same case while sigma_model has no bench.
     - Each fault of the variant is added with the landing in which its
       target first passes on the clean block, and until then it is an item
       ``citsam:clsa_faults:NAME``.
     - Covered. ``signoff/clsa.toml`` plants clsa_reset_short,
       clsa_no_dummies, clsa_no_guard_ring and clsa_unbalanced_outputs,
       whose targets pass on the hand-sized block, and ``signoff run
       signoff/clsa.toml`` catches all four. Its offset row reads 62.5 mV at
       ff_cold and sigma_model has no bench, so clsa_input_half_width and
       clsa_sign are listed in ``signoff/pending`` as
       ``citsam:clsa_faults:NAME``.
   * - 26\. The RC switch had no stated route if the layout falls short
     - high
     - With every signal resistor removed the RC deck still read 401.9 ps, so
       routing alone could not reach 400 ps, and each contact of the kit adds
       a fixed resistance in any routing.
     - The mended layout is measured first in a scratch copy, the search then
       runs on RC candidates, and if three recorded attempts leave
       decision_time above 400 ps the sign-off stays on the
       capacitance-only netlist with the item open and the datasheet quoting
       both figures.
     - Covered. The mended layout read 418.0 ps at ss 125 C in a scratch copy
       with the sizes of trial 158. The study ltsa-rc of
       ``doc/search_rc.rst`` then judged 100 trials on their RC netlists, and
       its trial 2 met decision_time, kickback and area, passed its offset
       row in a scratch copy and the confirming run, and is the block that
       ``make test`` signs off. No third attempt was needed, and
       ``doc/attempts/rc.rst`` records both.
   * - 27\. 400 samples could not confirm the b step at ss −40 C
     - medium
     - The paired standard error at ss −40 C is 0.00115 at 200 samples and
       0.00081 at 400, so a true step of 0.0025 fails a fresh 400-sample draw
       with a probability of about 0.13.
     - The cold corners run 800 samples, and the report prints the achieved
       power beside each interval.
     - Covered. ``citsam reseed`` draws 800 samples at the corners at
       −40 C and 200 elsewhere, and prints Φ(d / SE − 1.96) beside each
       interval. ``tests/test_reseed.py`` draws synthetic paired data with a
       step of 0.0025 and that scatter over 100 fixed seeds at 800 samples,
       where 99 % of the draws pass against a stated power of 99.2 %.
   * - 28\. The variant's search would read the LTSA's limits
     - medium
     - ``citsam/corners.py`` read ``signoff/ltsa.limits.toml`` as its one
       source. That file marks energy out of reach, so a search of the
       variant would leave energy unconstrained although its lumped cells
       read 125 to 167 fJ against 80 fJ.
     - ``citsam/corners.py`` reads the cell's own
       ``signoff/CELL.limits.toml``.
     - Partly covered. ``corners.limits_path`` and ``corners.load_cell`` give
       each block its own file, and the commands that take ``--cell`` read
       that file unless ``--limits`` names another. ``tests/test_corners.py``
       finds energy constrained for clsa and out of reach for ltsa in the
       committed files, reads two files that differ only in their marks in
       both orders, and fails a missing, a garbled and the other block's
       file. ``citsam size`` and ``citsam trial`` take no ``--cell`` yet and
       read the LTSA's file, so the variant's search is not built.

   * - 29\. The variant was held to the LTSA's b trend
     - medium
     - In the variant P3 and P4 reset both outputs to VDD at every Vpc, so P1
       and P2 start each decision off and b need not grow as Vpc falls. A
       fresh-seed check that asked for it would list every corner of the
       variant, under keys that cannot be told from the LTSA's.
     - The variant's fresh-seed rerun confirms the trend of each term's share
       that its first fit reports, with the paired bootstrap, under the keys
       ``citsam:fresh_seeds:clsa_CORNER``.
     - Partly built. ``citsam/pair_fit.py`` fits any count of pairs, and
       ``tests/test_pair_fit.py`` holds it to a known linear case, a third
       term of zero, the LTSA's fit of a and b, a constant column and a
       samples file without a pair's column. ``doc/fit_clsa.rst``, written
       by ``make fit-clsa`` at commit 6386331, states for each term how its
       share of the model's variance moves as Vpc falls: the latch pair's
       falls and the input pair's rises at every step at every corner, and
       the load pair's stays below 0.3 %. ``tests/test_report.py`` holds the
       statement to shares that move one way, a share that turns, the
       largest share in either order and a model without variance. The
       variant's fresh-seed rerun, which is to confirm that trend with the
       paired bootstrap, is not built.

   * - First read after a long CLK low
     - medium
     - Tail settles near 1.0 V while CLK is low. Cycle 1 read 410.6 ps at
       ss_hot, unmeasured.
     - The read bench measures cycle 1. N4 takes four fingers.
     - Row decision_time of ``signoff run``.

   * - The model's delay and unequal output loads
     - low
     - TDEC_PS read as the worst delay, yet the block slows near its trip
       point. Unequal loads on outp and outn shift the offset.
     - The datasheet states both.
     - ``doc/datasheet.rst``.

Cases from a second reading of the plan
=======================================

A second reading of the plan raised the case below without a simulation. It
was then checked with one short run.

1. The energy row credits back the clock energy
-----------------------------------------------

The case
   The read bench counts the energy of every supplying source as the integral
   of v·i over the cycle. CLK is an ideal source, so it takes back on the fall
   the energy it gave the gate capacitance on the rise, and its net figure is
   near zero. A real clock driver returns nothing and draws C·VDD² from its
   supply. The case estimated about 10 fF of clock load on N3, P3 and P4,
   which is about 14 fJ for each cycle at 1.2 V.

The run
   The deck ``doc/studies/clock_energy.sp`` holds the clock-side devices at
   their sizes in the sizing file, N3 (nfet_01v8_lvt, 5/0.15, 2 fingers) and
   P3 and P4 (pfet_01v8_lvt, 0.6/0.35 each), at tt and 27 C. The drains and
   sources of P3 and P4 sit at 1.2 V with their bodies on vdd, as while
   sampling. The drain and source of N3 sit at 0 V, as with en high and N3
   conducting, which gives N3 its largest channel charge. CLK is a pulse from
   0 to 1.2 V with 50 ps edges, high for 1 ns in a 4 ns period, and the
   second period is measured. The deck integrates with Gear's method, because
   the positive part of the source current also collects trapezoidal ringing,
   which inflates the figure at a coarse step. ngspice 45 expands
   ``$PDK_ROOT`` in the ``.lib`` line, so only that variable needs to be set.
   From the repository root::

      mkdir -p /tmp/clock_energy
      printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > /tmp/clock_energy/.spiceinit
      deck=$PWD/doc/studies/clock_energy.sp
      cd /tmp/clock_energy && ngspice -b "$deck"

   The second line sets one thread and the kit's own ngspice settings, which
   choose the model bin by finger width.

The result
   The case holds. The run prints these figures.

   .. list-table::
      :header-rows: 1
      :widths: 60 20 20

      * - Figure
        - Printed as
        - Value
      * - Integral of v·i of the clock source over one period, as the energy
          row now counts it
        - e_vi_fj
        - 0.06 fJ
      * - VDD times the charge the source delivers while its current flows
          out of it
        - e_charge_fj
        - 12.0 fJ
      * - Gate capacitance implied by that charge
        - c_implied_ff
        - 8.3 fF

   The clock load is 8.3 fF rather than the 10 fF of the case, so the energy
   missed is 12.0 fJ and not 14 fJ. That is 15 % of the 80 fJ of the energy
   row, and more than the 1.4 fJ between the row and the 78.6 fJ that the
   plan gives for its starting sizing.

What is done
   The read bench counts every supplying source, clk and en among them, as
   VDD times the charge it delivers while its current flows out of it. It
   integrates with a step of 5 ps or less, and on the capacitor stand-in of
   finding 12 its CLK term lies within 0.1 % of the capacitance times VDD², so
   ringing does not reach it. On the extracted block CLK delivers 17.5 to
   20.7 fJ a cycle, more than this deck's 12.0 fJ. The deck leaves out the
   block's wiring on CLK, about 3.7 fF, which adds 5.3 fJ at 1.2 V.

The symmetry check against the kit's constants
==============================================

``citsam check-symmetry`` adds up the capacitors that Magic extracts, so its
figure was set once against a calculation from the kit's constants. Magic's
extraction rules for sky130A give metal2 over the substrate 17.5 aF/um² of
area and 37.76 aF/um of edge. The study ``doc/studies/metal2_plate.tcl``
extracts lone metal2 plates with the options that ``signoff extract`` uses.
From the repository root::

   mkdir -p /tmp/metal2_plate
   study=$PWD/doc/studies/metal2_plate.tcl
   cd /tmp/metal2_plate && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc "$study" </dev/null

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Plate
     - From the constants
     - Magic
   * - 10 × 10 um
     - 3.260 fF
     - 3.260 fF
   * - 5 × 20 um
     - 3.638 fF
     - 3.638 fF
   * - 3.5 × 3.5 um
     - 0.743 fF
     - 0.743 fF

The unbalanced_outputs fault hangs the 3.5 × 3.5 um plate under the cell on
the outp riser, which it joins along 0.26 um of edge, so the constants give
0.72 fF for it. In the log of that fault from the faults check of
``signoff run``, the symmetry check reports 5.530 fF on outp against 4.551 fF
on the clean block, which is 0.98 fF more. The same patch was also built and
extracted in a scratch copy of the repository, and a comparison of its
capacitors with the clean block's showed outp to vss grown by 0.92 fF and
outp to outn, tail, vdd and clk by 0.06 fF together. The lone plate has no
neighbours, while in the block it lies along the vss rail and the substrate
tap of the bottom edge. The extra coupling to vss was not split further. The
block's figure is 1.35 times the calculated one, so a sum that counted a
capacitor twice or dropped a side would stand out.

Cases from building the benches
===============================

Three cases came up while the benches were built and run on the extracted
block. ``doc/benches.rst`` gives the runs.

A floating high bitline
   With both bitlines floating after precharge, the high bitline drooped by
   about 2 mV through the latch's coupling while the low output followed its
   bitline down. The input check then failed in every cycle at every corner.
   The high bitline now stays on its precharge switch until CLK rises.

The CLK-low time
   The 3.0 ns of the first sizing file failed the input check or the reset
   check at every corner. The least time that passes at all seven, on a 0.5 ns grid, is
   7.5 ns, and the sizing file holds it.

The kickback estimate from P3's overlap
   The model's overlap of P3 is 0.012 fF, which predicts 0.29 mV on a 50 fF
   bitline, against 12.6 mV measured at tt. That comparison misses its
   factor of 1.5 by far. P3's channel charge, 0.75 fC to the bitline side as
   it turns off, predicts 15 mV, 1.2 times the measured kick.
