import dataclasses
import re
from pathlib import Path

from . import comparison, constraints, records, widths
from .gate import check_label, checks, counted, heldout_error, heldout_place, label, library_figure
from .gate import worst_constraint
from .kit import Kit, liberty_timing_groups, width_tables_of
from .records import CellTables, read_json
from .widths import kit_value

PS, FF = 1e-12, 1e-15


class ReportError(ValueError):
    pass


def axis(values, unit, digits):
    return ", ".join(f"{value / unit:.{digits}f}" for value in values)


# PROVENANCE

def origin_section(records):
    lines = ["| cell | tables written by | points simulated by |", "|---|---|---|"]
    for record in records:
        shares = "; ".join(f"{share.origin.describe()}: {share.points} points" for share in record.simulated_by)
        lines.append(f"| {record.cell} | {record.read_by.describe()} | {shares} |")
    return lines


# ARCS

def arc_section(record):
    lines = []
    for arc in record.arcs:
        refinement = arc.refinement
        lines += [f"### {label(record, arc)}", "",
                  f"{arc.timing_type}, {arc.timing_sense}; side state "
                  + ", ".join(f"{edge}: {side}" for edge, side in arc.sides.items()) + ".",
                  f"Grid of {len(arc.slews)} slews by {len(arc.loads)} loads; refinement rounds: "
                  f"{refinement.rounds}; fit points: {refinement.fit_points}; "
                  f"cells left at the point limit: {len(refinement.limited)}.",
                  "", f"- slews (ps): {axis(arc.slews, PS, 1)}", f"- loads (fF): {axis(arc.loads, FF, 2)}", "",
                  "| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |", "|---|---|---|---|"]
        for table, report in arc.heldout.items():
            slew, load = report.worst_point
            lines.append(f"| {table} | {report.worst_error / PS:.2f} | {report.bound / PS:.2f} | "
                         f"{slew / PS:.1f}, {load / FF:.2f} |")
        scope = f"the side states that `when {arc.when}` allows" if arc.when else "every side state"
        corners = " | ".join(f"{slew / PS:.1f} ps, {load / FF:.2f} fF" for slew, load in arc.scan.corners)
        lines += ["", f"Delays and output transitions of {scope} at the grid corners (ps), from the scan that chose "
                  "the groups:", "",
                  f"| edge | side state | quantity | {corners} |", "|---|---|---|" + "---|" * len(arc.scan.corners)]
        for row in arc.scan.rows:
            for quantity, values in (("delay", row.delays), ("transition", row.transitions)):
                lines.append(f"| {row.edge} | {row.side} | {quantity} | "
                             + " | ".join(f"{value / PS:.1f}" for value in values) + " |")
        lines += ["", f"Halving the time step moved no delay or slew by more than {max(arc.convergence.values()) / PS:.3f} "
                  "ps at the four grid corners.", ""]
    return lines


# CONSTRAINTS

KIT_CONSTRAINT_GOAL_PCT = 25             # median error against the kit's tt constraint tables
KIT_CONSTRAINT_FIGURE = "kit_median_error_tt_constraints_pct"


def _cell_text(text):
    return text.replace("|", "\\|")


