# citsam

citsam sizes a latch-type sense amplifier (`ltsa`) for SRAM reads by its measured mismatch sensitivity, and proves the sizing on a block that is drawn, extracted and signed off on sky130A. A second block, the clocked current-latch sense amplifier (`clsa`), answers the same specification and is described at the end.

## The block

Two cross-coupled inverters (N1/P1 and N2/P2) hold the outputs. The PMOS pass devices P3 and P4 connect the bitlines to the outputs while CLK is low. N3 is the clocked foot and N4 the enable. Every device is nfet_01v8_lvt or pfet_01v8_lvt, and every PMOS is at least 0.35 um long.

| Port | Direction | Description |
|---|---|---|
| bl, blb | input | Bitlines, precharged to Vpc |
| outp, outn | output | Latch outputs, outp on the bl side |
| clk | input | Samples while low, decides while high |
| en | input | Block enable |
| vdd, vss | supply | 1.2 V and ground |

The port order is `bl blb outp outn clk en vdd vss`.

`sizing/ltsa.toml` holds every width, length and finger count, and the CLK-low time. Both views read it. `xschem/ltsa_sch.py` types the schematic `xschem/ltsa.sch` from it, and `mag/ltsa.tcl` draws the layout in Magic from it.

| Device | W (um) | L (um) | Fingers |
|---|---|---|---|
| N1, N2 | 6.36 | 0.15 | 4 each |
| P1, P2 | 3.8 | 0.35 | 2 each |
| P3, P4 | 0.96 | 0.36 | 1 each |
| N3 | 10 | 0.15 | 2 |
| N4 | 20 | 0.15 | 4 |

The sizes are those of trial 2 of the study that `doc/search_rc.rst` reports, the least-area trial that passes every filter of the search and meets the decision_time, kickback and area rows on the netlist with wire resistance, with two changes made by hand. N4 takes four fingers in place of two. While CLK is low, N1 and N2 charge the floating tail towards VDD − Vtn, and the stronger foot removes that charge at the CLK rise, so that a first read after any CLK-low time meets decision_time. EN is static, so the wider N4 costs no energy. N1 and N2 take 1.59 um fingers in place of 1.53 um, the height that the area row leaves, for offset margin. `doc/attempts/first_read.rst` records the change and its attempts. The sizing that the block started from is kept in `tests/cases/sizing_starting.toml`.

The input pair is one row of eight fingers in the order N1 N1 N2 N2 N2 N2 N1 N1, with a dummy finger at each end and a p+ guard ring around the row. Each dummy has its gate, drain and source on tail, so that LVS drops it as a shorted device. The outer region of each dummy reaches tail only through the dummy's gate, and the two tail regions beside the dummies, which carry one finger each, have contacts half as tall as the others, so that every finger of the pair sees the same source resistance. P1 to P4 share one n-well with an n+ ring. The outp and outn buses lie on opposite sides of each row, and the clock line runs between a vss line and a vdd line so that it couples to neither bus.

N3 and N4 share one diffusion beside both the ring and the well, in the order vss N4 foot N3 tail N3 foot N4 vss for each two fingers of N3, so that both N3 fingers share one tail region and each of their foot regions lies between an N3 and an N4 finger. The two N4 fingers beyond those stand round a vss region of their own at the left end, with a foot region between them. Each region of that row carries metal1 with a row of mcon cuts along its contact. The vss regions run down to the rail on metal1. The tail bus from the input row climbs to metal2 before the foot row and lands on the tail region, and the foot regions join on metal2. The clock also climbs to metal2 before the row and runs over it to the N3 contact above the tail region. `doc/attempts/rc.rst` gives the resistance of each net before and after an earlier mend of this row's metal, and `doc/attempts/first_read.rst` that of the present row.

## Building and signing off

The project needs `signoff`, the sign-off command of this machine, and the kit's tools on the path: ngspice, Magic, Netgen, KLayout and xschem. `PDK_ROOT` must name the folder that holds sky130A, and Python 3.11 or later must be installed. `make test` installs the Python packages, KLayout's Python module among them, into `.venv`.

| Command | Does |
|---|---|
| `make` | Builds the schematic netlist and the layout from source and runs `signoff run signoff/ltsa.toml` |
| `make check-layout` | Runs the project's own layout checks on the built block |
| `make test` | Sets up `.venv`, runs the tests with pytest, builds both blocks, runs `make check-layout` and `make check-layout-clsa`, then `signoff run signoff/ltsa.toml` and `signoff run signoff/clsa.toml` whole, then the tests marked `signoff_run`, which read its run folder, the confirming Monte Carlo with `citsam confirm`, `citsam datasheet` into `build/`, and the energy floor study with `citsam floor` |
| `make confirm` | Runs the confirming Monte Carlo of the built block and writes `doc/confirm.rst` |

Only a last line of SIGNOFF PASS is signed off. While `signoff/pending` holds rows, the best verdict is SIGNOFF OPEN, and no release is cut.

The build writes into `build/`, which is never committed.

| File | Made by |
|---|---|
| `build/ltsa/sizing.tcl` | `citsam sizing`, from the sizing file |
| `build/ltsa/ltsa.spice` | xschem, from the schematic; LVS reads it |
| `build/ltsa/ltsa.gds`, `build/ltsa/ltsa.lef` | Magic, from `mag/ltsa.tcl` |
| `build/ltsa/clock.spice` | `citsam sizing`, the CLK-low time for the read bench |
| `build/extracted/ltsa.spice` | `signoff extract signoff/ltsa.toml ltsa`, the netlist that sign-off simulates, with wire resistance and capacitance |

The committed LEF `lef/ltsa.lef` must equal the built one. After a change to the layout, copy the built LEF over it.

## Layout checks

The project has two checks of its own for what `signoff` does not judge. Both print what they found, and a last line that starts with `check-layout:` or `check-symmetry:` and says pass or FAIL with the first rule that failed. A file that cannot be read fails.

| Command | Reads | Fails when |
|---|---|---|
| `citsam check-layout GDS` | The layout, with KLayout | The input pair of the block named by `--cell` (ltsa unless named) cannot be found, or an end of their row lacks a dummy gate of the same length within 0.28 um, or no unbroken ring of p+ tap encloses the row |
| `citsam check-symmetry NETLIST` | The extracted netlist of the block named by `--cell` | The capacitors on outp and on outn, to ground and coupling, differ in total by more than 0.2 fF |

