import argparse
import dataclasses
import statistics
from pathlib import Path

from . import arcs, comparison, flow, ngspice, records
from .kit import Kit, corner as kit_corner
from .netlist import logical_lines, subckt_blocks
from .records import CellTables, CellView

PS = 1e-12
FF = 1e-15
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# signoff writes own_ps to six significant digits, from the Liberty's seven decimals in ns
OWN_SHARE, OWN_FLOOR = 5e-6, 1e-4   # share of the value, and ps


class ExtractionError(ValueError):
    pass


# NETLISTS

@dataclasses.dataclass
class Netlist:
    """A flat subcircuit as far as the comparison needs it: its ports and, for each net, the transistor gates and
    channel ends on it."""
    path: Path
    ports: list
    gates: dict
    channels: dict

    @property
    def nets(self):
        return set(self.ports) | set(self.gates) | set(self.channels)


def read_netlist(path, cell):
    """The subcircuit cell of a flat netlist of transistors, capacitors and resistors."""
    path = Path(path)
    blocks = subckt_blocks(path.read_text())
    if cell not in blocks:
        raise ExtractionError(f"{path} holds no subcircuit {cell}")
    lines = logical_lines(blocks[cell])
    ports = [field for field in lines[0].split()[2:] if "=" not in field]
    gates, channels = {}, {}
    for line in lines[1:-1]:
        fields = [field for field in line.split() if "=" not in field]
        kind = fields[0][0].upper()
        if kind in "CR":
            if len(fields) < 4:
                raise ExtractionError(f"{path}: {fields[0]} does not name two nets and a value: {line}")
            for net in fields[1:3]:
                channels.setdefault(net, 0)
        elif kind in "XM":
            if len(fields) != 6:
                raise ExtractionError(f"{path}: {fields[0]} is not a transistor of four nets and a model: {line}")
            drain, gate, source, bulk = fields[1:5]
            gates[gate] = gates.get(gate, 0) + 1
            for net in (drain, source):
                channels[net] = channels.get(net, 0) + 1
            channels.setdefault(bulk, 0)
        else:
            raise ExtractionError(f"{path}: unsupported element {fields[0]}: {line}")
    return Netlist(path, ports, gates, channels)


def check_ports(plain, extracted, view_ports):
    """The extracted subcircuit must take the ports in the order of the plain one, which the deck's xdut line uses."""
    for netlist in (plain, extracted):
        if netlist.ports != list(view_ports):
            raise ExtractionError(f"{netlist.path} has the ports {' '.join(netlist.ports)}, where the cell's view has "
                                  f"{' '.join(view_ports)}")


def extracted_name(net, extracted):
    """The name of a plain view's net in the extracted netlist, or None. signoff writes x1/n as x1_n, and the
    extraction writes the kit's a_560_47# as a_560_47."""
    flat = net.replace("/", "_")
    for name in dict.fromkeys((net, flat, flat.rstrip("#"))):
        if name in extracted.nets:
            return name
    return None


def state_names(cell, state_nets, plain, extracted):
    """{plain name: extracted name} of the switch model's state nets, each touching as many gates and channel ends
    in both netlists."""
    names = {}
    for net in state_nets:
        name = extracted_name(net, extracted)
        if name is None:
            raise ExtractionError(f"{cell}: the state net {net} is not in {extracted.path}, so no .nodeset could pick "
                                  f"the stored value there")
        here = (plain.gates.get(net, 0), plain.channels.get(net, 0))
        there = (extracted.gates.get(name, 0), extracted.channels.get(name, 0))
        if here != there:
            raise ExtractionError(f"{cell}: the state net {net} meets {here[0]} gates and {here[1]} channel ends in "
                                  f"{plain.path}, but {name} meets {there[0]} and {there[1]} in {extracted.path}")
        names[net] = name
    return names


class RenamedStorage:
    """A StorageMap whose state nets carry the extracted netlist's names."""

    def __init__(self, storage, names):
        self.storage = storage
        self.names = names
        self.nets = [names[net] for net in storage.nets]

    def values(self, situation):
        return {self.names[net]: level for net, level in self.storage.values(situation).items()}


# KIT VALUES

def arc_name(group):
    return f"{group.pin}-{group.output}" + (f"@{group.when}" if group.when else "")


def own_agrees(own, table):
    """Whether signoff's own_ps is our table value in ps, to the digits written."""
    return abs(own - table) <= OWN_SHARE * abs(table) + OWN_FLOOR


