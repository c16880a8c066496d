import argparse
import sys
import time
from pathlib import Path

from . import comparison, cost, decklist, extraction, gate, history, liberty, ngspice, records, steps
from .functions import FunctionError, derive
from .kit import CORNERS, Kit, KitError, corner, write_views
from .netlist import NetlistError
from .records import CellEquivalence, CellTables, CellView, KitHeader
from .vericell import VeriCellError, load

# Errors of bad arguments and inputs end a command with one line; anything else is a fault of catra and keeps its trace.
INPUT_ERRORS = (KitError, NetlistError, VeriCellError, FunctionError, records.RecordError, liberty.LibertyError,
                ngspice.SimulationError, ValueError, OSError)  # SwitchError, EquivalenceError and OrderError are ValueErrors


def views_command(arguments):
    corner(arguments.corner)
    for path in write_views(Kit(arguments.kit), arguments.cells, arguments.corner, Path(arguments.views)):
        print(path)


def characterise_command(arguments):
    from .flow import characterise
    corner(arguments.corner)
    if arguments.jobs is not None and arguments.jobs < 1:
        raise ValueError(f"--jobs must be at least 1, not {arguments.jobs}")
    started = time.monotonic()
    for path in characterise(arguments.cells, arguments.corner, Path(arguments.views), Path(arguments.tables),
                             jobs=arguments.jobs, root=Path(arguments.build), keep_raw=arguments.keep_raw,
                             predictions=Path(arguments.predictions),
                             table_list=None if arguments.constraint_tables is None else Path(arguments.constraint_tables)):
        print(path)
    print(f"characterised {len(arguments.cells)} cells at {arguments.corner} in {time.monotonic() - started:.0f} s")


def gate_command(arguments):
    corner(arguments.corner)
    tables = [CellTables.load(arguments.tables, arguments.corner, cell) for cell in arguments.cells]
    listed = pending_rows(arguments.pending, "study:constraints:")
    decision, written = kit_types(arguments)
    misses = gate.misses(tables, listed)
    missing, stale = gate.listed_constraints(tables, listed)
    for line in gate.summary(tables):
        print(line)
    for line in missing:
        print(f"left out of the Liberty, listed in {arguments.pending}: {line}")
    for key in stale:
        misses.append(f"{key} now passes; remove its row from {arguments.pending}")

    # each arc type's median against the kit
    for figure in decision.every.values():
        print(f"kit median by arc type, every cell: {comparison.type_line(figure, decision.bound)}")
    for cell, missed in decision.left_out.items():
        types = ", ".join(f"{timing_type} {value:.1f}%" for timing_type, value in missed.items())
        print(f"left out of the Liberty whole, its own median over {decision.bound:g}%: {cell} ({types})")
    if decision.left_out:
        for figure in decision.kept.values():
            print(f"kit median by arc type, over the cells that stay: {comparison.type_line(figure, decision.bound)}")
    misses += [f"kit median of {comparison.type_line(figure, decision.bound)}" for figure in decision.misses]
    misses += comparison.unlisted(decision, arguments.configuration, arguments.pending)
    print(f"kit medians by arc type written to {written}")

    if misses:
        for miss in misses:
            print(f"MISS {miss}")
        return 1
    left = f"; {gate.plural(len(missing), 'constraint table')} left out and listed" if missing else ""
    whole = (f"; {gate.plural(len(decision.left_out), 'cell')} left out whole and listed" if decision.left_out
             else "")
    print(f"accuracy gate: every table of {gate.plural(len(tables), 'cell')} that the Liberty holds is within its "
          f"bound, setup, hold, clock-gating and pulse-width tables included{left}; every arc type's median against "
          f"the kit is within {decision.bound:g}%{whole}")
    return 0


def kit_types(arguments):
    """The decision on each arc type's median against the kit, from the Liberty written of every cell and signoff's
    reference table of it; saved to arguments.kit_types before the Liberty is written again without left-out cells."""
    from .report import liberty_arcs
    lib = Path(arguments.lib) / arguments.corner / f"catra_{arguments.corner}.lib"
    reference = Path(arguments.reference or
                     f"build/signoff/{arguments.configuration}/models/reference.{arguments.corner}.csv")
    arcs = liberty_arcs(lib)
    if set(arcs) != set(arguments.cells):
        raise comparison.ComparisonError(f"{lib} holds {', '.join(sorted(arcs))}, not the cells gated "
                                         f"({', '.join(arguments.cells)}); run `catra liberty` on them")
    entries = comparison.read_reference(reference, f"signoff run signoff/{arguments.configuration}.toml --only "
                                                   "reference")
    if reference.stat().st_mtime < lib.stat().st_mtime:
        raise comparison.ComparisonError(f"{reference} is older than {lib}; run `signoff run "
                                         f"signoff/{arguments.configuration}.toml --only reference` again")
    decision = comparison.decide(entries, comparison.expected_types(arcs), arguments.corner, reference)
    written = records.save(decision, kit_types_path(arguments))
    return decision, written