The layout check finds the input pair from the layout itself. It connects diffusion, local interconnect and metal up to metal2 with their labels, and takes every n-channel gate with a diffusion on outp as a finger of N1 and one on outn as a finger of N2. The 0.28 um is the kit's least spacing of two gates with a diffusion contact between them, licon.1 and twice licon.11. The symmetry check counts only the capacitors of the netlist, so device junctions and gates, which the models hold, are not in its totals. A coupling capacitor between outp and outn counts on both.

An RC netlist splits each net into pieces named `NET__*` that resistors join. `citsam/netlist.py` merges the pieces by name, finds the devices' roles on the merged nets, and fails with the net's name when some pieces of a net are joined to the rest by no resistor. Every deck that the project writes keeps the netlist whole, resistors and all. The symmetry check counts a capacitor on any piece of outp or outn for that net, and skips one between two pieces of the same net.

`citsam resistance NETLIST` prints, for tail, foot, outp, outn, clk, vss and vdd, the least and greatest resistance from the net's root to a device terminal on it, by a nodal solve of the net's resistors. The root is the pin of a port net, and for tail and foot the terminals of the device that drives them, N3 and N4, taken as one node. Shorted dummies carry no current and are left out. It fails on a netlist without resistors or with a terminal that no resistor reaches. The test marked `signoff_run` in `tests/test_resistance.py` holds the figure from the bl pin to P3 against a hand calculation from the kit's Magic extraction rules, within a factor of 1.5 either way.

## Benches

`signoff` runs three ngspice decks of the project on the extracted netlist at every corner, and `doc/benches.rst` describes them with their known-answer cases.

| Bench | Rows | Method |
|---|---|---|
| `benches/offset.sp` | offset, offset_pc07 | Bisection on V(bl) − V(blb) in the control section, from ±150 mV to 0.073 mV, printing the negated trip point as `offset_mv` |
| `benches/read.sp` | decision_time, energy, kickback | Five cycles with input signs +, +, −, −, + on 50 fF bitlines, cycles 1, 3 and 5 measured, printing `tdec_ps`, `energy_fj`, `kick_mv` and `reset_err_mv` |
| `benches/standby.sp` | leakage | Operating point with EN and CLK low and the bitlines at VDD, printing `leak_na` |

The read bench prints no figure, and its rows fail, when the bitline differential at a CLK rise is more than 0.5 mV from dvin, when the latch at a CLK rise after a decision of the other sign differs by more than 1 mV from the latch after one of the same sign, or when a decision goes the wrong way. Its CLK-low time comes from `sizing/ltsa.toml`, which holds the 9 ns of the trial that the sizing search chose. Cycle 1 starts from the settled sampling state, so the bench also measures the first read after any longer CLK-low time.

`citsam clock-low` measures the least CLK-low time at which the read bench still passes. It takes the read deck of each corner from a `signoff run` folder of the files as they are, so that it runs the block's own RC netlist, and bisects the deck's CLK-low time to 50 ps between 200 ps, where the bench must fail, and the sizing file's setting, where it must pass and repeat the run's decision times. A time passes when every check of the bench holds and all five decisions are right. Where the bitline arrival check bounds a corner, the figure is the bench's, since the bench develops its bitlines within the CLK-low time, and the corner runs again with every bitline driven to its cycle's value from 300 ps before CLK falls until CLK rises. In a probe at tt on the run of commit c8479f4, that second bench still failed its arrival check at 200 and 2400 ps, where an output not yet reset pulls its bitline through the bench's 100 Ω switch, and passed at 4180 ps, where the first bench failed its erase check. `doc/clock_low.rst`, written by `make clock-low` at commit d756bf7, gives each corner's figure, the check and probe that bounded it, the erase comparison that failed there, and a hand calculation at tt from P3's on-resistance and the total capacitance on outp. The least CLK-low time runs from 3360 ps at ff_cold to 5250 ps at ss_hot, the erase check bounds it at every corner, and the hand figure at tt, 2889 ps, is 0.69 of the 4180 ps measured. `verilog/ltsa.v` takes the worst corner's figure as TLOW_MIN_PS, and the datasheet gives it beside the sign-off's setting of 9 ns.

| Command | Does |
|---|---|
| `citsam clock-low` | Bisects the least CLK-low time at every corner of row decision_time on the read decks of `--run`, and with `--report` writes the report |
| `make clock-low` | Runs the command that writes `doc/clock_low.rst`, after `make test` or `make signoff` has run the block's rows |

## Sensitivity fit

citsam fits each sample's input offset to the threshold differences of the input pair and the latch load, offset = a·Diff(Vtn) + b·Diff(Vtp) + c, with Diff(Vtn) = VtN1 − VtN2 and Diff(Vtp) = VtP2 − VtP1. Each threshold is the `vth` that ngspice reports at the operating point of the sampling state, with its sign, and a device drawn as fingers takes the width-weighted mean of its fingers. The offset is the negated trip point of V(bl) − V(blb), so a positive offset makes the latch decide as if bl were higher.

The samples come from a wide Monte Carlo deck. One ngspice process holds up to 25 copies of an extracted cell or 50 of a schematic one, each with its own bitline sources and 20 fF on each output, and the kit draws every device's mismatch separately in each copy. At each precharge level the deck runs one operating point for the thresholds, checks that every copy decides low at −150 mV and high at +150 mV, and then narrows every copy's bracket at once with 12 bisection steps of one short transient each, to 0.07 mV. A copy whose bracket ends decide the same way has its bracket doubled to ±300 mV and then ±600 mV, and the deck runs one more step for each doubling that any copy took, so that every copy ends at the same resolution. A deck in which no copy widens runs exactly the usual transients. Only a copy that decides the same way at ±600 mV fails the run, and the message names its copy and the deck's seed. Runs larger than one deck are split into decks of consecutive seeds, which run side by side.

`tests/cases/ltsa_large_offset.spice` is a cell of least-size devices with N1 at three times the width of N2. In a 100-sample run at tt and Vpc = VDD with `citsam fit --levels 1`, its offset has a mean of −106.8 mV and a sigma of 23.5 mV, and 5 copies widened to ±300 mV and none to ±600 mV. With N1 at twice the width of N2 no copy left ±150 mV. The signoff offset bench keeps its fixed ±150 mV bracket.