def kit_values(path, group, positions):
    """{(quantity, slew index, load index): kit seconds} from signoff's reference table, whose own_ps must be the
    value of our table there, so that its index names the same grid point."""
    wanted = {(quantity, f"{slew} {load}"): (quantity, slew, load) for quantity in QUANTITIES
              for slew, load in positions}
    found = {}
    for entry in comparison.read_reference(path, "signoff run signoff/ci.toml"):
        key = (entry.table, entry.index)
        if entry.cell != group.cell or entry.arc != arc_name(group) or key not in wanted:
            continue
        quantity, slew, load = wanted[key]
        if wanted[key] in found:
            raise ExtractionError(f"{path} gives {arc_name(group)} {quantity} at {entry.index} a second time")
        table = group.values[quantity][slew][load] / PS
        if not own_agrees(entry.own, table):
            raise ExtractionError(f"{path} gives own_ps {entry.own} for {arc_name(group)} {quantity} at "
                                  f"{entry.index}, where our table holds {table:.4f} ps; it was not made from these "
                                  "tables")
        found[wanted[key]] = entry.kit * PS
    absent = [f"{quantity} {slew} {load}" for quantity, slew, load in wanted.values()
              if (quantity, slew, load) not in found]
    if absent:
        raise ExtractionError(f"{path} has no row of {group.cell} {arc_name(group)} for {', '.join(absent)}")
    return found


# MEASUREMENT

@dataclasses.dataclass
class Row:
    point: str
    quantity: str
    table: float                 # the stored table value
    plain: float
    extracted: float
    kit: float

    @property
    def change(self):
        """Extracted minus plain, in percent of plain."""
        return (self.extracted - self.plain) / self.plain * 100