def constraint_rows(records, bound=constraints.HELDOUT_BOUND):
    lines = [f"Every setup, hold and clock-gating table of the records is listed with its bisected points and their "
             f"ngspice transients, confirmations included. A table is written to the Liberty only when no point is "
             f"void, its held-out error is at most {bound / PS:.1f} ps, no midpoint left at the limit of "
             f"{constraints.MAX_POINTS} points an axis is further than that from the table, and its median error "
             f"against the kit's table at its grid points is at most {constraints.KIT_BOUND:.0f}%.", "",
             "| cell | constrained pin | timing_type | related_pin | kind | size (related x constrained) | "
             "points bisected | transients | worst midpoint error of the 3x3 start grid (ps) | "
             "worst held-out error (ps) | at related_pin_transition, constrained_pin_transition (ps) | "
             "median error against the kit (%) | written to the Liberty |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        for table in record.constraints:
            misses = constraints.table_misses(table)
            written = "no: " + _cell_text("; ".join(misses)) if misses else "yes"
            if table.heldout is None:
                error, point = "none", ""
            else:
                related, constrained = table.heldout.worst_point
                error, point = f"{table.heldout.worst_error / PS:.2f}", f"{related / PS:.1f}, {constrained / PS:.1f}"
            start = "none" if table.start_error is None else f"{table.start_error / PS:.1f}"
            kit = "none" if table.kit_error is None else f"{table.kit_error:.1f}"
            lines.append(f"| {record.cell} | {table.pin} {table.pin_edge} | {table.timing_type}{_when(table.when)} | "
                         f"{table.reference} {table.reference_edge} | {table.kind} | "
                         f"{len(table.related_slews)}x{len(table.constrained_slews)} | {len(table.points)} | "
                         f"{table.transients} | {start} | {error} | {point} | {kit} | {written} |")
    return lines


# PULSE WIDTHS

def kit_liberty(corner):
    """The kit's Liberty of a corner, whose min_pulse_width tables are set beside ours."""
    return Kit().liberty_file(corner)


def kit_widths(path, cells):
    """{(cell, pin, level): [(index_1 or None, values)]} of the min_pulse_width tables of the given cells in a kit's
    Liberty, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; the kit's pulse widths are read from it")
    text = path.read_text()
    unit = re.search(r'^\s*time_unit\s*:\s*"?1(ns|ps)"?\s*;', text, re.M)
    if not unit:
        raise ReportError(f"{path} gives no time_unit of 1ns or 1ps")
    scale = {"ns": 1e-9, "ps": 1e-12}[unit[1]]
    found = {}
    for cell in cells:
        if not re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M):
            continue
        for (pin, level), tables in width_tables_of(f"{path}, {cell}", liberty_timing_groups(path, text, cell),
                                                    scale).items():
            found[(cell, pin, level)] = tables
    return found


def width_values(table, found):
    """Our width beside the kit's at each slew, in ps; the greatest where the kit has more than one table."""
    if table.values is None:
        return "none while a point is void"
    parts = []
    for slew, value in zip(table.slews, table.values):
        theirs = [kit_value(index, values, slew) for index, values in found]
        theirs = [item for item in theirs if item is not None]
        kit = "none" if not found else f"{max(theirs) / PS:.1f}" if theirs else "outside"
        parts.append(f"{slew / PS:.1f}: {value / PS:.1f} / {kit}")
    return "; ".join(parts)


def width_rows(records, kit, kit_path, bound=constraints.HELDOUT_BOUND):
    pulses = [(record, table) for record in records for table in record.widths]
    if not pulses:
        return ["These records hold no pulse-width table."]
    lines = ["Every pulse-width table of the records is listed with its bisected points and their ngspice transients, "
             "confirmations included. A table is written to the Liberty on the same terms as a setup or hold table, "
             "as the rise_constraint of a min_pulse_width group for a high pulse and as the fall_constraint for a low "
             f"one. It is written as a scalar of its greatest value when every value lies within {bound / PS:.1f} ps "
             "of that. Each of our widths stands beside the kit's, from the kit's min_pulse_width table of the same "
             f"pin and level in its `{Path(kit_path).name}`, interpolated linearly in related_pin_transition. The "
             "kit's value reads none where the kit has no such table and outside where the slew lies outside its "
             "index.", "",
             "| cell | pin | level | cases | points bisected | transients | worst held-out error (ps) | "
             "at related_pin_transition (ps) | median error against the kit (%) | written to the Liberty | "
             "width at related_pin_transition (ps), ours / kit's |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for record, table in pulses:
        misses = widths.table_misses(table)
        if misses:
            written = "no: " + _cell_text("; ".join(misses))
        elif table.scalar:
            written = f"yes, as a scalar of {max(table.values) / PS:.1f} ps"
        else:
            written = "yes"
        if table.heldout is None:
            error, place = "none", ""
        else:
            worst = widths.worst_heldout(table)
            error, place = f"{worst.error / PS:.2f}", f"{worst.slew / PS:.1f}"
        found = kit.get((record.cell, table.pin, table.level), [])
        lines.append(f"| {record.cell} | {table.pin} | {table.level} | {_cell_text('; '.join(table.cases))} | "
                     f"{len(table.points)} | {table.transients} | {error} | {place} | "
                     f"{'none' if table.kit_error is None else f'{table.kit_error:.1f}'} | {written} | "
                     f"{width_values(table, found)} |")
    return lines


def constraint_figure(records, bound=constraints.HELDOUT_BOUND):
    tables = [table for _, table in checks(records)]
    found = worst_constraint(records)
    if not tables:
        return [f"These records hold no setup, hold, clock-gating or pulse-width table, so there is no worst held-out "
                f"error to set against the bound of {bound / PS:.1f} ps."]
    if found is None:
        return [f"None of the {counted(tables)} has a held-out error, so there is no worst held-out error to set "
                f"against the bound of {bound / PS:.1f} ps."]
    record, table = found
    error = heldout_error(table)
    finished = [table for table in tables if table.heldout is not None]
    text = (f"The worst held-out error over the {counted(finished)} with held-out points is {error / PS:.2f} ps, "
            f"{'within' if error <= bound else 'over'} the bound of {bound / PS:.1f} ps, in "
            f"{check_label(record, table)} at {heldout_place(table)}. "
            f"The tables of {record.cell} were written by {record.read_by.describe()}.")
    void = len(tables) - len(finished)
    if void:
        text += (f" {void} of the {len(tables)} tables {'is' if void == 1 else 'are'} void, with no held-out error, "
                 "and not part of this figure.")
    return [text]


def kit_constraint_figure(signoff_report, signoff_path, target):
    figures = signoff_report.get("figures") or {}
    median = figures.get(KIT_CONSTRAINT_FIGURE)
    if median is None:
        return [f"signoff's report `{signoff_path}` of `{target}` gives no {KIT_CONSTRAINT_FIGURE} figure, so the "
                "median error against the kit's tt constraint tables is missing from this report."]
    if isinstance(median, bool) or not isinstance(median, (int, float)):
        raise ReportError(f"{signoff_path}: {KIT_CONSTRAINT_FIGURE} is not a number: {median!r}")
    return [f"signoff's report `{signoff_path}` of `{target}` gives a median error of {median:.1f}% against the "
            f"kit's tt constraint tables ({KIT_CONSTRAINT_FIGURE}), "
            f"{'within' if median <= KIT_CONSTRAINT_GOAL_PCT else 'over'} the goal of at most "
            f"{KIT_CONSTRAINT_GOAL_PCT}%."]


def constraint_section(records, signoff_report, signoff_path, target, kit=None, kit_path=None):
    written = library_figure(records)
    return (constraint_rows(records) + [""] + width_rows(records, kit or {}, kit_path) + [""]
            + constraint_figure(records) + ["", written[0].upper() + written[1:] + "."] + [""]
            + kit_constraint_figure(signoff_report, signoff_path, target))


def pin_section(records):
    lines = ["| cell | pin | capacitance (fF) | rise (fF) | fall (fF) | max_capacitance (fF) |", "|---|---|---|---|---|---|"]
    for record in records:
        for pin, caps in record.capacitance.items():
            lines.append(f"| {record.cell} | {pin} | {caps.capacitance / FF:.3f} | {caps.rise_capacitance / FF:.3f} | "
                         f"{caps.fall_capacitance / FF:.3f} | |")
        for pin, found in record.max_capacitance.items():
            lines.append(f"| {record.cell} | {pin} | | | | {found.max_capacitance / FF:.1f} |")
    return lines


# SIGNOFF

def check_section(signoff_report):
    checks = signoff_report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise ReportError("signoff's report lists no checks")
    lines = ["| check | status |", "|---|---|"]
    for name, check in checks.items():
        lines.append(f"| {name} | {check['status']} |")
    lines += ["", f"The run's verdict is {signoff_report['verdict']}: a check that stands open fails only on rows of "
              "`signoff/pending`."]
    return lines


def kit_section(signoff_report, reference_csv, target="make test"):
    figures = signoff_report.get("figures", {})
    median = figures.get("kit_median_error_tt_plain_pct")
    reference = signoff_report.get("checks", {}).get("reference")
    if median is None or reference is None:
        raise ReportError("signoff's report has no reference check with a kit_median_error_tt_plain_pct figure")
    items = "; ".join(f"{item['name']}: {item['text']}" for item in reference.get("items", []))
    lines = [f"signoff's `reference` check, status {reference['status']}, gives a median error of {median:.1f}% against "
             f"the kit's tt tables ({items}).", "",
             "| cell | timing_type | table | entries | median error against the kit (%) |", "|---|---|---|---|---|"]
    groups = {}
    for entry in comparison.read_reference(reference_csv, target):
        groups.setdefault((entry.cell, entry.timing_type, entry.table), []).append(entry)
    for (cell, timing_type, table), entries in sorted(groups.items()):
        lines.append(f"| {cell} | {timing_type} | {table} | {len(entries)} | {comparison.median(entries):.1f} |")
    return lines


def percent(value):
    return "" if value is None else f"{value:.1f}"


def type_section(reference_csv, kit_types, plots, target="make test"):
    """Each arc type's median against the kit with its text histogram, from the reference table of the run's whole
    signoff run, and the cells that catra gate left out whole; writes a PNG of each type under plots."""
    entries = comparison.read_reference(reference_csv, target)
    decision = comparison.KitTypes.load(kit_types)
    figures = comparison.type_figures(entries)
    lines = [f"Every delay, slew and constraint entry of the written arcs, against the kit's table at our grid point, "
             f"from `{reference_csv}`. `catra gate` bounds each arc type's median at {decision.bound:g}%. The "
             "medians of the delays alone and the slews alone are given beside it and are not gated.", "",
             "| timing_type | entries | cells | median (%) | delays alone (%) | slews alone (%) |",
             "|---|---|---|---|---|---|"]
    for figure in figures.values():
        lines.append(f"| {figure.timing_type} | {figure.entries} | {len(figure.cells)} | {figure.median:.1f} | "
                     f"{percent(figure.delays)} | {percent(figure.slews)} |")
    lines.append("")
    if decision.left_out:
        lines += ["Cells that the gate left out of the Liberty whole, with their own median of each arc type that "
                  "missed:", ""]
        for cell, missed in decision.left_out.items():
            lines.append(f"- {cell}: " + ", ".join(f"{timing_type} {value:.1f}%" for timing_type, value in missed.items()))
    else:
        lines.append(f"The gate left no cell out: every arc type's median over every cell is within {decision.bound:g}%.")
    paths = comparison.plot(entries, plots)
    lines += ["", f"Histograms of the error in percent, in 5% bins (PNG plots of the same in `{Path(plots)}`, "
              f"{', '.join(path.name for path in paths)}):", ""]
    lines += comparison.histogram_lines(entries)
    return lines


# RUN TIME

def time_section(paths):
    if not paths:
        return ["No wall-time record of `.ci/run` was given, so this report has no run-time table."]
    lines = ["| CPUs (taskset list) | usable cores | wall time of .ci/run (min) | exit status | commit | date |",
             "|---|---|---|---|---|---|"]
    for path in paths:
        record = read_json(path, ".ci/run")
        lines.append(f"| {record['cpus']} | {record['cores']} | {record['seconds'] / 60:.1f} | {record['status']} | "
                     f"{record['commit']} | {record['date']} |")
    return lines


@dataclasses.dataclass(frozen=True)
class Run:
    target: str              # the make target whose run the report describes
    configuration: str       # the name of its signoff configuration, signoff/NAME.toml
    command: str             # the catra command that writes the report
    file: str                # the report's file name, with {corner}


RUNS = {"test": Run("make test", "ci", "report", "{corner}.md"),
        "library": Run("make library", "catra", "library-report", "library-{corner}.md")}


def signoff_of(path, run: Run):
    """signoff's report at path, which must come from the run's own configuration."""
    found = read_json(path, run.target)
    name = found.get("name") if isinstance(found, dict) else None
    if name != run.configuration:
        named = f"signoff/{name}.toml" if isinstance(name, str) else "no configuration"
        raise ReportError(f"{path} is signoff's report of {named}, not of signoff/{run.configuration}.toml that "
                          f"`{run.target}` runs")
    return found


def write_report(arguments, run="test"):
    """reports/CORNER.md from the tables, signoff's report and the wall-time records of make test, or
    reports/library-CORNER.md from the tables and signoff's report of make library; reads all first."""
    made = RUNS[run]
    records = [CellTables.load(arguments.tables, arguments.corner, cell) for cell in arguments.cells]
    signoff_report = signoff_of(arguments.signoff, made)
    reference_csv = Path(arguments.signoff).parent / "models" / f"reference.{arguments.corner}.csv"
    times = time_section(arguments.times) if run == "test" else []
    kit = kit_section(signoff_report, reference_csv, made.target)
    kit_types = arguments.kit_types or Path(arguments.tables) / arguments.corner / "kit-types.json"
    by_type = type_section(reference_csv, kit_types, arguments.plots, made.target)
    pulses, kit_path = {}, None
    if any(record.widths for record in records):
        kit_path = kit_liberty(arguments.corner)
        pulses = kit_widths(kit_path, arguments.cells)
    checked = constraint_section(records, signoff_report, arguments.signoff, made.target, pulses, kit_path)
    checks = check_section(signoff_report)

    command = f"python -m catra {made.command} --corner {arguments.corner} {' '.join(arguments.cells)}"
    if run == "test":
        if arguments.times:
            command += f" --times {' '.join(arguments.times)}"
        lines = [f"# CATRA at {arguments.corner}", "",
                 f"Written by `{command}` from the tables of `catra characterise`, signoff's report "
                 f"`{arguments.signoff}` and the wall-time records of `.ci/run`."]
    else:
        lines = [f"# CATRA library at {arguments.corner}, from make library", "",
                 f"Written by `{command}` after `make library`, from the tables that its `catra characterise` wrote "
                 f"and signoff's report `{arguments.signoff}` of its `signoff run signoff/catra.toml`."]
    lines[-1] += (" The run that wrote a cell's tables is not always the one that simulated them, because decks "
                  "already in `build/cache` are read, not run again:")
    lines.append("")
    lines += origin_section(records)
    lines += ["", "## Arcs", ""]
    for record in records:
        lines += arc_section(record)
    lines += ["## Constraints", ""] + checked
    lines += ["", "## Pins", ""] + pin_section(records)
    lines += ["", "## Sign-off", ""] + checks
    lines += ["", "## Against the kit by arc type", ""] + by_type
    lines += ["## Against the kit by table", ""] + kit
    if run == "test":
        lines += ["", "## Run time", ""] + times
    out = Path(arguments.out) / made.file.format(corner=arguments.corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# LIBRARY SUMMARY

def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def liberty_arcs(path):
    """{cell: [arc text]} of a Liberty library that catra.liberty wrote, one text for each timing group."""
    found, stack = {}, []
    for number, line in enumerate(records.stage_file(path, "catra liberty").read_text().splitlines(), 1):
        text = line.strip()
        if text.endswith("{"):
            head = re.fullmatch(r"(\w+)\s*\((.*)\)\s*\{", text)
            if not head:
                raise ReportError(f"line {number} of {path} opens a group that is not `kind (names) {{`: {text}")
            stack.append((head[1], head[2].strip().strip('"'), {}))
            if head[1] == "cell":
                found.setdefault(stack[-1][1], [])
        elif text == "}":
            if not stack:
                raise ReportError(f"line {number} of {path} closes a group that was never opened")
            kind, name, attributes = stack.pop()
            if kind == "timing":
                enclosing = {group: group_name for group, group_name, _ in stack}
                if "cell" not in enclosing or "pin" not in enclosing or "related_pin" not in attributes:
                    raise ReportError(f"the timing group that ends on line {number} of {path} is not in a cell's "
                                      "pin or has no related_pin")
                arc = (f"{attributes['related_pin']}->{enclosing['pin']} "
                       f"{attributes.get('timing_type', 'combinational')}")
                if "when" in attributes:
                    arc += f" when {attributes['when']}"
                found[enclosing["cell"]].append(arc)
        elif stack:
            attribute = re.fullmatch(r"(\w+)\s*:\s*(.*?)\s*;", text)
            if attribute:
                stack[-1][2][attribute[1]] = attribute[2].strip('"')
    if stack:
        kind, name, _ = stack[-1]
        raise ReportError(f"{path} ends inside its {kind} group{f' {name}' if name else ''}; the file is cut short")
    if not found:
        raise ReportError(f"{path} holds no cell group")
    return found


CONSTRAINT_TYPES = ("setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_", "nochange_", "min_pulse_width",
                    "minimum_period")


def is_constraint(arc):
    """Whether a timing group's text from liberty_arcs is a timing check rather than a delay arc."""
    return arc.split()[1].startswith(CONSTRAINT_TYPES)


def summary_lines(lib: Path, corner, cells):
    """The Liberty library of a corner under lib, its cells, arcs and constraint groups, and what signoff's OPEN
    verdict means; the library and its Verilog views must hold exactly the given cells."""
    path = Path(lib) / corner / f"catra_{corner}.lib"
    found = liberty_arcs(path)
    folder = Path(lib) / "verilog"
    views = {view.stem for view in folder.glob("*.v")}
    wanted = set(cells)
    for listed, holder in ((wanted - set(found), f"{path} lacks"), (set(found) - wanted, f"{path} also holds"),
                           (wanted - views, f"{folder} has no Verilog view of"),
                           (views - wanted, f"{folder} also holds a Verilog view of")):
        if listed:
            raise ReportError(f"{holder} {', '.join(sorted(listed))}; run `catra liberty --corner {corner}` on the "
                              "library's cells")
    arcs = {cell: [arc for arc in found[cell] if not is_constraint(arc)] for cell in cells}
    checks = {cell: [arc for arc in found[cell] if is_constraint(arc)] for cell in cells}
    counted = plural(sum(map(len, arcs.values())), "timing arc")
    total = sum(map(len, checks.values()))
    if total:
        counted += f", {plural(total, 'constraint group')}"
    lines = [f"Liberty {path}: {plural(len(cells), 'cell')}, {counted}, with a Verilog view of each cell in {folder}"]
    for cell in cells:
        listed = f", {'; '.join(arcs[cell])}" if arcs[cell] else ""
        lines.append(f"  {cell}: {plural(len(arcs[cell]), 'arc')}{listed}")
        if total:
            listed = f", {'; '.join(checks[cell])}" if checks[cell] else ""
            lines.append(f"  {cell}: {plural(len(checks[cell]), 'constraint group')}{listed}")
    lines.append("signoff's last line SIGNOFF OPEN means that every check that failed stands in signoff/pending, a row "
                 "each; only SIGNOFF PASS signs the library off.")
    return lines


# EQUIVALENCE

def _decision_cell(decision):
    text = f"{decision.verdict}, {decision.seconds:.2f} s"
    if decision.counterexample:
        text += f", after {' '.join(decision.counterexample)}"
    return text


def _playback_time(playback):
    text = f"{playback.core_seconds:.0f} core-seconds"
    return f"{text}, read from the cache" if playback.cached else text


def _playback_cell(playback):
    if playback is None:
        return "not run"
    return (f"{len(playback.mismatches)} mismatches in {playback.changes} changes, {playback.made} of "
            f"{playback.reachable} reachable changes made, {_playback_time(playback)}")


def _code(text):
    return f"`{text}`".replace("|", "\\|") if text else ""


def race_groups(races):
    """(change, number of states, nets left at X) for each input change among the races, in order of change."""
    groups = {}
    for race in races:
        count, nets = groups.setdefault(race.change, [0, set()])
        groups[race.change][0] = count + 1
        nets.update(item.split("=")[0] for item in race.nets.split())
    return [(change, count, sorted(nets)) for change, (count, nets) in sorted(groups.items())]


def equivalence_lines(checked, command):
    from .switchlevel import DELAY_ASSUMPTION, MOBILITY_RATIO, WIN_RATIO
    lines = ["# Switch-level models and equivalence", "",
             f"Written by `{command}` from the records of `catra equivalence` in build/models. Each cell's "
             "switch-level model comes from its kit netlist and its VeriCell model from the kit's functional Verilog. "
             "Both are explored from the state that the initialising sequence reaches (every input pulsed with the "
             "others at 0, then at 1), over every single input change.", "",
             f"Delay assumption of the switch model: {DELAY_ASSUMPTION} A net driven to both levels takes the level "
             "whose best path is at least the win ratio times as strong as the other's, judged where the two paths "
             f"part, and X otherwise; conductance is W/L, times the mobility ratio for an n switch (mobility ratio "
             f"{MOBILITY_RATIO:g}, win ratio {WIN_RATIO:g}, from the calibration fights of reports/strengths.md). "
             "Floating nets share charge by size during a settle, where a net that drives a transistor gate or is an "
             "output outweighs a stack node. A net that drives a gate or is an output and is left undriven once a "
             "change has settled is X.", "",
             "The two decisions prove different things. Exploration compares the two step machines, the VeriCell "
             "model and the switch model, over every single input change from the initialised pair. Yosys proves "
             "the kit's Verilog equal to the function derived from the switch model, so a switch model whose "
             "function cannot be derived leaves Yosys undecided, which fails the cell. A reachable stable state with "
             "a net driven to both levels (a fight) or a floating gate net also fails the cell, whatever level "
             "the net takes.", "",
             "| cell | exploration | yosys sat | playback in ngspice | races | derived functions |",
             "|---|---|---|---|---|---|"]
    for record in checked:
        lines.append(f"| {record.cell} | {_decision_cell(record.exploration)} | {_decision_cell(record.yosys)} | "
                     f"{_playback_cell(record.playback)} | {len(record.races)} in {record.transitions} changes | "
                     f"{record.functions_compared} |")
    origins = sorted({record.checked_by.describe() for record in checked})
    lines += ["", f"Checked by {'; '.join(origins)}.", ""]

    for record in checked:
        lines += [f"## {record.cell}", "", "| | VeriCell | switch |", "|---|---|---|",
                  f"| state nets | {', '.join(record.vericell.state_nets)} | {', '.join(record.switch.state_nets)} |"]
        names = list(record.vericell.function) + [name for name in record.switch.function
                                                   if name not in record.vericell.function]
        for name in names:
            lines.append(f"| {name} | {_code(record.vericell.function.get(name, ''))} | "
                         f"{_code(record.switch.function.get(name, ''))} |")
        lines.append("")
        for summary in (record.vericell, record.switch):
            if summary.error:
                lines += [f"No function was derived from the {summary.model} model: {summary.error}", ""]
        lines += [f"The derived functions compare as {record.functions_compared}.", ""]
        lines += [f"- {record.exploration.describe()}", f"- {record.yosys.describe()}"]
        if record.playback is None:
            lines.append("- playback: not run")
        else:
            playback = record.playback
            segments = "segment" if playback.segments == 1 else "segments"
            lines.append(f"- playback: a covering walk of {playback.changes} changes in {playback.segments} "
                         f"{segments} of at most {playback.segment}, making {playback.made} of the "
                         f"{playback.reachable} reachable changes (states by inputs and state nets); sampling "
                         f"{', '.join(playback.sampled)}; {len(playback.mismatches)} mismatches; maximum step "
                         f"{playback.step * 1e12:g} ps, and the first segment again at "
                         f"{playback.halved_step * 1e12:g} ps with {len(playback.differences)} readings that "
                         f"differ; {_playback_time(playback)}, the halved run included; simulated by "
                         f"{playback.simulated_by.describe()}.")
            for listed in (playback.mismatches, playback.differences):
                lines += [f"  - {item}" for item in listed[:10]]
                if len(listed) > 10:
                    lines.append(f"  - and {len(listed) - 10} more")
        lines += [""]
        if record.fights:
            lines += [f"Stable states with a net driven to both levels: {len(record.fights)}.", "",
                      "| state | net | level | best path from 1 | best path from 0 | conductances |",
                      "|---|---|---|---|---|---|"]
            lines += [f"| {fight.state} | {fight.net} | {fight.value} | {fight.high} | {fight.low} | "
                      f"{fight.high_conductance:.3g} and {fight.low_conductance:.3g} |" for fight in record.fights]
            lines.append("")
        if record.floating:
            lines += [f"Floating gate nets in stable states: {len(record.floating)}.", ""]
            lines += [f"- {item.net} in {item.state}" for item in record.floating]
            lines.append("")
        if not record.fights and not record.floating:
            lines += ["No reachable stable state has a fight or a floating gate net.", ""]
        lines += [f"Internal races (ternary settle X where the unit-delay settle is defined): {len(record.races)} "
                      f"of {record.transitions} input changes from reachable states.", ""]
        if record.races:
            lines += ["| input change | races | changes of this kind | nets left at X |", "|---|---|---|---|"]
            for change, count, nets in race_groups(record.races):
                lines.append(f"| {change} | {count} | {record.transitions_by_change.get(change, 0)} | "
                             f"{', '.join(nets)} |")
            lines.append("")
    return lines


def _write_lines(out, lines):
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
    return out


def write_equivalence_report(arguments):
    from .records import CellEquivalence
    checked = [CellEquivalence.load(arguments.models, cell) for cell in arguments.cells]
    command = f"python -m catra equivalence-report {' '.join(arguments.cells)}"
    return _write_lines(Path(arguments.out) / "equivalence.md", equivalence_lines(checked, command))


# STRENGTHS

def strength_lines(calibration, command):
    verdicts = [item.verdict for item in calibration.readings]
    lines = ["# Strength rule of the switch model", "",
             f"Written by `{command}` from the record of `catra calibrate` in build/models. Each calibration fight "
             "holds a pull-up of p switches from VPWR and a pull-down of n switches from VGND, every switch closed, "
             f"and ngspice reads the net between them at the operating point of the {calibration.corner} corner "
             f"(VDD {calibration.vdd:g} V): 1 above 90% of VDD, 0 below 10%, X between. The rule gives the level "
             "whose best path is at least the win ratio times as strong as the other's, with n switches counted "
             "at the mobility ratio times their W/L, and X otherwise.", "",
             "| ratio | committed in catra.switchlevel | chosen from this run |", "|---|---|---|",
             f"| mobility (n over p) | {calibration.mobility_ratio:g} | {calibration.chosen_mobility_ratio:.3f} |",
             f"| win | {calibration.win_ratio:g} | {calibration.chosen_win_ratio:.3f} |", "",
             f"The rule reads a fight as 0 up to a pull-up over pull-down ratio by W/L of "
             f"{calibration.zero_boundary:.3f} (mobility over win ratio) and as 1 from {calibration.one_boundary:.3f} "
             "(their product). Each boundary sits midway, on a log scale, across the gap that leaves no fight at a "
             "wrong level and the fewest at X.", "",
             f"{verdicts.count('agrees')} of {len(verdicts)} fights resolve as ngspice does, "
             f"{verdicts.count('miss')} are left at X where ngspice reads a level (listed misses, each with a row in "
             f"signoff/pending), and {verdicts.count('wrong')} take a wrong level. Simulated by "
             f"{calibration.simulated_by.describe()}{', read from the cache' if calibration.cached else ''}.", "",
             "| fight | pull-up | pull-down | ratio by W/L | volts | ngspice | rule | |",
             "|---|---|---|---|---|---|---|---|"]
    for item in calibration.readings:
        lines.append(f"| {item.name} | {item.high} | {item.low} | {item.ratio:.3f} | {item.volts:.4f} | {item.level} "
                     f"| {item.rule} | {item.verdict} |")
    lines += ["", "Where the kit's fights happen:", ""]
    lines += [f"- {item.name} ({item.cell}): {item.origin}" for item in calibration.readings if item.cell]
    return lines


def write_strength_report(arguments):
    from .records import StrengthCalibration
    calibration = records.load(StrengthCalibration, Path(arguments.models) / f"strengths.{arguments.corner}.json",
                       "catra calibrate")
    command = f"python -m catra calibration-report --corner {arguments.corner}"
    return _write_lines(Path(arguments.out) / "strengths.md", strength_lines(calibration, command))


# PREDICTIONS

def _when(text, exact=True):
    if not text:
        return ""
    return f" when {_code(text)}" + ("" if exact else " (not decided by the pins alone)")


def _check_text(check):
    if check is None:
        return "none"
    return (f"{', '.join(check.timing_types)}{_when(check.when, check.exact)} "
            f"({check.states} {'state' if check.states == 1 else 'states'})")


def _declared_check_text(entries):
    if not entries:
        return "none"
    return "; ".join(f"{entry.kind}{_when(entry.when)}" for entry in entries)


def _width_text(width):
    if width is None:
        return "none"
    return f"stores ({width.states} {'state' if width.states == 1 else 'states'})"


def _declared_width_text(entries):
    if not entries:
        return "none"
    return "; ".join(f"width{_when(entry.when)}" for entry in entries)


def _path_text(path):
    if path is None:
        return "none"
    data = f", takes {path.data}" if path.data else ""
    return f"{path.kind}, {path.sense}{data}{_when(path.when, path.exact)}"


def _declared_path_text(entries):
    if not entries:
        return "none"
    texts = []
    for entry in entries:
        if entry.edge is None:
            text = f"combinational, {entry.sense or 'no'} sense"
        else:
            polarity = {"positive": "+", "negative": "-", None: ""}[entry.sense]
            text = f"{entry.edge} {entry.source}, data {polarity}{entry.data}"
        texts.append(text + _when(entry.when))
    return "; ".join(texts)


def prediction_lines(predicted, command):
    from .order import CHECK_KINDS, check_columns, path_columns, width_columns
    lines = ["# Predicted timing checks and module paths", "",
             f"Written by `{command}` from the records of `catra predictions` in build/predictions. For each cell, "
             "both the VeriCell model (the kit's functional Verilog) and the switch-level model (the kit netlist) "
             "are explored from the state their initialising sequence reaches, with the inputs in name order. In "
             "every reachable stable state, every pair of inputs is changed in both orders, and the two end states "
             "are compared through the outputs, after any later input changes that bring a difference to an "
             "output. A pair whose orders end differently is order-dependent in that state.", "",
             "A check is predicted on the other input of an order-dependent pair when one input is the one that "
             "stores in the model's derived function (the clock of a flip-flop or clock gate, the enable of a "
             "latch), its edge is the storing edge, and in every such state a change of the other input and back "
             "leaves no trace after that edge and leaves one before it. The condition of a check or path is over "
             "the other inputs, and the outputs where the inputs alone do not decide it. The declared column is "
             "the kit's specify block, with the conditions of its checks resolved through the module's assign "
             "statements.", "",
             "A pulse-width check is predicted on an input when, from some reachable stable state, the input's "
             "change and its change back leave a state that the outputs tell apart from the one before. The pulse "
             "then stores a value, and its level is the input's level between the two changes. The conditions of "
             "the kit's width checks are shown but not compared.", "",
             "The ngspice column and the confusion tables against it come with the skew sweep, in a later issue. "
             "Disagreements are results, and none of them fails the run.", "",
             "| cell | function | reachable states | order-dependent pairs | checks | widths | module paths "
             "| disagreements |",
             "|---|---|---|---|---|---|---|---|"]
    for record in predicted:
        analyses = [analysis for analysis in (record.vericell, record.switch) if analysis is not None]
        declared = [check for check in record.declared_checks if check.kind in CHECK_KINDS]
        widths = [check for check in record.declared_checks if check.kind == "width"]

        def both(field):
            return " / ".join(str(field(analysis)) for analysis in analyses) or "not analysed"
        lines.append(f"| {record.cell} | {both(lambda analysis: analysis.function)} | "
                     f"{both(lambda analysis: analysis.states)} | "
                     f"{both(lambda analysis: f'{analysis.dependent} of {analysis.pairs}')} | "
                     f"{both(lambda analysis: len(analysis.checks))} / {len(declared)} | "
                     f"{both(lambda analysis: len(analysis.widths))} / {len(widths)} | "
                     f"{both(lambda analysis: len(analysis.paths))} / {len(record.declared_paths)} | "
                     f"{len(record.disagreements)} |")
    origins = sorted({record.analysed_by.describe() for record in predicted})
    lines += ["", "Figures are VeriCell / switch, then declared. "
              f"Analysed by {'; '.join(origins)}.", ""]

    for record in predicted:
        lines += [f"## {record.cell}", ""]
        lines += [f"The {error}" for error in record.errors]
        analyses = {analysis.model: analysis for analysis in (record.vericell, record.switch) if analysis is not None}

        # checks
        checks, declared, keys = check_columns(analyses.values(), record.declared_checks)
        lines += ["| constrained pin | reference | VeriCell | switch | declared |", "|---|---|---|---|---|"]
        for key in keys:
            pin, pin_edge, reference, reference_edge = key
            lines.append(f"| {pin} {pin_edge} | {reference} {reference_edge} | "
                         f"{_check_text(checks.get('VeriCell', {}).get(key))} | "
                         f"{_check_text(checks.get('switch', {}).get(key))} | "
                         f"{_declared_check_text(declared.get(key))} |")
        lines.append("")
        for analysis in analyses.values():
            for pair in analysis.unclassified:
                lines.append(f"- {analysis.model} model: {pair.first} with {pair.second} is order-dependent in "
                             f"{pair.states} states with no check type ({pair.reason}).")
        switch = analyses.get("switch")
        if switch is not None and switch.checks:
            lines += ["One state of each check in the switch model:", ""]
            for check in switch.checks:
                read_back = f", read back by {' '.join(check.example.read_back)}" if check.example.read_back else ""
                lines.append(f"- {check.pin} {check.pin_edge} against {check.reference} {check.reference_edge}: "
                             f"from {_code(check.example.state)}{read_back}, {check.example.outcome}.")
            lines.append("")

        # pulse widths
        widths, declared, keys = width_columns(analyses.values(), record.declared_checks)
        lines += ["| pin | level | VeriCell | switch | declared |", "|---|---|---|---|---|"]
        for key in keys:
            lines.append(f"| {key[0]} | {key[1]} | {_width_text(widths.get('VeriCell', {}).get(key))} | "
                         f"{_width_text(widths.get('switch', {}).get(key))} | "
                         f"{_declared_width_text(declared.get(key))} |")
        lines.append("")
        if switch is not None and switch.widths:
            lines += ["One state of each pulse width in the switch model:", ""]
            for width in switch.widths:
                read_back = f", read back by {' '.join(width.example.read_back)}" if width.example.read_back else ""
                lines.append(f"- {width.pin} {width.level}: from {_code(width.example.state)}{read_back}, "
                             f"{width.example.outcome}.")
            lines.append("")

        # module paths
        paths, kit_paths, keys = path_columns(analyses.values(), record.declared_paths)
        lines += ["| from | to | VeriCell | switch | declared |", "|---|---|---|---|---|"]
        for key in keys:
            lines.append(f"| {key[0]} | {key[1]} | {_path_text(paths.get('VeriCell', {}).get(key))} | "
                         f"{_path_text(paths.get('switch', {}).get(key))} | "
                         f"{_declared_path_text(kit_paths.get(key))} |")
        lines += ["", "Disagreements:", ""]
        lines += [f"- {text}" for text in record.disagreements] or ["- none"]
        lines.append("")
    return lines


def write_prediction_report(arguments):
    from .records import CellPredictions
    predicted = [CellPredictions.load(arguments.predictions, cell) for cell in arguments.cells]
    command = f"python -m catra predictions-report {' '.join(arguments.cells)}"
    return _write_lines(Path(arguments.out) / "predictions.md", prediction_lines(predicted, command))