def kit_types_path(arguments):
    return Path(arguments.kit_types or Path(arguments.tables) / arguments.corner / "kit-types.json")


def liberty_command(arguments):
    from . import contents
    from .verilog import timing_view
    corner_record = corner(arguments.corner)
    views = Path(arguments.views)
    cells = left_out_of(arguments)
    header = KitHeader.load(views / f"header.{arguments.corner}.json")
    measured = [CellTables.load(arguments.tables, arguments.corner, cell) for cell in cells]
    pending = contents.read_pending(arguments.pending)
    cell_views = {cell: CellView.load(views / f"{cell}.json") for cell in cells}
    paths = {cell: records.stage_file(views / f"{cell}.v", "catra views") for cell in cells}
    functional = {cell: path.read_text() for cell, path in paths.items()}
    functions = {cell: derive(load(path)) for cell, path in paths.items()}
    for cell in cells:
        checked = CellEquivalence.load(arguments.models, cell)
        if not checked.functions_equal:
            raise FunctionError(f"{cell}: the functions derived from the VeriCell and switch models are not equal "
                                f"({checked.functions_compared})")

    # every text is made before the first file is written
    name = f"catra_{arguments.corner}"
    out = Path(arguments.out)
    texts = {out / arguments.corner / f"{name}.lib":
             liberty.library_text(name, corner_record, header, measured, cell_views, functions, pending)}
    for record in measured:
        texts[out / "verilog" / f"{record.cell}.v"] = timing_view(functional[record.cell], record.arcs,
                                                                      record.constraints, record.widths)
    for path, text in texts.items():
        print(liberty.write(path, text))
    for path in liberty.remove_other_views(out / "verilog", cells):
        print(f"removed {path}, the Verilog view of a cell that this Liberty does not hold")


def left_out_of(arguments):
    """The cells to write: those given, less the cells that catra gate's record leaves out whole."""
    if arguments.leave_out is None:
        return list(arguments.cells)
    decision = comparison.KitTypes.load(arguments.leave_out)
    if decision.corner != arguments.corner:
        raise comparison.ComparisonError(f"{arguments.leave_out} is the gate's record of {decision.corner}, not of "
                                         f"{arguments.corner}")
    unknown = sorted(set(decision.left_out) - set(arguments.cells))
    if unknown:
        raise comparison.ComparisonError(f"{arguments.leave_out} leaves out {', '.join(unknown)}, which is not among "
                                         f"the cells given")
    for cell, missed in decision.left_out.items():
        types = ", ".join(f"{timing_type} {value:.1f}%" for timing_type, value in missed.items())
        print(f"{cell} is left out of the Liberty whole: its own median against the kit exceeds "
              f"{decision.bound:g}% in {types}")
    cells = [cell for cell in arguments.cells if cell not in decision.left_out]
    if not cells:
        raise comparison.ComparisonError(f"{arguments.leave_out} leaves out every cell, so no Liberty is written")
    return cells


def equivalence_command(arguments):
    from .equivalence import check_cells, verdict_line
    corner(arguments.corner)
    if arguments.jobs is not None and arguments.jobs < 1:
        raise ValueError(f"--jobs must be at least 1, not {arguments.jobs}")
    listed = pending_rows(arguments.pending, "study:equivalence:")
    checked = check_cells(arguments.cells, arguments.views, arguments.models, arguments.corner, arguments.jobs,
                          Path(arguments.build), lambda text: print(text, flush=True))
    for record in checked:
        print(verdict_line(record))
    failed = [record.cell for record in checked if not record.passed and record.cell not in listed]
    misses = [record.cell for record in checked if not record.passed and record.cell in listed]
    stale = [record.cell for record in checked if record.passed and record.cell in listed]
    if misses:
        print(f"equivalence: listed misses in {arguments.pending}: {', '.join(misses)}")
    if stale:
        print(f"equivalence: {', '.join(stale)} now pass; remove their rows from {arguments.pending}")
    if failed:
        print(f"equivalence: {len(failed)} of {len(checked)} cells fail: {', '.join(failed)}")
    if failed or stale:
        return 1
    print(f"equivalence: {len(checked) - len(misses)} of {len(checked)} cells pass")
    return 0


