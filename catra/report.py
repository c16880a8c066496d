import csv
import json
import statistics
from pathlib import Path

from .gate import label

PS, FF = 1e-12, 1e-15


def read_json(path, what):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist; {what}")
    return json.loads(path.read_text())


def axis(values, unit, digits):
    return ", ".join(f"{value / unit:.{digits}f}" for value in values)


def arc_section(record):
    lines = []
    for arc in record["arcs"]:
        lines += [f"### {label(record, arc)}", "",
                  f"{arc['timing_type']}, {arc['timing_sense']}; side state "
                  + ", ".join(f"{edge}: {side}" for edge, side in arc["sides"].items()) + ".",
                  f"Grid of {len(arc['slews'])} slews by {len(arc['loads'])} loads; refinement rounds: "
                  f"{arc['refinement']['rounds']}; fit points: {arc['refinement']['fit_points']}; "
                  f"cells left at the point limit: {len(arc['refinement']['limited'])}.",
                  "", f"- slews (ps): {axis(arc['slews'], PS, 1)}", f"- loads (fF): {axis(arc['loads'], FF, 2)}", "",
                  "| table | worst held-out error (ps) | its bound (ps) | at slew (ps), load (fF) |", "|---|---|---|---|"]
        for table, report in arc["heldout"].items():
            slew, load = report["worst_point"]
            lines.append(f"| {table} | {report['worst_error'] / PS:.2f} | {report['bound'] / PS:.2f} | "
                         f"{slew / PS:.1f}, {load / FF:.2f} |")
        lines += ["", "Delays of every side state at the grid corners (ps), from the scan that chose the groups:", "",
                  "| edge | side state | fastest slew, least load | fastest slew, most load | slowest slew, least load "
                  "| slowest slew, most load |", "|---|---|---|---|---|---|"]
        for edge, states in arc["scan"]["delays"].items():
            for side, delays in states.items():
                lines.append(f"| {edge} | {side} | " + " | ".join(f"{delay / PS:.1f}" for delay in delays) + " |")
        lines += ["", f"Halving the time step moved no delay or slew by more than {max(arc['convergence'].values()) / PS:.3f} ps "
                  "at the fastest and slowest grid corners.", ""]
    return lines


def pin_section(records):
    lines = ["| cell | pin | capacitance (fF) | rise (fF) | fall (fF) | max_capacitance (fF) |", "|---|---|---|---|---|---|"]
    for record in records:
        for pin, caps in record["capacitance"].items():
            lines.append(f"| {record['cell']} | {pin} | {caps['capacitance'] / FF:.3f} | {caps['rise_capacitance'] / FF:.3f} | "
                         f"{caps['fall_capacitance'] / FF:.3f} | |")
        for pin, found in record["max_capacitance"].items():
            lines.append(f"| {record['cell']} | {pin} | | | | {found['max_capacitance'] / FF:.1f} |")
    return lines


def kit_section(signoff_report, reference_csv):
    figures = signoff_report["figures"]
    median = figures.get("kit_median_error_tt_plain_pct")
    if median is None:
        raise KeyError("signoff's report has no kit_median_error_tt_plain_pct figure")
    lines = [f"signoff's `reference` check gives a median error of {median:.1f}% against the kit's tt tables "
             f"(bound 25%), verdict of that run: {signoff_report['verdict']}.", "",
             "| cell | table | entries | median error against the kit (%) |", "|---|---|---|---|"]
    groups = {}
    with open(reference_csv) as handle:
        for row in csv.DictReader(handle):
            kit = float(row["kit_ps"])
            groups.setdefault((row["cell"], row["table"]), []).append(abs(float(row["own_ps"]) - kit) / abs(kit) * 100)
    if not groups:
        raise ValueError(f"{reference_csv} holds no entries")
    for (cell, table), errors in sorted(groups.items()):
        lines.append(f"| {cell} | {table} | {len(errors)} | {statistics.median(errors):.1f} |")
    return lines


def time_section(paths):
    if not paths:
        raise ValueError("no wall-time record of .ci/run was given")
    lines = ["| CPUs (taskset list) | usable cores | wall time of .ci/run (min) | exit status | commit | date |",
             "|---|---|---|---|---|---|"]
    for path in paths:
        record = read_json(path, "it is written by .ci/run")
        lines.append(f"| {record['cpus']} | {record['cores']} | {record['seconds'] / 60:.1f} | {record['status']} | "
                     f"{record['commit']} | {record['date']} |")
    return lines


def write_report(arguments):
    tables = Path(arguments.tables) / arguments.corner
    records = [read_json(tables / f"{cell}.json", "run catra characterise first") for cell in arguments.cells]
    signoff_report = read_json(arguments.signoff, "run signoff first")
    reference_csv = Path(arguments.signoff).parent / "models" / f"reference.{arguments.corner}.csv"
    command = (f"python -m catra report --corner {arguments.corner} {' '.join(arguments.cells)} "
               f"--times {' '.join(arguments.times)}")
    built = read_json(Path(arguments.signoff).parents[2] / "ci-time.json", "it is written by .ci/run")
    lines = [f"# CATRA at {arguments.corner}", "",
             f"Written by `{command}` from the tables of `catra characterise`, signoff's report of "
             f"`{arguments.signoff}` and the wall-time records of `.ci/run`. The tables and signoff's figures come "
             f"from the `.ci/run` of commit {built['commit']} on CPUs {built['cpus']}, dated {built['date']}.", "",
             "## Arcs", ""]
    for record in records:
        lines += arc_section(record)
    lines += ["## Pins", ""] + pin_section(records)
    lines += ["", "## Against the kit", ""] + kit_section(signoff_report, reference_csv)
    lines += ["", "## Run time", ""] + time_section(arguments.times)
    out = Path(arguments.out) / f"{arguments.corner}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