| Command | Does |
|---|---|
| `citsam fit` | Fits a, b and c at each corner and precharge level asked for, writes every sample to `build/fit/samples.csv`, and with `--report` writes a report and its plots |
| `citsam fit --checks` | Adds, at the first corner, each coefficient from central finite differences, the sigma of 30 single-copy samples, and the speed of the wide deck against one ngspice run for every bisection step |
| `citsam bench-fit` | The fit bench that `signoff` runs for row 6, from the header and netlist that `signoff` gives it |
| `make fit` | Runs the command that wrote `doc/fit.rst` |
| `make fit-clsa` | Runs the command that wrote `doc/fit_clsa.rst`, the variant's fit |
| `citsam compare` | Sets the Pelgrom area rule, the fitted model and the wide Monte Carlo side by side for one sizing or two, at each precharge level and corner asked for |
| `make candidate CANDIDATE=FILE` | Draws, extracts and simulates another sizing file in a copy of the sources under `build/candidates/`, running DRC, LVS and every row there |
| `make compare` | Builds the Pelgrom-only sizing of `tests/cases/sizing_pelgrom_only.toml` as a candidate through DRC and LVS, runs its offset bench with `signoff sim`, and runs the command that wrote `doc/compare.rst`, after `make test` has run the block's own rows |
| `make compare-clsa` | Runs the command that wrote `doc/compare_clsa.rst`, the variant's comparison, after `make test` has run the variant's own rows |
| `citsam reseed` | Runs the fit twice, on the seeds of `doc/fit.rst` and on fresh ones, and checks on paired differences that b grows as the precharge falls. `--from FIRST FRESH` judges two samples files that an earlier run wrote |
| `make fresh-seeds` | Runs the command that wrote `doc/fresh_seeds.rst` |

The fit bench draws 100 training samples and 50 fresh ones for each corner and seed, at all four precharge levels in one ngspice process for each deck. The training decks take seeds from 1000 times the seed that `signoff` gives, and the fresh decks from 500 above that. It prints `sigma_ratio_err_pct`, the sigma of the model's predictions on its training samples against their Monte Carlo sigma, and `sigma_err_pct`, the sigma that the model explains on the fresh samples, sqrt(max(0, var(sim) − var(sim − pred))), against theirs. Only the second sees the sign of b. It also prints a, b, c_mv, cc_n, cc_p, rms_error_mv and sigma_mc_mv, and for the variant d and cc_i as well. The variant's bench draws 50 training samples and 30 fresh ones in decks of 10 copies. Its RC netlist grows dearer a copy as a deck grows: at tt, at one level with six transients, a deck of 25 copies took 14.1 core-seconds and one of 10 copies 2.9.

`doc/compare.rst` was written by `make compare` at commit 0134656 on the block and its RC netlist. Its Pelgrom-only sizing, N1/N2 4 x 1.165/0.2, is sized by the area rule for the 8.0 mV bound of the search, and spends 1.864 um² of gate on N1 and N2 against the block's 1.908 um². At 0.7 VDD the block's Monte Carlo sigma is 11.2 to 18.5 % below the Pelgrom-only sizing's at tt, ss_hot and ff_hot, and at VDD 1.6 to 4.7 % above it.

`signoff` runs the bench once for each level, corner and seed, and may start the four levels of one corner and seed together. Each deck's thresholds and offsets are therefore stored under `build/cache/`, keyed by the SHA-256 of the deck text and `.spiceinit`, and a file lock on each key lets one run simulate a deck while the others go on to other decks or wait for it. Any change to the netlist, models, seed or control section gives a new key.

The reference paper's claim, that b grows as the precharge falls, is tested again on fresh seeds outside CI. `citsam reseed` runs the wide Monte Carlo of the fit twice on the extracted block, once on the seeds of `doc/fit.rst` and once on seeds that no committed report used, with 200 samples at each corner above −40 C and 800 at each corner at −40 C. It fails when the first 200 samples of the first set do not repeat the report's a, b and c within their rounding. Each coefficient gets a 95 % percentile bootstrap interval.

Each copy keeps its mismatch at every precharge level, so the fits at two levels share their samples, and the check is made on the difference of b between adjacent levels. A paired bootstrap resamples the copies once for both levels and refits b at each, and gives a 95 % interval of b(0.7 VDD) − b(0.8 VDD), b(0.8 VDD) − b(0.9 VDD) and b(0.9 VDD) − b(1.0 VDD). At a corner the check holds when the first two intervals lie wholly above zero and the third reaches above zero. Beside each interval the report prints the achieved power, Φ(d / SE − 1.96) for the measured difference d and the standard error SE of its resampled values. A samples file whose copies differ between two levels fails. The check is judged on the fresh seeds, and a corner that fails is listed in `signoff/pending` as `citsam:fresh_seeds:CORNER`.

## Sizing search

`citsam size` searches for the least-area sizing that meets every row, with Optuna's TPE sampler and a fixed seed. Each trial samples the finger count, finger width and length of N1/N2, P1/P2, P3/P4, N3 and N4, and the CLK-low time. Matched devices take one set of sizes, and N1 and N2 take finger counts in multiples of four for the generator's mirrored row.

| Devices | Fingers | Finger width (um) | Length (um) |
|---|---|---|---|
| N1, N2 | 4 or 8 | 0.42 to 3.0 | 0.15 to 0.5 |
| P1, P2 | 2 or 4 | 0.42 to 2.5 | 0.35 to 0.7 |
| P3, P4 | 1 | 0.42 to 1.5 | 0.35 to 0.7 |
| N3 | 2 or 4 | 0.42 to 5.0 | 0.15 to 0.3 |
| N4 | 2, 4 or 6 | 0.42 to 5.0 | 0.15 to 0.3 |

Widths and lengths step by 0.01 um, and the CLK-low time by 0.5 ns from 3 to 10 ns. The sizings in `tests/cases/sizing_range_*.toml` are the corners of this range. `make range` builds each of them with `make candidate CANDIDATE=FILE CHECKS=drc,lvs` and runs the own layout checks on it, together with `tests/cases/sizing_blb_clk_short.toml` and `sizing_m1_spacing.toml`, two sizings inside the range that the first generator drew with a short and a spacing error. The foot row stands beside the rows, so N3 and N4 may take taller fingers than the input pair, and the well moves up where a foot row would reach the vdd rail. `make range` also builds the Pelgrom-only sizing of `make compare`. In a run of `make range` at commit 88c0e94, all seven pass DRC and LVS, and the four corners and the Pelgrom-only sizing pass the own checks, while the other two read 0.209 and 0.222 fF in the symmetry check against its 0.2 fF, and a trial like them ends as infeasible.

