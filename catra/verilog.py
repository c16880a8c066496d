import re

NS = 1e-9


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


def specify_block(records):
    """Module paths of the written Liberty arcs, with delays taken from their tables."""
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
    lines.append("    endspecify")
    return "\n".join(lines) + "\n"


def timing_view(functional, records):
    """The extracted functional view with a specify block from the written tables."""
    ends = [match.start() for match in re.finditer(r"^\s*endmodule\b", functional, re.M)]
    if len(ends) != 1:
        raise ValueError(f"the functional view holds {len(ends)} endmodule lines, expected one")
    return functional[:ends[0]] + "\n" + specify_block(records) + functional[ends[0]:]
