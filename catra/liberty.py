from pathlib import Path

from . import contents
from .constraints import kept
from .functions import ClockGateFunction, LatchFunction
from .gate import width_edge
from .records import HEADER_THRESHOLDS, HEADER_UNITS
from .widths import HELDOUT_BOUND, kept as kept_width

TIME, CAPACITANCE = 1e-9, 1e-12        # Liberty's ns and pF, from SI
SUPPLIES = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"), "VPB": ("nwell", None),
            "VNB": ("pwell", None)}
POWER_DOWN = "(!VPWR + VGND)"
CHECK_TYPES = {"setup_rising": "rise", "hold_rising": "rise", "setup_falling": "fall", "hold_falling": "fall"}


class LibertyError(ValueError):
    pass


# FORMATTING

def number(value):
    return f"{value:.7f}".rstrip("0").rstrip(".") if abs(value) >= 1e-4 or value == 0 else f"{value:.7e}"


def quoted(values, scale):
    return '"' + ", ".join(f"{value / scale:.7f}" for value in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


# TABLES

def when_suffix(when):
    return "_when_" + when.replace("!", "not_").replace("&", "_and_") if when else ""


def template_name(arc):
    return f"catra_{arc.cell.split('__')[-1]}_{arc.pin}_{arc.output}" + when_suffix(arc.when)


def constraint_template_name(table):
    return (f"catra_{table.cell.split('__')[-1]}_{table.pin}_{table.reference}_{table.timing_type}_{table.pin_edge}"
            + when_suffix(table.when))


def width_template_name(table):
    return f"catra_{table.cell.split('__')[-1]}_{table.name}"


def write_values(writer, rows):
    writer.line("values( \\")
    writer.depth += 1
    for index, row in enumerate(rows):
        writer.line(row + (", \\" if index < len(rows) - 1 else ");"))
    writer.depth -= 1


def write_table(writer, name, template, arc, values):
    writer.open(f'{name} ("{template}")')
    writer.line(f"index_1({quoted(arc.slews, TIME)});")
    writer.line(f"index_2({quoted(arc.loads, CAPACITANCE)});")
    write_values(writer, [quoted(row, TIME) for row in values])
    writer.close()


def write_constraint(writer, table):
    writer.open(f'{table.pin_edge}_constraint ("{constraint_template_name(table)}")')
    writer.line(f"index_1({quoted(table.related_slews, TIME)});")
    writer.line(f"index_2({quoted(table.constrained_slews, TIME)});")
    write_values(writer, [quoted(row, TIME) for row in table.values])
    writer.close()


def write_width(writer, table):
    edge = width_edge(table)
    if table.scalar:
        writer.open(f'{edge}_constraint ("scalar")')
        write_values(writer, [quoted([max(table.values)], TIME)])
    else:
        writer.open(f'{edge}_constraint ("{width_template_name(table)}")')
        writer.line(f"index_1({quoted(table.slews, TIME)});")
        write_values(writer, [quoted(table.values, TIME)])
    writer.close()


def sdf_condition(when):
    """The SDF form of a when condition, a conjunction of pins and negated pins."""
    terms = []
    for term in when.split("&"):
        term = term.strip()
        pin, level = (term[1:].strip(), "1'b0") if term.startswith("!") else (term, "1'b1")
        if not pin or not pin.replace("_", "").isalnum():
            raise LibertyError(f"cannot write {when!r} as an SDF condition: {term!r} is not a pin or its negation")
        terms.append(f"{pin} == {level}")
    return " && ".join(terms)


# CONSTRAINTS

def written_constraints(tables):
    """The kept constraint tables; a kept table that cannot be written as it stands is an error."""
    written, seen = [], set()
    for table in tables:
        if not kept(table):
            continue
        where = f"{table.cell} {table.name}"
        if table.timing_type not in CHECK_TYPES:
            raise LibertyError(f"{where}: no constraint of timing_type {table.timing_type!r}")
        if table.reference_edge != CHECK_TYPES[table.timing_type]:
            raise LibertyError(f"{where}: reference edge {table.reference_edge!r} does not suit {table.timing_type}")
        if table.pin_edge not in ("rise", "fall"):
            raise LibertyError(f"{where}: constrained edge {table.pin_edge!r} is neither rise nor fall")
        for axis, slews in (("related", table.related_slews), ("constrained", table.constrained_slews)):
            if not slews or any(slew <= 0 for slew in slews) or sorted(set(slews)) != list(slews):
                raise LibertyError(f"{where}: {axis} slews {slews} are not positive and increasing")
        shape = [len(row) for row in table.values]
        if shape != [len(table.constrained_slews)] * len(table.related_slews):
            raise LibertyError(f"{where}: values of row lengths {shape} do not fit {len(table.related_slews)} "
                               f"related by {len(table.constrained_slews)} constrained slews")
        if any(value is None for row in table.values for value in row):
            raise LibertyError(f"{where}: kept with a value missing")
        key = (table.pin, table.pin_edge, table.reference, table.timing_type, table.when)
        if key in seen:
            raise LibertyError(f"{where}: a second kept table of the same check")
        seen.add(key)
        written.append(table)
    return written


def constraint_groups(tables, pin):
    """The written tables of one constrained pin, by related pin, timing_type and when."""
    groups = {}
    for table in written_constraints(tables):
        if table.pin == pin:
            groups.setdefault((table.reference, table.timing_type, table.when), {})[table.pin_edge] = table
    return groups


# PULSE WIDTHS

def written_widths(tables):
    """The kept pulse-width tables; a kept table that cannot be written as it stands is an error."""
    written, seen = [], set()
    for table in tables:
        if not kept_width(table):
            continue
        where = f"{table.cell} {table.name}"
        width_edge(table)                  # fails on a level neither high nor low
        if not table.slews or any(slew <= 0 for slew in table.slews) or sorted(set(table.slews)) != list(table.slews):
            raise LibertyError(f"{where}: slews {table.slews} are not positive and increasing")
        if len(table.values) != len(table.slews):
            raise LibertyError(f"{where}: {len(table.values)} values do not fit {len(table.slews)} slews")
        if any(value is None for value in table.values):
            raise LibertyError(f"{where}: kept with a value missing")
        spread = max(table.values) - min(table.values)
        if table.scalar and spread > HELDOUT_BOUND:
            raise LibertyError(f"{where}: a scalar whose values spread {spread / 1e-12:.2f} ps, more than the "
                               f"held-out bound of {HELDOUT_BOUND / 1e-12:.1f} ps")
        if (table.pin, table.level) in seen:
            raise LibertyError(f"{where}: a second kept table of the same pulse")
        seen.add((table.pin, table.level))
        written.append(table)
    return written


def width_groups(tables, pin):
    """The written pulse-width tables of one pin, by related_output_pin and constraint edge."""
    groups = {}
    for table in written_widths(tables):
        if table.pin == pin:
            groups.setdefault(table.output, {})[width_edge(table)] = table
    return groups


# FUNCTIONS

def pin_attributes(function, inputs):
    """Liberty pin attributes that follow from a cell's derived function, by pin."""
    if isinstance(function, ClockGateFunction):
        pins = {function.clock: [("clock_gate_clock_pin", "true"), ("clock", "true")],
                function.enable: [("clock_gate_enable_pin", "true"), ("clock", "false")],
                function.output: [("clock_gate_out_pin", "true"), ("state_function", f'"{function.state_function}"')]}
        if function.test:
            pins[function.test] = [("clock_gate_test_pin", "true"), ("clock", "false")]
        return pins
    if isinstance(function, LatchFunction):
        enable_pins = function.enable.replace("!", " ").replace("&", " ").replace("|", " ").replace("(", " ")
        enable_pins = set(enable_pins.replace(")", " ").split())
        pins = {pin: [("clock", "true" if pin in enable_pins else "false")] for pin in inputs}
        for output, expression in function.outputs.items():
            pins[output] = [("function", f'"{expression}"')]
        return pins
    raise LibertyError(f"no Liberty form for a derived function of type {type(function).__name__}")


# LIBRARY

def header(writer, view_header, corner, slews):
    writer.line('technology ("cmos");')
    writer.attribute("delay_model", "table_lookup")
    writer.attribute("bus_naming_style", '"%s[%d]"')
    for unit in HEADER_UNITS:
        writer.attribute(unit, f'"{view_header.units[unit]}"')
    value, unit = view_header.capacitive_load_unit
    writer.line(f'capacitive_load_unit ({number(value)}, "{unit}");')
    for key in HEADER_THRESHOLDS:
        writer.attribute(key, number(view_header.threshold_pct[key]))
    writer.attribute("slew_derate_from_library", number(view_header.slew_derate_from_library))
    writer.attribute("default_max_transition", number(view_header.default_max_transition))
    for key in ("nom_process", "nom_temperature", "nom_voltage"):
        writer.attribute(key, number(view_header.nominal[key]))
    conditions = view_header.operating_conditions
    writer.open(f'operating_conditions ("{conditions.name}")')
    writer.attribute("process", number(conditions.process))
    writer.attribute("temperature", number(conditions.temperature))
    writer.attribute("voltage", number(conditions.voltage))
    writer.attribute("tree_type", f'"{conditions.tree_type}"')
    writer.close()
    writer.attribute("default_operating_conditions", f'"{conditions.name}"')
    for supply, volts in (("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)):
        writer.line(f'voltage_map ("{supply}", {number(volts)});')

    # the kit's driver is a straight ramp from rail to rail over slew / (upper - lower threshold)
    low = view_header.threshold_pct["slew_lower_threshold_pct_rise"] / 100
    high = view_header.threshold_pct["slew_upper_threshold_pct_rise"] / 100
    writer.open('lu_table_template ("catra_driver_waveform")')
    writer.attribute("variable_1", "input_net_transition")
    writer.attribute("variable_2", "normalized_voltage")
    writer.line(f'index_1("{", ".join(str(number + 1) for number in range(len(slews)))}");')
    writer.line('index_2("0, 0.5, 1");')
    writer.close()
    writer.open('normalized_driver_waveform ("catra_driver_waveform")')
    writer.attribute("driver_waveform_name", '"ramp"')
    writer.line(f"index_1({quoted(slews, TIME)});")
    writer.line('index_2("0, 0.5, 1");')
    rows = []
    for slew in slews:
        full = slew / (high - low) / TIME
        rows.append(f'"0, {full / 2:.7f}, {full:.7f}"')
    write_values(writer, rows)
    writer.close()


def template(writer, name, variables, index_1, index_2=None):
    writer.open(f'lu_table_template ("{name}")')
    for number, variable in enumerate(variables, 1):
        writer.attribute(f"variable_{number}", variable)
    writer.line(f"index_1({index_1});")
    if index_2 is not None:
        writer.line(f"index_2({index_2});")
    writer.close()


def templates(writer, measured):
    for cell in measured:
        for arc in cell.arcs:
            template(writer, template_name(arc), ("input_net_transition", "total_output_net_capacitance"),
                     quoted(arc.slews, TIME), quoted(arc.loads, CAPACITANCE))
        for table in written_constraints(cell.constraints):
            template(writer, constraint_template_name(table), ("related_pin_transition", "constrained_pin_transition"),
                     quoted(table.related_slews, TIME), quoted(table.constrained_slews, TIME))
        for table in written_widths(cell.widths):
            if not table.scalar:
                template(writer, width_template_name(table), ("related_pin_transition",), quoted(table.slews, TIME))


def power_pins(writer, ports):
    for supply in [port for port in ports if port in SUPPLIES]:
        kind, bias = SUPPLIES[supply]
        writer.open(f'pg_pin ("{supply}")')
        writer.attribute("pg_type", kind)
        writer.attribute("voltage_name", f'"{supply}"')
        if bias and bias in ports:
            writer.attribute("related_bias_pin", f'"{bias}"')
        if kind in ("nwell", "pwell"):
            writer.attribute("physical_connection", "device_layer")
        writer.close()


def input_pin(writer, name, cell, attributes, max_transition):
    caps = cell.capacitance[name]
    writer.open(f'pin ("{name}")')
    writer.attribute("direction", "input")
    for attribute in attributes.get(name, []):
        writer.attribute(*attribute)
    writer.attribute("capacitance", number(caps.capacitance / CAPACITANCE))
    writer.attribute("rise_capacitance", number(caps.rise_capacitance / CAPACITANCE))
    writer.attribute("fall_capacitance", number(caps.fall_capacitance / CAPACITANCE))
    writer.attribute("max_transition", number(max_transition))
    writer.attribute("related_power_pin", '"VPWR"')
    writer.attribute("related_ground_pin", '"VGND"')
    for (reference, timing_type, when), tables in constraint_groups(cell.constraints, name).items():
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{reference}"')
        writer.attribute("timing_type", timing_type)
        if when:
            writer.attribute("when", f'"{when}"')
            writer.attribute("sdf_cond", f'"{sdf_condition(when)}"')
        for edge in ("rise", "fall"):
            if edge in tables:
                write_constraint(writer, tables[edge])
        writer.close()
    for output, tables in width_groups(cell.widths, name).items():
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{name}"')
        writer.attribute("related_output_pin", f'"{output}"')
        writer.attribute("timing_type", "min_pulse_width")
        for edge in ("rise", "fall"):
            if edge in tables:
                write_width(writer, tables[edge])
        writer.close()
    writer.close()


def output_pin(writer, name, cell, attributes):
    writer.open(f'pin ("{name}")')
    writer.attribute("direction", "output")
    for attribute in attributes.get(name, []):
        writer.attribute(*attribute)
    writer.attribute("max_capacitance", number(cell.max_capacitance[name].max_capacitance / CAPACITANCE))
    writer.attribute("power_down_function", f'"{POWER_DOWN}"')
    writer.attribute("related_power_pin", '"VPWR"')
    writer.attribute("related_ground_pin", '"VGND"')
    for arc in cell.arcs:
        if arc.output != name:
            continue
        kept = arc.kept()
        if not kept:
            continue
        writer.open("timing ()")
        writer.attribute("related_pin", f'"{arc.pin}"')
        writer.attribute("timing_sense", arc.timing_sense)
        writer.attribute("timing_type", arc.timing_type)
        if arc.when:
            writer.attribute("when", f'"{arc.when}"')
            writer.attribute("sdf_cond", f'"{sdf_condition(arc.when)}"')
        for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if table in kept:
                write_table(writer, table, template_name(arc), arc, kept[table])
        writer.close()
    writer.close()


def cell_group(writer, cell, view, function, max_transition):
    attributes = pin_attributes(function, cell.inputs)
    for table in written_constraints(cell.constraints):
        if table.pin not in cell.inputs or table.reference not in cell.inputs:
            raise LibertyError(f"{cell.cell} {table.name}: {table.pin} against {table.reference} is not a check "
                               f"between inputs {', '.join(cell.inputs)}")
    for table in written_widths(cell.widths):
        if table.pin not in cell.inputs or table.output not in cell.outputs:
            raise LibertyError(f"{cell.cell} {table.name}: a pulse on {table.pin} judged at {table.output} is not one "
                               f"on an input ({', '.join(cell.inputs)}) judged at an output "
                               f"({', '.join(cell.outputs)})")
    writer.open(f'cell ("{cell.cell}")')
    writer.attribute("area", number(view.area))
    if isinstance(function, ClockGateFunction):
        writer.attribute("clock_gating_integrated_cell", f'"{function.kind}"')
    power_pins(writer, view.ports)
    if isinstance(function, LatchFunction):
        writer.open(f'latch ("{function.state}", "{function.state}_N")')
        writer.attribute("enable", f'"{function.enable}"')
        writer.attribute("data_in", f'"{function.data_in}"')
        writer.close()
    for pin in cell.inputs:
        input_pin(writer, pin, cell, attributes, max_transition)
    for pin in cell.outputs:
        output_pin(writer, pin, cell, attributes)
    if isinstance(function, ClockGateFunction):
        writer.open(f'pin ("{function.internal}")')
        writer.attribute("direction", "internal")
        writer.attribute("internal_node", f'"{function.internal}"')
        writer.close()
        writer.open(f'statetable ("{" ".join(function.statetable_inputs)}", "{function.internal}")')
        writer.attribute("table", f'"{function.statetable}"')
        writer.close()
    writer.close()


def library_text(name, corner, view_header, measured, views, functions, pending):
    """The library of measured cells (CellTables) with their views (CellView) and derived functions, and a comment
    on what it holds and leaves out by the rows of the pending list (catra.contents.PendingList)."""
    if not measured:
        raise LibertyError("no measured cell to write")
    slews = sorted({slew for cell in measured for arc in cell.arcs for slew in arc.slews})
    writer = Writer()
    writer.line(f"/* {name}: written by catra.liberty from CATRA's own ngspice runs at corner {corner.name} */")

    # contents, at most 118 characters a line with the " * " before each
    writer.line("/*")
    for line in contents.text_lines(contents.describe(measured, corner.name, pending), width=115):
        if "*/" in line:
            raise LibertyError(f"cannot write {line.strip()!r} in a Liberty comment, which it would end")
        writer.line(f" * {line}".rstrip())
    writer.line(" */")

    writer.open(f'library ("{name}")')
    header(writer, view_header, corner, slews)
    templates(writer, measured)
    for cell in measured:
        cell_group(writer, cell, views[cell.cell], functions[cell.cell], view_header.default_max_transition)
    writer.close()
    return writer.text()


def write(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def remove_other_views(folder: Path, cells):
    """Remove every Verilog view in folder of a cell not among cells, so that the views match the library written
    with them; returns the removed paths."""
    removed = []
    for path in sorted(Path(folder).glob("*.v")):
        if path.stem not in cells:
            path.unlink()
            removed.append(path)
    return removed