A trial writes its candidate into a run folder of its own under `build/search/`, which holds the sizing file, a small configuration with the read bench, and links to the generator, benches and package. There it runs the Magic generator, `signoff run --only drc,lvs` and `signoff extract` with the parasitics that `signoff/ltsa.toml` sets for the cell, so that the trial sees the netlist that sign-off simulates, and then the project's own layout and symmetry checks. It takes the area from the bounding box of the generator's GDS. It then runs the read bench with `signoff sim` at ss and ff at −40 C and 125 C, and fits a and b to 50 wide Monte Carlo samples at ss, −40 C, ss, 125 C and ff, 125 C, at Vpc of VDD and 0.7 VDD. A study started before the stretch filter, which the first studies below were, fitted at ss only. A candidate that the sizing file refuses, that the generator cannot draw, that has a DRC error or an LVS mismatch, that fails an own layout check, or whose simulation fails ends as an infeasible trial with its reason, and the study goes on.

A figure that a trial could not measure, such as the decision time of a cell that never reaches a 90 % swing while CLK is high, counts as missed by ten times its limit, so that the sampler ranks every cell that decides ahead of one that does not.

Each figure below is either a filter or a row. A trial that misses a filter is never chosen, whatever its rows, and no row buys one back. The rows steer the sampler and decide the choice, except a row that the locked specification marks `out_of_reach`. Energy is such a row, so the search measures and reports it, but it neither constrains the sampler nor decides the choice.

| Name | Kind | Met when |
|---|---|---|
| sigma | filter | sqrt((a·sigma(Diff(Vtn)))² + (b·sigma(Diff(Vtp)))²) at Vpc = VDD is 8.0 mV or less at every Monte Carlo corner, with both sigmas from the kit's constants and the device areas |
| mean | filter | \|c\| at Vpc = VDD is 2 mV or less at every Monte Carlo corner |
| row6 | filter | The sigma of the fit's predictions is within 5 % of the Monte Carlo sigma at both levels and every corner |
| stretch | filter | The same model sigma at Vpc = 0.7 VDD is 8.5 mV or less at every Monte Carlo corner |
| reset, input | filter | The read bench's reset and input checks pass at every read corner |
| decision_time, kickback | row | The worst of the three measured cycles at each read corner meets the row's limit |
| area | row | The generator's bounding box meets the area row |
| energy | reported | The row is out of reach, and the report gives its best figure |

The 8.0 mV bound comes from the offset row itself. The row judges 30 fixed samples, and at a true sigma of 8.0 mV a fresh draw of 30 fails it with a probability of about 0.08 at a 1 mV mean and 0.12 at 2 mV. The stretch row at 0.7 VDD judges 20 samples, whose sigma scatters by about 16 %, and by the chi-square law of the sample variance a true sigma of 8.5 mV at a 1 mV mean reads 30 mV or less with a probability of 0.82. A study records the filters it was started under, and its report and choice apply only those.

A study started with `--margins` records it, and holds two figures inside their rows. decision_time must be 0.95 of its row, 380 ps, at each read corner. The model sigma at Vpc = VDD must be 7.565 mV or less, the sigma at which a fresh draw of the offset row's 30 samples at the 2 mV mean bound fails the row with a probability of 0.05, which `citsam/confirm.py` finds as the root of the confirming run's own integral. Its confirming runs judge the probability against 0.05 in place of 0.15. `tests/test_search.py` holds the bound against 2000 synthetic draws of 30 samples, which fail the row within 0.02 of 0.05, and holds the choice to trials either side of 380 ps and of the bound, in both orders.

The choice takes the trials in one order. First come the trials that pass every filter and meet every row, least area first. Behind them come the other trials that pass the filters, by the fewest rows missed and then the least sum of the misses, each as a fraction of its limit. When the first trial in that order misses a row, the command says so and the sizing file's comment names the rows. The chosen trial is written to `sizing/ltsa.toml` with a `[search]` table that records the study, its seed, the trial, its area, its read figures at each corner and the rows it misses.

The offset row's 30 samples need not agree with the wide Monte Carlo of the search. They follow the device order of the extracted netlist, and on the block of trial 157 of ltsa-least-area they read a sigma 1.21 times that of 200 wide samples, in the fit report of commit 5b2ee6c. With `--confirm COUNT` the command therefore tries the trials in the order of the choice, at most COUNT of them, until one stands. Each candidate is drawn and extracted in a scratch copy with `make candidate CHECKS=drc,lvs`. There `signoff sim signoff/ltsa.toml offset --samples 30 --at pc=1.0` runs the offset bench on the row's fixed samples, because `signoff run --only` takes whole groups and the spec group would also run the fit bench. On the block of trial 157, at commit ff4a9ad, that command gave the same 14 band ends as the offset row of the `signoff run` of `make test` at that commit. The extracted netlist then goes through the confirming Monte Carlo of `citsam confirm`. Where the study holds the stretch filter, `signoff sim signoff/ltsa.toml offset --samples 20 --at pc=0.7` then runs the stretch row's samples in the same copy. On the block of trial 2 of ltsa-rc, at commit aadbfe6, that command gave at ff_hot the same band ends, −29.81 and 36.27 mV, as the stretch row of the `signoff run` of `make signoff` at that commit. A candidate stands when its offset row, and the stretch row where it was run, are 30 mV or less at every corner and the confirming run passes. Each candidate's figures are kept in the study, and the report lists them. A candidate that fails is never chosen again from that study.

The confirming run draws 400 wide Monte Carlo samples at Vpc = VDD at every corner, with seeds apart from the fit's. At each corner it prints the mean, the sample sigma, the upper 95 % bound of sigma from the chi-square law of the sample variance, and \|mean\| + 3 times that bound, which must be 30 mV or less. Beside them it prints the probability that a fresh draw of 30 samples from a normal law of that mean and sample sigma fails the offset row, which must be 0.15 or less. This probability is an integral over the chi-square law of the sample sigma, and `tests/test_confirm.py` compares it with a direct draw. The confirming figure is the block's offset for the datasheet.

