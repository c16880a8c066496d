import argparse
import json
import sys
import time
from pathlib import Path

from . import gate, liberty


def views_command(arguments):
    from .kit import Kit, write_views
    kit = Kit(arguments.kit)
    for path in write_views(kit, arguments.cells, arguments.corner, Path(arguments.views)):
        print(path)


def characterise_command(arguments):
    from .flow import characterise
    started = time.monotonic()
    for path in characterise(arguments.cells, arguments.corner, Path(arguments.views), Path(arguments.tables),
                             jobs=arguments.jobs, keep_raw=arguments.keep_raw):
        print(path)
    print(f"characterised {len(arguments.cells)} cells at {arguments.corner} in {time.monotonic() - started:.0f} s")


def gate_command(arguments):
    records = [json.loads((Path(arguments.tables) / arguments.corner / f"{cell}.json").read_text())
               for cell in arguments.cells]
    misses = gate.misses(records)
    for line in gate.summary(records):
        print(line)
    if misses:
        for miss in misses:
            print(f"MISS {miss}")
        return 1
    print(f"accuracy gate: every table of {len(records)} cells within its bound")
    return 0


def liberty_command(arguments):
    from .functions import liberty_functions
    views = Path(arguments.views)
    tables = Path(arguments.tables) / arguments.corner
    header = liberty.load_json(views / f"header.{arguments.corner}.json")
    measured = [liberty.load_json(tables / f"{cell}.json") for cell in arguments.cells]
    cell_views = {cell: liberty.load_json(views / f"{cell}.json") for cell in arguments.cells}
    functions = {cell: liberty_functions(views / f"{cell}.v") for cell in arguments.cells}
    from .kit import CORNERS
    corner = CORNERS[arguments.corner]
    name = f"catra_{arguments.corner}"
    text = liberty.library_text(name, {"name": corner.name, "vdd": corner.vdd}, header, measured, cell_views, functions)
    print(liberty.write(Path(arguments.out) / arguments.corner / f"{name}.lib", text))

    # the Verilog views that go with the library carry its delays in their specify blocks
    from .verilog import timing_view
    for record in measured:
        functional = (views / f"{record['cell']}.v").read_text()
        print(liberty.write(Path(arguments.out) / "verilog" / f"{record['cell']}.v", timing_view(functional, record["arcs"])))


def report_command(arguments):
    from .report import write_report
    print(write_report(arguments))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="catra")
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, function, help_text):
        command = commands.add_parser(name, help=help_text)
        command.set_defaults(function=function)
        command.add_argument("cells", nargs="+", help="full cell names")
        command.add_argument("--corner", default="tt")
        command.add_argument("--views", default="build/views")
        command.add_argument("--tables", default="build/tables")
        return command

    views = add("views", views_command, "extract the kit views of cells")
    views.add_argument("--kit", default="sky130hd")
    measure = add("characterise", characterise_command, "measure delay, slew and capacitance in ngspice")
    measure.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: usable cores)")
    measure.add_argument("--keep-raw", action="store_true", help="keep raw files after parsing")
    add("gate", gate_command, "the held-out and step-convergence gates")
    library = add("liberty", liberty_command, "write the corner's Liberty library")
    library.add_argument("--out", default="build/lib")
    report = add("report", report_command, "write reports/CORNER.md")
    report.add_argument("--signoff", default="build/signoff/ci/report.json")
    report.add_argument("--times", nargs="*", default=[], help="wall-time records written by .ci/run")
    report.add_argument("--out", default="reports")

    arguments = parser.parse_args(argv)
    return arguments.function(arguments) or 0


if __name__ == "__main__":
    sys.exit(main())