def calibrate_command(arguments):
    from .fights import calibrate, problems
    from .flow import current_origin
    corner(arguments.corner)
    listed = pending_rows(arguments.pending, "study:strengths:")
    calibration = calibrate(arguments.corner, current_origin(1), Path(arguments.build))
    records.save(calibration, Path(arguments.out) / f"strengths.{arguments.corner}.json")
    verdicts = [item.verdict for item in calibration.readings]
    print(f"strengths at {arguments.corner}: {verdicts.count('agrees')} of {len(verdicts)} calibration fights resolve "
          f"as ngspice does, {verdicts.count('miss')} left at X, {verdicts.count('wrong')} at a wrong level; "
          f"mobility ratio {calibration.mobility_ratio:g} and win ratio {calibration.win_ratio:g} committed, "
          f"{calibration.chosen_mobility_ratio:.3f} and {calibration.chosen_win_ratio:.3f} chosen")
    found = problems(calibration, listed)
    for line in found:
        print(f"strengths: {line}")
    return 1 if found else 0


def calibration_report_command(arguments):
    from .report import write_strength_report
    print(write_strength_report(arguments))


def predictions_command(arguments):
    from .flow import current_origin
    from .order import predict_cell, summary_line
    origin = current_origin(1)
    failed = []
    for cell in arguments.cells:
        record = predict_cell(cell, arguments.views, origin)
        records.save(record, Path(arguments.out) / f"{cell}.json")
        print(summary_line(record))
        if record.errors:
            failed.append(cell)
    if failed:
        print(f"predictions: {len(failed)} of {len(arguments.cells)} cells could not be analysed: {', '.join(failed)}")
        return 1
    print(f"predictions: {len(arguments.cells)} cells analysed on both models; disagreements are listed, not failed")
    return 0


def predictions_report_command(arguments):
    from .report import write_prediction_report
    print(write_prediction_report(arguments))


def pending_rows(path, prefix):
    """The items of the pending list's rows under prefix, such as the cell of study:equivalence:CELL."""
    items = set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and not line.startswith("#") and fields[0].startswith(prefix):
            items.add(fields[0][len(prefix):])
    return items


def equivalence_report_command(arguments):
    from .report import write_equivalence_report
    print(write_equivalence_report(arguments))


def report_command(arguments):
    from .report import write_report
    print(write_report(arguments, "test"))


def library_report_command(arguments):
    from . import contents
    from .report import RUNS, liberty_arcs, signoff_of, write_report

    # everything is read and checked before the report and the README are written
    measured = [CellTables.load(arguments.tables, arguments.corner, cell) for cell in arguments.cells]
    signoff_of(arguments.signoff, RUNS["library"])
    pending = contents.read_pending(arguments.pending)
    lib = Path(arguments.lib) / arguments.corner / f"catra_{arguments.corner}.lib"
    held = set(liberty_arcs(lib))
    if held != set(arguments.cells):
        raise ValueError(f"{lib} holds {', '.join(sorted(held))}, not the cells named, {', '.join(arguments.cells)}; "
                         "run `make library` again")
    readme = Path(arguments.readme)
    if not readme.is_file():
        raise ValueError(f"{readme} does not exist; its library contents cannot be written")
    described = contents.describe(measured, arguments.corner, pending)
    text = contents.readme_with(readme.read_text(), contents.markdown_lines(described), readme)

    print(write_report(arguments, "library"))
    readme.write_text(text)
    print(f"{readme}: library contents rewritten")


def summary_command(arguments):
    from .report import summary_lines
    for line in summary_lines(Path(arguments.lib), arguments.corner, left_out_of(arguments)):
        print(line)