| Command | Does |
|---|---|
| `citsam size --trials N` | Runs trials until the study in `build/search/study.db` holds N, then chooses. `--storage URL` lets several machines share one study, `--workers` runs trials side by side, and `--start FILE` names a sizing file that a new study tries first |
| `citsam size --trials 0 --report FILE` | Reads the study as it is and writes a report with its Pareto front of energy against decision time |
| `citsam size --trials 0 --confirm COUNT` | Tries candidates in the order of the choice through the offset row in a scratch copy and the confirming run, and writes the first that stands |
| `citsam confirm` | Runs the confirming Monte Carlo on `build/extracted/ltsa.spice`, or with `--from FILE` judges the samples that an earlier run wrote. `--offset-run DIR` judges and prints beside it the offset row of a `signoff run` folder, which must have simulated the same netlist |
| `citsam trial FILE` | Draws, judges and simulates one sizing file as the search does, and prints its figures |
| `citsam check-search FILE RUN` | Compares the `[search]` record of a sizing file with a `signoff run` folder. It fails when a recorded tdec or energy differs by more than 1 % from the worst cycle that sign-off simulated at that corner, or when the recorded area differs from sign-off's. `make test` does not run it, since the block's sizing is a hand change of a trial and holds no record |
| `citsam size --margins` | Starts a study that holds decision_time and the offset inside their rows, and confirms against a probability of 0.05 |
| `make size` | Runs the study ltsa-margin, with margins, which is to write `doc/search_margin.rst` |

With more than one worker, trials finish in an order that depends on their run times, so the sampler's choices are not repeated exactly from the seed.

The first least-area study of 160 trials held the model sigma to 7.0 mV, and found no trial that meets every constraint. A second study of 103 trials minimized energy under every other constraint and found none that meets all but energy. `doc/search.rst` and `doc/attempts/search_energy.rst` report them, and `doc/attempts/energy.rst` records why the energy row is out of reach.

The study ltsa-offset-bound of `doc/search_offset_bound.rst` ran 160 trials under the filters above on capacitance-only netlists, starting from the block of that time and the three trials nearest 400 ps of the earlier studies, whose sizes `sizing/starts/` holds. Its trial 158 met decision_time with 381.1 ps at ss_hot, but read 450.9 ps on the RC netlist of the same layout. The mended layout of `doc/attempts/rc.rst` brought that to 418.0 ps with the same sizes.

The study ltsa-rc of `doc/search_rc.rst` then ran 100 trials under the same filters with every trial judged on its RC netlist, starting from the mended layout's sizing and two sizings with a wider foot, which `sizing/starts_rc/` holds. Two trials passed every filter and met decision_time, kickback and area. The least-area one, trial 2, passed its offset row in a scratch copy and the confirming run, and the block was built at it and signed off on its RC netlist, with a worst decision time of 396.5 ps at ss_hot on the read bench of that time, which measured cycles 3 and 5 alone. The block has since taken N4 at four fingers and N1 and N2 at 1.59 um fingers by hand, and `doc/attempts/first_read.rst` records why.

The study ltsa-stretch of `doc/search_stretch.rst` added the stretch filter and the Monte Carlo corner ff, 125 C, and ran 100 trials from the block and three sizings of it with a larger load pair, which `sizing/starts_stretch/` holds. Nineteen trials passed every filter and none met decision_time, so the command fell back to trial 67, which meets the stretch row in a scratch copy with 28.90 mV and misses decision_time with 486.1 ps at ss_hot. The block stayed at trial 2, which meets decision_time. `doc/attempts/stretch.rst` gives the hand calculation of the least pair areas, the three attempts and why the stretch row and decision_time are not met together, and `doc/studies/load_term.py` fits the load pair's term of the model against its width and length over the study's trials. On the present block the stretch row reads 21.8 mV at ss_cold on its 20 fixed samples and is met. The wide Monte Carlo gives a sigma at ff_hot and 0.7 VDD of 9.77 mV on the 200 samples of `doc/fit.rst` and 10.35 mV on the 400 of `doc/compare.rst`, whose three times is 31.1 mV, so the row's pass rests on its draw and `citsam:stretch_offset_pc07` stays listed.

The study ltsa-margin of `doc/search_margin.rst` ran with margins from the block and three sizings of it with a larger input pair, which `sizing/starts_margin/` holds, and was stopped after 37 trials. Seven trials passed every filter, every other simulated trial missed the stretch filter, and none met decision_time. The command's fallback, trial 29, misses decision_time and kickback, which the block meets, and was not taken. `doc/attempts/margin.rst` records the offset bound, the block's margins, why no sizing met both margins within the area row, and three attempts run with `citsam trial --margins`. The nearest, a wider foot under the larger input pair, met the offset bound with 384.3 ps at ss_hot and 89.04 um². The block stayed at trial 2 of ltsa-rc.

`doc/confirm.rst` and `doc/confirm_fresh.rst`, written by `make confirm` at commit 0ecc1ab and `make confirm-fresh` at commit b3eb803 on the present block, give its confirming runs at seeds 7 and 6029. The greatest probability that a fresh draw fails the offset row is 0.119 at seed 7 and 0.101 at seed 6029, both at ff_cold.

## Hand-over views

The block is handed over as its schematic and symbol in `xschem/`, the LEF in `lef/`, the behavioural model `verilog/ltsa.v`, and the datasheet `doc/datasheet.rst` with its plot. The layout and the extracted netlist are built and not committed.

The model is SystemVerilog for Icarus Verilog with `-g2012`. Its bitlines are real inputs in volts, and its power pins appear only with `USE_POWER_PINS` defined. At each rising edge of CLK with EN high it decides on (bl − blb) + OFFSET_MV / 1000 and drives the outputs TDEC_PS later. A rising edge less than TLOW_MIN_PS after the last falling edge drives both outputs X at once and decides X, since the latch may still hold the previous decision, and the tests run CLK-low times 50 ps either side of it. The datasheet lists the parameters and their defaults. `tests/test_model.py` runs it with iverilog and vvp. The tests marked `signoff_run` hold it against the transistor-level block in the run folder of `signoff run`. These are the read bench's five decisions at tt, and the offset row's sample with the largest offset at tt, which its own single-copy deck decides at its trip point ± 1 mV. A copy of the model with the sign of OFFSET_MV flipped must fail that second test.

| Command | Does |
|---|---|
| `citsam datasheet RUN --out FILE` | Writes the datasheet and its plot from a `signoff run` folder, `doc/fit.rst`, `doc/confirm.rst` and `doc/clock_low.rst`. It fails when the run's inputs have changed since, when a row is missing or unparsed in the run's spec table or report.json, when the worst decision time is not the one in the read bench's log, when the model's TDEC_PS is not that worst decision time or its TLOW_MIN_PS not the least CLK-low time, or when a report is missing |
| `make datasheet` | Writes `doc/datasheet.rst` from the last run of `signoff run` |

