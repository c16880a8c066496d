import re

from .gate import width_edge
from .liberty import sdf_condition, written_constraints, written_widths

NS = 1e-9
EVENTS = {"rise": "posedge", "fall": "negedge"}


def triple(values, middle):
    return f"{min(values) / NS:.4f}:{middle / NS:.4f}:{max(values) / NS:.4f}"


def middle_value(arc, table):
    """The table's entry at its middle slew and middle load."""
    values = arc.values[table]
    return values[len(values) // 2][len(values[0]) // 2]


def path_delays(groups, edge):
    """min:typ:max over every timing group of one arc; typ is the middle entry of the slowest group."""
    table = f"cell_{edge}"
    kept = [arc for arc in groups if table in arc.kept()]
    if not kept:
        return None
    values = [value for arc in kept for row in arc.values[table] for value in row]
    return triple(values, max(middle_value(arc, table) for arc in kept))


def limits(table, floor=None):
    """min:typ:max over a constraint table; typ is its entry at the middle related and constrained slew."""
    values = [value for row in table.values for value in row]
    middle = table.values[len(table.values) // 2][len(table.values[0]) // 2]
    if floor is not None:
        values, middle = [max(value, floor) for value in values], max(middle, floor)
    return triple(values, middle)


def event(edge, pin, when):
    text = f"{EVENTS[edge]} {pin}"
    # the condition is written as the sdf_cond of the Liberty group, so that the view and an SDF COND written from
    # the library spell it alike
    return text + f" &&& ({sdf_condition(when)})" if when else text


def timing_checks(constraints):
    """$setuphold where a setup and a hold table of one edge pair are written, $setup or $hold otherwise."""
    pairs = {}
    for table in written_constraints(constraints):
        check, _ = table.timing_type.split("_")
        key = (table.pin, table.pin_edge, table.reference, table.reference_edge, table.when)
        pairs.setdefault(key, {})[check] = table
    lines = []
    for (pin, pin_edge, reference, reference_edge, when), checks in pairs.items():
        data, clock = event(pin_edge, pin, when), event(reference_edge, reference, when)
        if len(checks) == 2:
            lines.append(f"        $setuphold({clock}, {data}, {limits(checks['setup'])}, {limits(checks['hold'])});")
            continue

        # the window of a lone $setup or $hold lies on one side of the reference edge, so a negative limit flags
        # nothing, as zero does, and a negative entry is written as zero
        if "setup" in checks:
            lines.append(f"        $setup({data}, {clock}, {limits(checks['setup'], floor=0.0)});")
        else:
            lines.append(f"        $hold({clock}, {data}, {limits(checks['hold'], floor=0.0)});")
    return lines


def width_checks(widths):
    """$width of every written pulse-width table: posedge for a high pulse, negedge for a low one."""
    lines = []
    for table in written_widths(widths):
        # min:typ:max over the values the Liberty holds, typ at the middle slew, as the $setuphold limits take them
        values = [max(table.values)] if table.scalar else table.values
        lines.append(f"        $width({EVENTS[width_edge(table)]} {table.pin}, "
                     f"{triple(values, values[len(values) // 2])});")
    return lines


def specify_block(records, constraints=(), widths=()):
    """Module paths of the written Liberty arcs with delays taken from their tables, and the timing checks of the
    written constraint and pulse-width tables."""
    lines = ["    specify"]
    arcs = {}
    for arc in records:
        arcs.setdefault((arc.pin, arc.output, arc.timing_type, arc.timing_sense), []).append(arc)
    for (pin, output, timing_type, sense), groups in arcs.items():
        rise, fall = path_delays(groups, "rise"), path_delays(groups, "fall")
        if rise is None or fall is None:
            continue
        if timing_type == "combinational":
            polarity = {"positive_unate": "+", "negative_unate": "-"}.get(sense, "")
            lines.append(f"        ({pin} {polarity}=> {output}) = ({rise}, {fall});")
        elif timing_type in ("rising_edge", "falling_edge"):
            edge = "posedge" if timing_type == "rising_edge" else "negedge"
            data = groups[0].data
            target = f"({output} +: {data})" if data else output
            lines.append(f"        ({edge} {pin} => {target}) = ({rise}, {fall});")
        else:
            raise ValueError(f"no Verilog path for timing_type {timing_type}")
    lines += timing_checks(constraints)
    lines += width_checks(widths)
    lines.append("    endspecify")
    return "\n".join(lines) + "\n"


def timing_view(functional, records, constraints=(), widths=()):
    """The extracted functional view with a specify block from the written tables."""
    ends = [match.start() for match in re.finditer(r"^\s*endmodule\b", functional, re.M)]
    if len(ends) != 1:
        raise ValueError(f"the functional view holds {len(ends)} endmodule lines, expected one")
    return functional[:ends[0]] + "\n" + specify_block(records, constraints, widths) + functional[ends[0]:]