def parser():
    top = argparse.ArgumentParser(prog="catra", description="Characterise sequential cells of the kit in ngspice.")
    commands = top.add_subparsers(dest="command", required=True)

    def add(name, function, help_text, cells=True):
        command = commands.add_parser(name, help=help_text, description=help_text,
                                      formatter_class=argparse.ArgumentDefaultsHelpFormatter)
        command.set_defaults(function=function)
        if cells:
            command.add_argument("cells", nargs="+", help="full cell names, such as sky130_fd_sc_hd__dlxtp_1")
        return command

    # SHARED OPTIONS
    def corner_option(command):
        command.add_argument("--corner", default="tt", help=f"corner, one of {', '.join(CORNERS)}")

    def views_option(command):
        command.add_argument("--views", default="build/views", help="folder of the extracted kit views")

    def tables_option(command):
        command.add_argument("--tables", default="build/tables", help="folder of the measured tables, by corner")

    def build_option(command):
        command.add_argument("--build", default="build", help="folder of the run folders and the deck cache")

    def jobs_option(command, text):
        command.add_argument("-j", "--jobs", type=int, default=None,
                             help=f"{text}; none given means one for each core this process may use")

    # KIT AND NGSPICE
    views = add("views", views_command, "extract the kit views of cells")
    corner_option(views)
    views_option(views)
    views.add_argument("--kit", default="sky130hd", help="kit whose cells are read")

    measure = add("characterise", characterise_command,
                  "measure delay, slew, capacitance and the predicted setup, hold and clock-gating checks in ngspice")
    corner_option(measure)
    views_option(measure)
    tables_option(measure)
    build_option(measure)
    jobs_option(measure, "ngspice workers")
    measure.add_argument("--keep-raw", action="store_true", help="keep the raw files after they are read")
    measure.add_argument("--predictions", default="build/predictions",
                         help="folder of the records of catra predictions, whose checks are measured")
    measure.add_argument("--constraint-tables", default=None,
                         help="file of the constraint tables to measure, one CELL NAME a line; all predicted ones "
                              "when not given")

    gate_check = add("gate", gate_command, "fail on any table whose held-out or step-halving check misses its bound, "
                     "and on any setup, hold, clock-gating or pulse-width table that is void or misses its held-out "
                     "bound")
    corner_option(gate_check)
    tables_option(gate_check)
    gate_check.add_argument("--pending", default="signoff/pending",
                            help="pending list whose study:constraints:CELL/PIN/TIMING_TYPE/EDGE_constraint rows name "
                                 "the constraint tables left out of the Liberty, with min_pulse_width as the "
                                 "TIMING_TYPE of a pulse-width table, rise_constraint for a high pulse and "
                                 "fall_constraint for a low one")
    gate_check.add_argument("--configuration", default="ci",
                            help="signoff configuration signoff/NAME.toml whose reference table is read and whose "
                                 "NAME:liberty:CELL/CORNER/present rows name the cells left out whole")
    gate_check.add_argument("--reference", default=None,
                            help="signoff's table of our entries beside the kit's; by default "
                                 "build/signoff/NAME/models/reference.CORNER.csv")
    gate_check.add_argument("--lib", default="build/lib", help="folder of the Liberty written of every cell")
    gate_check.add_argument("--kit-types", default=None,
                            help="record of the medians by arc type and the cells left out; by default "
                                 "kit-types.json in the corner's tables folder")

    library = add("liberty", liberty_command, "write the corner's Liberty library and the Verilog views")
    corner_option(library)
    views_option(library)
    tables_option(library)
    library.add_argument("--out", default="build/lib", help="folder of the written library and Verilog views")
    library.add_argument("--models", default="build/models",
                         help="folder of the equivalence records, whose function comparison must hold")
    library.add_argument("--leave-out", default=None,
                         help="catra gate's record of the medians by arc type; the cells it leaves out are not written")
    library.add_argument("--pending", default="signoff/pending",
                         help="pending list whose rows the library's contents comment gives for what it leaves out")

    summary = add("summary", summary_command, "print the cells and arcs of the written Liberty library")
    corner_option(summary)
    summary.add_argument("--lib", default="build/lib", help="folder of the written library and Verilog views")
    summary.add_argument("--leave-out", default=None,
                         help="catra gate's record of the medians by arc type; the cells it leaves out are not in the "
                              "library")

    # MODELS
    models = add("equivalence", equivalence_command,
                 "decide whether each cell's switch-level model equals its Verilog model, and play it back in ngspice")
    corner_option(models)
    views_option(models)
    build_option(models)
    models.add_argument("--models", default="build/models", help="folder of the equivalence records and step machines")
    jobs_option(models, "cells decided and playback decks run at once")
    models.add_argument("--pending", default="signoff/pending",
                        help="pending list whose study:equivalence:CELL rows name the cells that may fail")

    calibration = add("calibrate", calibrate_command,
                      "run the calibration fights of the switch model's strength rule in ngspice", cells=False)
    corner_option(calibration)
    build_option(calibration)
    calibration.add_argument("--out", default="build/models", help="folder of the calibration record")
    calibration.add_argument("--pending", default="signoff/pending",
                             help="pending list whose study:strengths:FIGHT rows name the fights left at X")

    predictions = add("predictions", predictions_command,
                      "predict the timing checks and module paths of each cell from both models, beside the kit's")
    views_option(predictions)
    predictions.add_argument("--out", default="build/predictions", help="folder of the prediction records")

    # REPORTS
    report = add("report", report_command, "write reports/CORNER.md from the run of make test")
    corner_option(report)
    tables_option(report)
    report.add_argument("--signoff", default="build/signoff/ci/report.json", help="signoff's report of make test")
    report.add_argument("--times", nargs="*", default=[], help="wall-time records written by .ci/run")
    report.add_argument("--out", default="reports", help="folder of the report")
    report.add_argument("--kit-types", default=None,
                        help="catra gate's record of the medians by arc type; by default kit-types.json in the "
                             "corner's tables folder")
    report.add_argument("--plots", default="build/plots", help="folder of the histogram plots")

    library_report = add("library-report", library_report_command,
                         "write reports/library-CORNER.md from the run of make library")
    corner_option(library_report)
    tables_option(library_report)
    library_report.add_argument("--signoff", default="build/signoff/catra/report.json",
                                help="signoff's report of make library")
    library_report.add_argument("--out", default="reports", help="folder of the report")
    library_report.add_argument("--kit-types", default=None,
                                help="catra gate's record of the medians by arc type; by default kit-types.json in "
                                     "the corner's tables folder")
    library_report.add_argument("--plots", default="build/plots", help="folder of the histogram plots")
    library_report.add_argument("--lib", default="build/lib",
                                help="folder of the written library, which must hold exactly the cells named")
    library_report.add_argument("--pending", default="signoff/pending",
                                help="pending list whose rows the library's contents give for what it leaves out")
    library_report.add_argument("--readme", default="README.md",
                                help="README whose block between the library contents markers is rewritten")

    models_report = add("equivalence-report", equivalence_report_command, "write reports/equivalence.md")
    models_report.add_argument("--models", default="build/models", help="folder of the equivalence records")
    models_report.add_argument("--out", default="reports", help="folder of the report")

    predictions_report = add("predictions-report", predictions_report_command, "write reports/predictions.md")
    predictions_report.add_argument("--predictions", default="build/predictions",
                                    help="folder of the prediction records")
    predictions_report.add_argument("--out", default="reports", help="folder of the report")

    calibration_report = add("calibration-report", calibration_report_command, "write reports/strengths.md",
                             cells=False)
    corner_option(calibration_report)
    calibration_report.add_argument("--models", default="build/models", help="folder of the calibration record")
    calibration_report.add_argument("--out", default="reports", help="folder of the report")

    # DECKS FOR OTHER MACHINES, AND STUDIES OF THEIR COST
    decklist.add_command(commands)
    cost.add_command(commands)
    steps.add_command(commands)
    history.add_command(commands)
    extraction.add_command(commands)
    return top


def known_cells(names, kit_name):
    """The full names of the cells, each of which the kit must hold; an unknown one is named with the kit's file."""
    kit = Kit(kit_name)
    kit.check_cells(names)
    return [kit.cell_name(name) for name in names]


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if getattr(arguments, "corner", None) is not None:
            corner(arguments.corner)
        if getattr(arguments, "cells", None):
            arguments.cells = known_cells(arguments.cells, getattr(arguments, "kit", "sky130hd"))
        if isinstance(getattr(arguments, "cell", None), str):
            (arguments.cell,) = known_cells([arguments.cell], "sky130hd")
        return arguments.function(arguments) or 0
    except INPUT_ERRORS as error:
        message = str(error).strip().splitlines() or [type(error).__name__]
        print(f"catra {arguments.command}: {' '.join(line.strip() for line in message)}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        # the cache is written entry by entry, each whole, so an interrupted run leaves nothing to clean up
        text = f"catra {arguments.command}: interrupted"
        if getattr(arguments, "build", None) is not None:
            text += (f"; the decks that finished are kept in {Path(arguments.build) / 'cache'} and are read, not run, "
                     "next time")
        print(text, file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