## Energy floor study

The energy row is out of reach together with the offset and decision_time rows, and `doc/attempts/energy.rst` gives the analysis. Its floor study runs the read bench at schematic level on the cells of `doc/studies/energy_floor.spice`, which `doc/studies/energy_floor.py` types from the kit's mismatch constants and `sizing/ltsa.toml`. The cells are the latch with every device at its least drawn size and the input pair at sigmas of 7, 8 and 9 mV, and the buffered attempt with a pair of output inverters.

| Command | Does |
|---|---|
| `citsam floor` | Runs every cell of the study at the seven corners, one ngspice thread a deck, with the wiring of the buffered attempt estimated from `build/extracted/ltsa.spice`. It also runs its own deck on the extracted block and fails when that deck's decision time or energy differs by more than 1 % from the `signoff run` in `build/signoff/ltsa`, and it fails when the floor at tt and the hand calculation are a factor of 2 apart or when a committed cell is not what the script types now |
| `make floor` | Runs the command that wrote `doc/attempts/energy_floor.rst` |

## Crossing study

Outside CI, `make crossings` runs the read and offset benches with `signoff sim` at the crossings of process, temperature, supply and wiring that the specification allows, and `doc/crossings.rst` reports each case against the rows. The configuration `signoff/crossings.toml` adds the crossing corners to those of the locked specification and is never the sign-off. Its `[vars]` entry `extracted` names the netlist, so that the two copies of the extracted block that `signoff/scale_wiring.py` writes, with every wiring capacitor and wire resistor scaled by 0.8 and 1.2, run in its place.

| Command | Does |
|---|---|
| `citsam crossings` | Scales the wiring, runs the benches on the plain and the scaled netlists, and judges every case. It fails when a figure is missing without a failure printed by its bench, or when a scaled run repeats its plain corner. `--from-runs` judges the runs already in `build/crossings` |
| `make crossings` | Runs the command that wrote `doc/crossings.rst` |

A case fails where a row is missed or the block stops deciding, and each failing case is listed in `signoff/pending` as `citsam:crossings:CASE`. The energy row is out of reach at every corner, so a miss of that row alone fails no case.

`doc/crossings.rst` was written by `make crossings` at commit b604b61 on the block and its RC netlist. The block meets decision_time with 1.2 % of margin at ss_hot, and with its wiring scaled by 1.2 at ss 125 C it reads 412.9 ps, so that case is listed as `citsam:crossings:wire_1.2_ss_hot`. Every other case holds. `doc/fresh_seeds.rst` was written by `make fresh-seeds` at commit 3e6a59f on the same block. The trend holds at every corner but ff_cold, where b(0.9 VDD) − b(1.0 VDD) is −0.0010 (−0.0014 to −0.0006) on 800 fresh samples, and that corner stays listed as `citsam:fresh_seeds:ff_cold`.

## Sign-off configuration

`signoff/ltsa.toml` includes `signoff/ltsa.limits.toml`, a byte-for-byte copy of the locked specification, and adds the library entry for the cell, `parasitics = "rc"` so that every row is simulated with wire resistance, and the planted faults. `signoff/pending` lists every figure, cell and fault of the specification that is not met or not built yet, each with its reason.

A planted fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project.

| Fault | Patch | Fails |
|---|---|---|
| pass_short | P3's source shorted to its drain in the layout generator | lvs |
| no_dummies | The input pair row drawn without its end dummies | `make check-layout` |
| no_guard_ring | The p+ guard ring left out | `make check-layout` |
| unbalanced_outputs | A metal2 plate of about 1 fF under the cell on the outp riser | `make check-layout` |
| vtp_sign | The Diff(Vtp) column of the fit negated in `citsam/fit.py` only | spec:sigma_model |
| n1_half_width | N1 at half its width in the sizing file and the schematic, so that both views draw it and LVS matches | spec:offset |

## The current-latch variant

The clocked current-latch sense amplifier `clsa` takes the LTSA's ports, port order and benches. The bitlines drive the gates of the input pair N3/N4, which sits under the cross-coupled latch N1/P1 and N2/P2. The clocked foot N5 and the enable N6 stand in series below it, and P3/P4 reset both outputs to VDD while CLK is low. `citsam/topology.py` holds each cell's devices, how each is wired and its pairs, and the pair finder, the layout checks and the sizing file read it.

| Device | Drain | Gate | Source |
|---|---|---|---|
| N1 | outp | outn | xp |
| N2 | outn | outp | xn |
| P1 | outp | outn | vdd |
| P2 | outn | outp | vdd |
| N3 | xp | blb | tail |
| N4 | xn | bl | tail |
| P3 | outp | clk | vdd |
| P4 | outn | clk | vdd |
| N5 | tail | clk | foot |
| N6 | foot | en | vss |

`sizing/clsa.toml` is sized from a hand calculation. The input pair takes the area at which the kit's constant gives a sigma of Diff(Vti) of 8.0 mV, 0.93 um² each as 4 fingers of 1.55/0.15 um, and the other devices are those of the plan's starting cell with the shortest decision time. CLK stays low for 4 ns.

| Device | W (um) | L (um) | Fingers |
|---|---|---|---|
| N1, N2 | 4 | 0.15 | 2 each |
| P1, P2 | 2 | 0.35 | 2 each |
| P3, P4 | 1 | 0.35 | 1 each |
| N3, N4 | 6.2 | 0.15 | 4 each |
| N5, N6 | 8 | 0.15 | 4 each |

`xschem/clsa_sch.py` types `xschem/clsa.sch`, and `mag/clsa.tcl` draws the layout. The input pair is one mirrored row, N3 N4 N4 N3 in groups, with a dummy at each end whose gate is tied to tail, and the latch NMOS pair a second row on three diffusions, both inside one p+ ring. Tail is a metal1 strap over the input pair's sources that runs into the foot row of N5 and N6 beside the ring. P1 to P4 share one n-well with an n+ ring. `benches/type_decks.py` types the decks of both cells from `benches/templates/`, so that both blocks are measured the same way, and each cell's CLK-low time comes from its own sizing file.

| Command | Does |
|---|---|
| `make clsa` | Builds the variant's schematic netlist, layout and CLK-low time under `build/clsa/` |
| `make check-layout-clsa` | Runs `citsam check-layout --cell clsa` and `citsam check-symmetry --cell clsa` on the built variant |
| `make signoff-clsa` | Runs `signoff run signoff/clsa.toml` |
| `python3 benches/type_decks.py` | Types every deck again, and with `--check` fails when a committed deck differs from its typing |

