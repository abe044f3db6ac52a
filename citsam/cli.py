import argparse
import importlib
import os
from pathlib import Path

from citsam import corners

CELL_LIMITS = "the limits file, by default signoff/CELL.limits.toml for the block of --cell"
CELL_NETLIST = "the extracted netlist, by default build/extracted/CELL.spice for the block of --cell"

# the paths that follow the block of --cell where they are not given
CELL_PATHS = {
    "netlist": "build/extracted/{cell}.spice",
    "schematic": "build/{cell}/{cell}.spice",
    "offset_runs": "build/signoff/{cell}/spec/offset",
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="citsam")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("sizing", help="check a sizing file, and write it for the layout generator")
    check.add_argument("file", type=Path)
    check.add_argument("--tcl", type=Path, help="write the sizes as a Tcl array to this file")
    check.add_argument("--clock", type=Path, help="write the CLK-low time as a SPICE parameter to this file")

    layout = commands.add_parser("check-layout", help="check the dummies and the p+ guard ring of the input pair")
    layout.add_argument("gds", type=Path)
    layout.add_argument("--cell", default="ltsa",
                        help="the block, whose topology tells the input pair and whose layout cell is checked, "
                             "or else the only top cell")

    symmetry = commands.add_parser("check-symmetry",
                                   help="compare the capacitance on outp and outn in an extracted netlist")
    symmetry.add_argument("netlist", type=Path)
    symmetry.add_argument("--cell", default="ltsa", help="the block, whose outputs are compared")

    wires = commands.add_parser("resistance", help="the resistance from each net's root to its device terminals "
                                                   "in an RC extracted netlist")
    wires.add_argument("netlist", type=Path)
    wires.add_argument("--cell", default="ltsa")

    fitting = commands.add_parser("fit", help="fit the offset to Diff(Vtn) and Diff(Vtp) by wide Monte Carlo")
    fitting.add_argument("--netlist", type=Path, help=CELL_NETLIST)
    fitting.add_argument("--cell", default="ltsa")
    fitting.add_argument("--limits", type=Path, help=CELL_LIMITS)
    fitting.add_argument("--corners", default="tt", help="corner names separated by commas, or all")
    fitting.add_argument("--levels", help="precharge levels as fractions of VDD, by default those of row sigma_model")
    fitting.add_argument("--samples", type=int, default=100)
    fitting.add_argument("--copies", type=int, help="copies in each deck, by default 25 extracted or 50 schematic")
    fitting.add_argument("--seed", type=int, default=1)
    fitting.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    fitting.add_argument("--out", type=Path, default=Path("build/fit"))
    fitting.add_argument("--report", type=Path, help="write a report in reStructuredText with its plots beside it")
    fitting.add_argument("--checks", action="store_true",
                         help="at the first corner, compare a and b with finite differences, the sigma with 30 "
                              "single-copy samples, and the wide deck's speed with one run for every step")
    fitting.add_argument("--schematic", type=Path,
                         help="the schematic netlist for the speed comparison, by default build/CELL/CELL.spice")
    fitting.add_argument("--speed-samples", type=int, default=2,
                         help="samples found with one ngspice run for every bisection step")
    fitting.add_argument("--offset-runs", type=Path,
                         help="the run folders of the offset row that signoff run left, by default "
                              "build/signoff/CELL/spec/offset")

    compare = commands.add_parser("compare", help="set the Pelgrom area rule, the fitted model and Monte Carlo "
                                                  "side by side for two sizings")
    # one metavar for both files, because Python 3.11's help formatter fails on a pair of them for a positional
    compare.add_argument("reference", nargs=2, metavar="FILE",
                         help="the reference sizing file, then its extracted netlist")
    compare.add_argument("other", nargs="*", metavar="FILE",
                         help="the sizing file set against it, then its extracted netlist, or nothing to take "
                              "the reference alone")
    compare.add_argument("--names", default=None,
                         help="a label for each sizing, separated by a comma, by default reference,other")
    compare.add_argument("--cell", default="ltsa")
    compare.add_argument("--limits", type=Path, help=CELL_LIMITS)
    compare.add_argument("--corners", default="tt", help="corner names separated by commas, or all")
    compare.add_argument("--levels", help="precharge levels as fractions of VDD, by default those of row sigma_model")
    compare.add_argument("--samples", type=int, default=200)
    compare.add_argument("--target-mv", type=float, default=8.0,
                         help="the sigma of offset that the area rule sizes for, in mV")
    compare.add_argument("--seed", type=int, default=1)
    compare.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    compare.add_argument("--offset-runs", type=Path, nargs="+", metavar="FOLDER",
                         help="the offset row's run folders that signoff run left, one for each sizing")
    compare.add_argument("--out", type=Path, default=Path("build/compare"))
    compare.add_argument("--report", type=Path, help="write a report in reStructuredText with its plot beside it")

    size = commands.add_parser("size", help="search for the least-area sizing that meets every row, on extracted "
                                            "candidates")
    size.add_argument("--cell", default="ltsa", help="the block whose sizing fields the search ranges over")
    size.add_argument("--study", default=None, help="the study's name, by default CELL-least-area")
    size.add_argument("--seed", type=int, default=None, help="the TPE sampler's seed, by default 1")
    size.add_argument("--trials", type=int, required=True,
                      help="run trials until the study holds this many, or with 0 read the study as it is")
    size.add_argument("--storage", default=None,
                      help="a database URL, or a file for SQLite, by default build/search/study.db")
    size.add_argument("--workers", type=int, default=1, help="trials at once")
    size.add_argument("--cores", type=int, default=4, help="cores for each trial's simulations")
    size.add_argument("--out", type=Path, default=None, help="run folders, by default build/search")
    size.add_argument("--sizing", type=Path, default=None,
                      help="the sizing file that a new study starts from and the choice is written to, by default "
                           "sizing/CELL.toml")
    size.add_argument("--start", type=Path, action="append", default=None,
                      help="a sizing file that a new study tries first, given once for each file, by "
                           "default the file of --sizing")
    size.add_argument("--limits", type=Path, help=CELL_LIMITS)
    size.add_argument("--report", type=Path, help="write a report in reStructuredText with its plot beside it")
    size.add_argument("--confirm", type=int, default=0, metavar="COUNT",
                      help="try at most this many trials, in the order of the choice, through the offset row in a "
                           "scratch copy and the confirming Monte Carlo, and choose the first that stands")
    size.add_argument("--confirm-seed", type=int, default=7, help="the confirming run's seed")
    size.add_argument("--margins", action="store_true",
                      help="start a study that holds decision_time 5 %% inside its row and bounds the model sigma "
                           "where a fresh draw of the offset row fails with a probability of 0.05, and confirm "
                           "against that probability")
    size.add_argument("--confirm-workers", type=int, default=os.cpu_count() or 1)

    confirming = commands.add_parser("confirm", help="the confirming wide Monte Carlo of the offset at Vpc = VDD "
                                                     "at every corner")
    confirming.add_argument("--netlist", type=Path, help=CELL_NETLIST)
    confirming.add_argument("--cell", default="ltsa")
    confirming.add_argument("--limits", type=Path, help=CELL_LIMITS)
    confirming.add_argument("--corners", default="all", help="corner names separated by commas, or all")
    confirming.add_argument("--samples", type=int, default=400)
    confirming.add_argument("--seed", type=int, default=7,
                            help="the decks take seeds from 1000 times this, apart from the fit's")
    confirming.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    confirming.add_argument("--copies", type=int, help="copies of the cell in each deck, by default 25 of an "
                                                       "extracted netlist and 50 of a schematic")
    confirming.add_argument("--out", type=Path, default=Path("build/confirm"))
    confirming.add_argument("--from", dest="stored", type=Path,
                            help="judge the samples of this file, which an earlier run wrote, instead of simulating, "
                                 "with the count of --samples at each corner")
    confirming.add_argument("--offset-run", type=Path,
                            help="a signoff run folder whose offset row is judged and printed beside")
    confirming.add_argument("--report", type=Path, help="write a report in reStructuredText")

    single = commands.add_parser("trial", help="draw, judge and simulate one sizing file as a trial of the search")
    single.add_argument("file", type=Path)
    single.add_argument("--out", type=Path, default=Path("build/search/single"))
    single.add_argument("--cores", type=int, default=4)
    single.add_argument("--cell", default="ltsa")
    single.add_argument("--limits", type=Path, help=CELL_LIMITS)
    single.add_argument("--margins", action="store_true", help="judge the figures against the bounds of a study "
                                                                "with margins")

    agree = commands.add_parser("check-search", help="compare the search's record in a sizing file with a "
                                                     "signoff run of the block")
    agree.add_argument("file", type=Path)
    agree.add_argument("run", type=Path, help="the run folder of signoff run, such as build/signoff/ltsa")

    floor_study = commands.add_parser("floor", help="the energy floor of the topology and the buffered attempt, "
                                                    "at schematic level on the read bench")
    floor_study.add_argument("--limits", type=Path, default=corners.LIMITS)
    floor_study.add_argument("--sizing", type=Path, default=Path("sizing/ltsa.toml"))
    floor_study.add_argument("--cells", type=Path, default=Path("doc/studies/energy_floor.spice"))
    floor_study.add_argument("--bench", type=Path, default=Path("benches/read.sp"))
    floor_study.add_argument("--extracted", type=Path, default=Path("build/extracted/ltsa.spice"))
    floor_study.add_argument("--run", type=Path, default=Path("build/signoff/ltsa"),
                             help="the signoff run of the block, whose read figures the study's deck must repeat")
    floor_study.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    floor_study.add_argument("--out", type=Path, default=Path("build/floor"))
    floor_study.add_argument("--report", type=Path, help="write the study's report in reStructuredText")

    sheet = commands.add_parser("datasheet", help="write the datasheet from a signoff run, the fit report and the "
                                                  "confirming report")
    sheet.add_argument("run", type=Path, help="the run folder of signoff run, such as build/signoff/ltsa")
    sheet.add_argument("--out", type=Path, required=True)
    sheet.add_argument("--fit", type=Path, default=Path("doc/fit.rst"))
    sheet.add_argument("--confirm", type=Path, default=Path("doc/confirm.rst"))
    sheet.add_argument("--clock-low", type=Path, default=Path("doc/clock_low.rst"))
    sheet.add_argument("--limits", type=Path, default=corners.LIMITS)
    sheet.add_argument("--sizing", type=Path, default=Path("sizing/ltsa.toml"))
    sheet.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    sheet.add_argument("--bench", type=Path, default=Path("benches/read.sp"))
    sheet.add_argument("--model", type=Path, default=Path("verilog/ltsa.v"))

    crossing = commands.add_parser("crossings", help="run the read and offset benches at the crossings and judge "
                                                     "each case against the rows")
    crossing.add_argument("--limits", type=Path, default=corners.LIMITS)
    crossing.add_argument("--extracted", type=Path, default=Path("build/extracted/ltsa.spice"))
    crossing.add_argument("--out", type=Path, default=Path("build/crossings"))
    crossing.add_argument("--cores", type=int, default=os.cpu_count() or 1)
    crossing.add_argument("--from-runs", action="store_true",
                          help="judge the runs already in the output folder instead of simulating")
    crossing.add_argument("--report", type=Path, help="write the study's report in reStructuredText")

    low = commands.add_parser("clock-low", help="bisect the least CLK-low time of the read bench at every corner, "
                                                "on the deck of a signoff run")
    low.add_argument("--run", type=Path, default=Path("build/signoff/ltsa"),
                     help="the signoff run whose read decks are run again, which must be a run of these files")
    low.add_argument("--limits", type=Path, default=corners.LIMITS)
    low.add_argument("--sizing", type=Path, default=Path("sizing/ltsa.toml"))
    low.add_argument("--extracted", type=Path, default=Path("build/extracted/ltsa.spice"))
    low.add_argument("--short-ps", type=int, default=200, help="the short end of the bracket, where the bench "
                                                               "must fail")
    low.add_argument("--hand-corner", default="tt", help="the corner of the hand calculation")
    low.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    low.add_argument("--out", type=Path, default=Path("build/clock_low"))
    low.add_argument("--report", type=Path, help="write the study's report in reStructuredText")

    again = commands.add_parser("reseed", help="run the fit again on fresh seeds and check that b grows as the "
                                               "precharge falls")
    again.add_argument("--netlist", type=Path, help=CELL_NETLIST)
    again.add_argument("--cell", default="ltsa")
    again.add_argument("--limits", type=Path, help=CELL_LIMITS)
    again.add_argument("--samples", type=int, default=200, help="the samples at each corner above -40 C")
    again.add_argument("--cold-samples", type=int, default=800, help="the samples at each corner at -40 C")
    again.add_argument("--seeds", default="1,11", help="the seed of the fit report, then the fresh seed")
    again.add_argument("--fit-report", type=Path, default=Path("doc/fit.rst"),
                       help="the report whose seeds the first set repeats")
    again.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    again.add_argument("--out", type=Path, default=Path("build/reseed"))
    again.add_argument("--from", dest="stored", nargs=2, type=Path, metavar=("FIRST", "FRESH"),
                       help="judge two samples files that an earlier run wrote instead of simulating")
    again.add_argument("--report", type=Path, help="write the report in reStructuredText with its plot beside it")

    kick = commands.add_parser("kickback", help="the swing of tail at the CLK rise and the input device's gate "
                                                "capacitances, for the hand calculation of the variant's kickback")
    kick.add_argument("--cell", default="clsa")
    kick.add_argument("--netlist", type=Path, help=CELL_NETLIST)
    kick.add_argument("--limits", type=Path, help=CELL_LIMITS)
    kick.add_argument("--corner", default="ff_hot")
    kick.add_argument("--out", type=Path, default=Path("build/kickback"))

    bench = commands.add_parser("bench-fit", help="the fit bench that signoff runs for row 6")
    bench.add_argument("--cell", default="ltsa")
    bench.add_argument("--limits", type=Path, help=CELL_LIMITS)
    bench.add_argument("--training", type=int, default=100)
    bench.add_argument("--fresh", type=int, default=50)
    bench.add_argument("--copies", type=int)
    bench.add_argument("--workers", type=int, default=1)
    bench.add_argument("--cache", type=Path, default=Path("build/cache"))

    arguments = parser.parse_args(argv)
    if getattr(arguments, "limits", Path()) is None:
        try:
            arguments.limits = corners.limits_path(arguments.cell)
        except corners.SpecificationError as error:
            parser.error(str(error))
    if arguments.command == "compare" and arguments.names is None:
        arguments.names = "reference,other" if arguments.other else "reference"
    if arguments.command == "size" and arguments.sizing is None:
        arguments.sizing = Path(f"sizing/{arguments.cell}.toml")
    if arguments.command in ("fit", "confirm", "reseed", "kickback"):
        for name, pattern in CELL_PATHS.items():
            if getattr(arguments, name, Path()) is None:
                setattr(arguments, name, Path(pattern.format(cell=arguments.cell)))
    module, function = COMMANDS[arguments.command]
    return getattr(importlib.import_module(f"citsam.{module}"), function)(arguments)


# each command's module is loaded only when the command runs, so that the build steps need no NumPy
COMMANDS = {
    "sizing": ("sizing", "sizing_command"),
    "check-layout": ("layout_rules", "check_layout_command"),
    "check-symmetry": ("layout_rules", "check_symmetry_command"),
    "resistance": ("resistance", "resistance_command"),
    "fit": ("fit", "fit_command"),
    "compare": ("compare", "compare_command"),
    "size": ("search", "size_command"),
    "confirm": ("confirm", "confirm_command"),
    "trial": ("search_trial", "trial_command"),
    "check-search": ("agreement", "check_search_command"),
    "bench-fit": ("fit", "bench_fit_command"),
    "floor": ("floor_study", "floor_command"),
    "datasheet": ("datasheet", "datasheet_command"),
    "crossings": ("crossings", "crossings_command"),
    "reseed": ("reseed_study", "reseed_command"),
    "clock-low": ("clock_low", "clock_low_command"),
    "kickback": ("kickback", "kickback_command"),
}
