from . import vericell


def liberty_functions(path):
    """Liberty attributes of a cell from the functions derived from its Verilog view."""
    model = vericell.load(path)
    try:
        gate = vericell.clock_gate_function(model)
    except vericell.VeriCellError as not_gate:
        try:
            latch = vericell.latch_function(model)
        except vericell.VeriCellError as not_latch:
            raise vericell.VeriCellError(f"{path}: neither a clock gate ({not_gate}) nor a latch ({not_latch})")
        return latch_attributes(model, latch)
    return gate_attributes(gate)


def latch_attributes(model, latch):
    enable_pins = [pin for pin in model.inputs if pin in latch["enable"].replace("!", " ").split()]
    pins = {pin: [("clock", "true")] for pin in enable_pins}
    for pin in model.inputs:
        pins.setdefault(pin, [("clock", "false")])
    for output, function in latch["output"].items():
        pins[output] = [("function", f'"{function}"')]
    return {"latch": {"state": latch["state"], "enable": latch["enable"], "data_in": latch["data_in"]},
            "pin_attributes": pins}


def gate_attributes(gate):
    table = gate["statetable"]
    pins = {gate["clock"]: [("clock_gate_clock_pin", "true"), ("clock", "true")],
            gate["enable"]: [("clock_gate_enable_pin", "true"), ("clock", "false")],
            gate["output"]: [("clock_gate_out_pin", "true"), ("state_function", f'"{gate["state_function"]}"')]}
    if gate.get("test"):
        pins[gate["test"]] = [("clock_gate_test_pin", "true"), ("clock", "false")]
    return {"cell_attributes": [("clock_gating_integrated_cell", f'"{gate["clock_gating_integrated_cell"]}"')],
            "pin_attributes": pins, "internal_pins": [gate["internal"]],
            "statetable": {"inputs": table["inputs"], "internal": table["internal"], "table": table["table"]}}