In the run of `signoff run signoff/clsa.toml` that `make test` made at commit 2bd5149, on the hand-sized block, DRC, LVS, extraction, LEF, lock, rebuilt and the faults pass, and the block measures 119.57 um². Every row is measured at every corner and missed but the stretch rows, and `signoff/pending` lists each as `clsa:spec:ROW` with its figure. That run had no fit bench on the variant. In the run of `make signoff-clsa` at commit 306e14e, which added the fit bench, rows sigma_model and sigma_ratio are met at every corner and level, at worst −0.89 % at tt and VDD and −0.77 % at tt_cold and VDD, and clsa_sign is caught with −100 % at tt and 0.7 VDD.

| Row | LTSA, the block, `signoff run` of the files of f856e15 | CLSA, hand-sized block, `make test` at 2bd5149, read rows from `signoff sim` at ab11b05 |
|---|---|---|
| offset, worst corner (mV) | 24.2 at ff_cold | 62.5 at ff_cold |
| decision_time at ss_hot (ps) | 395.3 | 762.8 |
| energy at ff_hot (fJ) | 186.3 | 180.3 |
| kickback at ff_hot (mV) | 28.1 | 122.8 |
| offset_pc07, worst corner (mV) | 21.8 at ss_cold | 23.2 at ff_hot |
| area (um²) | 79.99 | 119.57 |

Both blocks' read rows take the worst of the read bench's three measured cycles. The decision times and kickback of the variant's study and attempts below were read on cycles 3 and 5 alone, with the bench of their time. On the hand-sized block cycle 1 reads 29.1 ps slower at ss_hot and 12.6 mV more kickback at ff_hot than the worse of those two.

The variant's offset at VDD has a mean of −8.6 to −10.0 mV at every corner. In a copy of one offset deck of the run at ec2391e's files, at tt, with the kit's mismatch switch `MC_MM_SWITCH` at 0 its offset read −4.5 mV, so the layout still loads xp and xn unequally, mostly through their coupling to the outputs. The wide Monte Carlo of `doc/fit_clsa.rst` reads means of −2.2 to −3.0 mV at VDD on 200 samples. The offset row draws the same 30 seeds at every corner, so its means of −8.6 to −10.0 mV are one draw, about two standard errors from the wider mean. Its kickback is the hard row that the plan foresaw, three to four times the limit.

The variant has three pairs, so its model adds d·Diff(Vti) for the input pair to the LTSA's terms. `citsam/pair_fit.py` fits the offset to the threshold differences of any count of pairs. For a cell whose pairs are not the LTSA's, the wide Monte Carlo reads every finger of every pair that `netlist.pair_devices` finds, and `citsam fit --cell clsa`, the fit bench and `citsam compare --cell clsa` take a coefficient and a correlation for each pair, and so does `citsam size --cell clsa`. The fresh-seed rerun still takes the LTSA's two pairs.

`doc/fit_clsa.rst` was written by `make fit-clsa` at commit 6386331, on the hand-sized block's RC netlist. At 0.7 VDD the input pair carries 84 to 98 % of the model's variance, and at VDD the latch pair carries 81 to 88 %. As Vpc falls, the latch pair's share falls and the input pair's rises at every step at every corner. The load pair's share stays below 0.3 %, since P3 and P4 hold both outputs at VDD until CLK rises and P1 and P2 start each decision off. At tt the fitted a and d agree with central finite differences within 4.6 % and 2.9 %.

`doc/compare_clsa.rst` was written by `make compare-clsa` at commit 306e14e, on seeds apart from the fit's. The hand-sized variant sizes only its input pair by the area rule, for 8.0 mV. Against the Monte Carlo sigma, that rule is within +2.3 to +5.7 % at 0.7 VDD and 49 to 55 % low at VDD, where the latch pair's term dominates. The model's sigma, from the fitted coefficients and the kit's constants, reads 6 to 9 % above the Monte Carlo sigma at every level. The coefficients are taken on the thresholds that the operating point reports, which in a deck of the schematic netlist at tt moved by 0.90 to 0.98 of a step of delvto on N1 or N3, so the kit's sigmas of the differences overstate what the coefficients multiply.

A step of delvto on one device moves the thresholds that the operating point reports for the other pairs too, since it moves xp, xn and tail in the sampling state. In a deck of the schematic netlist at tt, a 5 mV step on N1 moved the reported Diff(Vtn) by 4.5 to 4.7 mV and Diff(Vti) by 0.1 to 0.2 mV. The finite differences therefore step each pair's first device up and down and solve the changes of offset against the changes of every pair's difference together, which `montecarlo_checks.solve_slopes` does.

### The variant's search and floors

`citsam size --cell clsa` runs the same search on the variant's sizing fields, with the same filters, the model sigma from its three pairs and the limits of `signoff/clsa.limits.toml`, in which no row is out of reach. Each trial draws the cell with `mag/clsa.tcl`, judges and extracts it in its own run folder, runs the read bench at the four extreme corners and fits a, b and d to 50 wide Monte Carlo samples in decks of 10 copies. N1 and N2 keep two fingers, since with four the outputs stood more than 0.2 fF apart in the first trials, and the lengths stop where the first trials decided at no corner within the 1 ns that CLK is high.

| Devices | Fingers | Finger width (um) | Length (um) |
|---|---|---|---|
| N1, N2 | 2 | 0.42 to 3.0 | 0.15 to 0.5 |
| P1, P2 | 1 or 2 | 0.42 to 2.5 | 0.35 to 0.5 |
| P3, P4 | 1 or 2 | 0.42 to 1.5 | 0.35 to 0.5 |
| N3, N4 | 4 or 8 | 0.42 to 3.0 | 0.15 to 0.25 |
| N5, N6 | 2, 4 or 6 each | 0.42 to 3.0 | 0.15 to 0.2 |

The variant's choice holds one more order. Where no trial passes every filter and meets every row, the trials that miss energy alone come next, least area first, and then the trials that pass the filters and meet the area row, least kickback first.