def grid_positions(group):
    """(slew index, load index) of the first corner, the middle and the far corner of the table."""
    last_slew, last_load = len(group.slews) - 1, len(group.loads) - 1
    return list(dict.fromkeys([(0, 0), (last_slew // 2, last_load // 2), (last_slew, last_load)]))


def point_requests(work, setting, pair, group, positions, label):
    """One deck of the pair's edges for each grid point. The step comes from the table's least output transition at
    the point, as the history report takes it, so the two netlists run the same deck."""
    scale = flow.load_scale(work, group.output)
    requests = []
    for slew_index, load_index in positions:
        slew, load = group.slews[slew_index], group.loads[load_index]
        transition = min(group.values[f"{edge}_transition"][slew_index][load_index] for edge in group.sides)
        points = arcs.build_points(setting, work.planner, pair, slew, load, scale, transition)
        job = f"extraction-{label}-{group.pin}-{group.output}-{slew_index}-{load_index}"
        request = arcs.edge_request(setting, job, points)
        for net in setting.storage_nets:
            if f".nodeset v(xdut.{net.lower()})" not in request[0].text:
                raise ExtractionError(f"{setting.cell}: the {label} deck {job} sets no .nodeset on {net}")
        requests.append(request)
    return requests


def measure(cell, corner_name, views, tables, extracted_folder, reference, arc, jobs=None, root=Path("build")):
    """Rows of the arc's tables at three grid points on both netlists, and the origins of the simulations."""
    views = Path(views)
    extracted_path = records.stage_file(Path(extracted_folder) / f"{cell}.spice",
                                        f"signoff extract signoff/ci.toml {cell}")
    view = CellView.load(views / f"{cell}.json")
    plain = read_netlist(records.stage_file(views / f"{cell}.spice", "catra views"), cell)
    extracted = read_netlist(extracted_path, cell)
    check_ports(plain, extracted, view.ports)

    record = CellTables.load(tables, corner_name, cell)
    group = next((item for item in record.arcs if arc_name(item) == arc), None)
    if group is None:
        raise ExtractionError(f"{cell} has no timing group {arc}; its groups are "
                              f"{', '.join(arc_name(item) for item in record.arcs)}")
    positions = grid_positions(group)
    kit = kit_values(reference, group, positions)

    work = flow.prepare(cell, corner_name, views, flow.corner_models(corner_name, Kit()))
    work.max_capacitance = record.max_capacitance
    names = state_names(cell, work.setting.storage.nets, plain, extracted)
    settings = {"plain": work.setting,
                "extracted": dataclasses.replace(work.setting, netlist=extracted_path,
                                                 storage=RenamedStorage(work.setting.storage, names))}
    try:
        _, pair = arcs.recorded_pair(work.planner, work.arcs, group)
    except ValueError as error:
        raise ExtractionError(str(error)) from None

    requests = []
    for label, setting in settings.items():
        requests += point_requests(work, setting, pair, group, positions, label)
    origin = flow.current_origin(ngspice.pool_size(jobs))
    results = ngspice.run_all(requests, jobs, root, origin=origin)
    plain_results, extracted_results = results[:len(positions)], results[len(positions):]

    rows = []
    for (slew_index, load_index), plain_result, extracted_result in zip(positions, plain_results, extracted_results):
        plain_values = arcs.table_values([event for events in plain_result.points for event in events])
        extracted_values = arcs.table_values([event for events in extracted_result.points for event in events])
        where = f"{group.slews[slew_index] / PS:.1f} ps, {group.loads[load_index] / FF:.2f} fF"
        for quantity in QUANTITIES:
            rows.append(Row(where, quantity, group.values[quantity][slew_index][load_index], plain_values[quantity],
                            extracted_values[quantity], kit[(quantity, slew_index, load_index)]))
    origins = sorted({result.origin.describe() for result in results})
    return rows, names, record, origins


# REPORT

def markdown(rows, cell, arc, names, record, origins, extracted, reference, command):
    if not rows:
        raise ExtractionError("no grid point was measured")
    least = min(rows, key=lambda row: row.change)
    most = max(rows, key=lambda row: row.change)
    repeat = max(rows, key=lambda row: abs(row.plain - row.table))
    renamed = ", ".join(f"{name} ({net} in the plain one)" for net, name in names.items()) or "no state net"
    lines = [f"# {cell} {arc} on the extracted netlist", "",
             f"Written by `{command}`. Our delays and transitions are measured on the kit's plain SPICE netlist, and "
             "the kit's Liberty was made from netlists extracted from its layout. Here the same delay deck runs at "
             "three grid points of the table on both netlists, each edge from the settled start of the "
             "characterisation with .nodeset on the switch model's state nets. The extracted netlist names them "
             f"{renamed}. The maximum step comes from the table's least output transition at the point, as "
             "in the history report.", "",
             f"The extracted netlist is `{extracted}`, as `signoff extract signoff/ci.toml {cell}` writes it. "
             f"Simulated by "
             f"{'; '.join(origins)}. Table values from the tables written by {record.read_by.describe()}. Kit values "
             f"are the kit_ps column of signoff's `{reference}`, at our grid point.", "",
             "| grid point | table | plain (ps) | extracted (ps) | kit (ps) | extracted minus plain (%) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.point} | {row.quantity} | {row.plain / PS:.2f} | {row.extracted / PS:.2f} | "
                     f"{row.kit / PS:.2f} | {row.change:+.1f} |")
    plain_error = statistics.median(abs(row.plain - row.kit) / row.kit * 100 for row in rows)
    extracted_error = statistics.median(abs(row.extracted - row.kit) / row.kit * 100 for row in rows)
    lines += ["", f"Extracted minus plain lies between {least.change:+.1f}% ({least.quantity} at {least.point}) and "
              f"{most.change:+.1f}% ({most.quantity} at {most.point}). Over these rows the median error against the "
              f"kit is {plain_error:.1f}% on the plain netlist and {extracted_error:.1f}% on the extracted one. The "
              f"plain run differs from the stored table by at most {abs(repeat.plain - repeat.table) / PS:.3f} ps "
              f"({repeat.quantity} at {repeat.point})."]
    return "\n".join(lines) + "\n"


# COMMAND

DEFAULTS = {"arc": "GATE-Q", "views": "build/views", "tables": "build/tables", "extracted": "build/extracted",
            "reference": None}


def extraction_command(arguments):
    kit_corner(arguments.corner)
    reference = arguments.reference or f"build/signoff/ci/models/reference.{arguments.corner}.csv"
    rows, names, record, origins = measure(arguments.cell, arguments.corner, arguments.views, arguments.tables,
                                           arguments.extracted, reference, arguments.arc, arguments.jobs,
                                           Path(arguments.build))
    given = [f"--{name} {getattr(arguments, name)}" for name in ("arc", "views", "tables", "extracted", "reference")
             if getattr(arguments, name) != DEFAULTS[name]]
    command = " ".join(["python -m catra extraction --corner", arguments.corner, *given, arguments.cell])
    out = Path(arguments.out) / "extraction.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    extracted = Path(arguments.extracted) / f"{arguments.cell}.spice"
    out.write_text(markdown(rows, arguments.cell, arguments.arc, names, record, origins, extracted, reference,
                            command))
    print(out)
    most = max(rows, key=lambda row: abs(row.change))
    print(f"extraction: {len(rows)} table values, extracted minus plain up to {most.change:+.1f}% "
          f"({most.quantity} at {most.point})")


def add_command(commands):
    text = "measure one timing group at three grid points on the extracted netlist and on the plain one"
    command = commands.add_parser("extraction", help=text, description=text,
                                  formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    command.set_defaults(function=extraction_command)
    command.add_argument("cell", help="full cell name, such as sky130_fd_sc_hd__dlxtp_1")
    command.add_argument("--corner", default="tt", help="corner of the tables")
    command.add_argument("--arc", default=DEFAULTS["arc"],
                         help="the timing group as signoff's reference table names it, PIN-OUTPUT@WHEN")
    command.add_argument("--views", default=DEFAULTS["views"], help="folder of the kit views")
    command.add_argument("--tables", default=DEFAULTS["tables"], help="folder of the measured tables, by corner")
    command.add_argument("--extracted", default=DEFAULTS["extracted"], help="folder of the netlists of signoff extract")
    command.add_argument("--reference", default=DEFAULTS["reference"],
                         help="signoff's table of our values beside the kit's; by default "
                              "build/signoff/ci/models/reference.CORNER.csv")
    command.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers")
    command.add_argument("--build", default="build", help="folder of the run folders and the deck cache")
    command.add_argument("--out", default="reports", help="folder of extraction.md")