The study clsa-least-area of `doc/search_clsa.rst` ran 100 trials in 6809 s on 8 cores, four at a time on two cores each, from the hand-sized block and two sizings with a larger latch pair that `sizing/starts_clsa/` holds. Two earlier starts of the study were stopped after their first trials. In the first, every trial with four latch fingers failed LVS, since the generator put the xp riser on a drain, which commit 942198e mended. In the second, those trials failed the symmetry check, and the wider range gave cells that decided at no corner. 57 trials of the study decided at every read corner and were fitted, and none passed the sigma filter. The least model sigma at VDD was 13.54 mV, from trial 93 at 127.80 um², and the least area of a trial that decided was the block's own, 119.57 um². No trial passed every filter, so the command chose none, and the block stays at its hand sizing.

`doc/confirm_clsa.rst`, written by `make confirm-clsa` at commit 3d67c19 on the block's RC netlist, with the same figures as its run at commit 441f2e1, gives 400 samples at every corner with sigmas of 16.21 to 18.24 mV and a probability of 0.9998 or more that the offset row fails. The model sigma at VDD and tt of `doc/compare_clsa.rst`, 18.24 mV, is 1.042 times the confirming sigma at tt, 17.51 mV.

For each row that the variant misses, `doc/attempts/clsa_ROW.rst` gives a hand calculation of the least figure that the plain topology reaches at the offset bound, the study's best figure and three attempts. Two of the attempts change the circuit, and `doc/attempts/clsa_topologies.rst` gives them in full: PMOS switches that take the input gates off the bitlines while CLK is high, and a clocked device in each branch above the input pair in place of the clocked foot. `make attempt-clsa ATTEMPT=NAME` draws such an attempt from `mag/attempts/clsa_NAME.tcl` and its hand-written schematic `mag/attempts/clsa_NAME.spice`, at the sizes of `sizing/clsa.toml`, judges it for DRC and LVS, extracts it with resistance and runs the read bench at every corner, in `build/attempts/clsa_NAME/`. The third attempt of each row is a sizing file in `doc/attempts/clsa/`, run with `citsam trial --cell clsa`.

| Row | Floor by hand | Best figure of the plain variant | Isolation switches at 0.42 um |
|---|---|---|---|
| offset | 8.0 mV of model sigma needs 12.9 um² of gate in the pairs, and the cell then measures at least 80.36 um² | 13.54 mV of model sigma, trial 93, and 62.5 mV on the block's offset row | 27.30 mV at ss_cold, met |
| decision_time | 56 ps for the discharge of the losing output, far below the row | 647.1 ps at ss_hot, the attempt with a stronger load pair and foot | 787.4 ps at ss_hot |
| energy | 46.4 fJ, below the row | 151.8 fJ at ff_hot, trial 99 | 164.3 fJ at ff_hot |
| kickback | 95.1 mV with no overlap, 119.2 mV for the block's input pair | 58.5 mV at ff_hot, trial 22, whose input pair is outside the bound | 13.5 mV at ff_hot, met |
| area | 78.357 um² for the least cell at the bound, which fails the read bench | 119.57 um², the block | 119.57 um² |

The isolation switches at 0.42 um meet the offset and kickback rows at every corner at the plain variant's area, where the plain variant meets neither. They are named here and not built as a variant of their own, which the plan asks for with its own name, views and locked limits.

`citsam kickback` runs one deck on the extracted netlist at one corner. Tail's swing at the CLK rise comes from a copy whose bitlines stay on sources at Vpc, and the hand figure Cgs·ΔV(tail)/(Cbl + Cgs) takes Cgs as two thirds of Cox·W·L and the source overlap of N4's fingers, from the kit's toxe and cgso. A second copy releases its bitlines as CLK rises and gives the kickback that the same deck simulates. `make kickback-clsa` runs it at ff 125 C. `doc/confirm_clsa.rst` comes from `make confirm-clsa`, the confirming run of the variant in decks of 10 copies, and `tests/test_clsa_sigma.py` holds the model sigma at VDD and tt of `doc/compare_clsa.rst` within 10 % of its sigma at tt.

| Command | Does |
|---|---|
| `citsam size --cell clsa` | The search on the variant, with `sizing/clsa.toml` as its sizing file |
| `citsam trial --cell clsa FILE` | Draws, judges and simulates one sizing file of the variant as the search does |
| `make size-clsa` | Runs the study clsa-least-area. `citsam size --cell clsa --study clsa-least-area --trials 0 --report doc/search_clsa.rst` wrote its report again from the study |
| `make attempt-clsa ATTEMPT=NAME` | Draws and runs an attempt of `mag/attempts/` |
| `make kickback-clsa` | Runs `citsam kickback` on the built variant at ff 125 C |
| `make confirm-clsa` | Runs the confirming Monte Carlo of the built variant and writes `doc/confirm_clsa.rst` |

`signoff/clsa.toml` plants the faults whose targets pass on the clean block.

| Fault | Patch | Fails |
|---|---|---|
| clsa_reset_short | P3's source shorted to its drain in the layout generator | lvs |
| clsa_no_dummies | The gates of both end dummies of the input row erased down to their diffusion | `make check-layout-clsa` |
| clsa_no_guard_ring | The p+ guard ring left out | `make check-layout-clsa` |
| clsa_unbalanced_outputs | A metal2 plate under the cell on the outp riser | `make check-layout-clsa` |
| clsa_sign | The sign of the input pair's column flipped in the fitter of any count of pairs | spec:sigma_model |

clsa_input_half_width waits for a sizing that meets the offset row, and is listed in `signoff/pending` until then. clsa_sign flips the input pair's term because, at 0.7 VDD, its coefficient times the sigma of its difference is the largest of the three at every corner of `doc/fit_clsa.rst`.

## Repository

| Folder | Holds |
|---|---|
| `citsam/` | The Python package |
| `sizing/` | The chosen sizing, and in `starts/`, `starts_rc/`, `starts_stretch/` and `starts_margin/` the sizings that the studies ltsa-offset-bound, ltsa-rc, ltsa-stretch and ltsa-margin tried first |
| `xschem/` | Schematics, symbols and the scripts that type the schematics |
| `mag/` | The Magic layout generators |
| `benches/` | The ngspice decks that `signoff` runs, their templates and the script that types them |
| `lef/` | The committed LEF views |
| `signoff/` | Configuration, locked limits copy, pending list |
| `tests/` | pytest suites, `cases/` with the inputs written here, `fixtures/` with files taken from `signoff`'s runs, `faults/` with the planted faults |
| `verilog/` | The behavioural model |
| `doc/` | Datasheet, design review table, the fit, comparison, search and confirming reports, study decks, and `attempts/` with the record of the energy, decision-time and stretch-row attempts |
| `tests/layouts.py` | Draws the small layouts that the layout check's tests read, at test time |
