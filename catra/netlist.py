import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(ValueError):
    pass


# DEVICES

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # um
    l: float  # um
    kind: str  # "n" or "p"


@dataclass
class Subckt:
    name: str
    ports: list
    text: str
    devices: list


TRANSISTOR_KINDS = (
    ("sky130_fd_pr__nfet_", "n"),
    ("sky130_fd_pr__special_nfet_", "n"),
    ("sky130_fd_pr__pfet_", "p"),
    ("sky130_fd_pr__special_pfet_", "p"),
)

SPICE_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
# Letters after the scale factor name a unit and are dropped, as ngspice does (10fF is 1e-14).
_SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")


def spice_number(text):
    """Return the value of a SPICE number such as 420000u or 1e+06u."""
    match = _SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def transistor_kind(model):
    """Return "n" or "p" for a kit transistor model name."""
    for prefix, kind in TRANSISTOR_KINDS:
        if model.startswith(prefix):
            return kind
    raise NetlistError(f"unknown transistor model {model!r}")


# SUBCIRCUITS

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing to continue: {line!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse_subckt(text):
    """Return the Subckt of one `.subckt ... .ends` block."""
    lines = logical_lines(text)
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise NetlistError("text does not start with .subckt")
    if not lines[-1].lower().startswith(".ends"):
        raise NetlistError("text does not end with .ends")
    header = lines[0].split()
    if len(header) < 2:
        raise NetlistError(f"subcircuit without a name: {lines[0]!r}")
    name, ports = header[1], [port for port in header[2:] if "=" not in port]

    devices = []
    for line in lines[1:-1]:
        fields = line.split()
        if fields[0][0].upper() not in "XM":
            raise NetlistError(f"{name}: unsupported element {fields[0]!r}")
        params = {}
        terminals = []
        for field in fields[1:]:
            if "=" in field:
                key, _, value = field.partition("=")
                params[key.lower()] = value
            else:
                terminals.append(field)
        if not terminals:
            raise NetlistError(f"{name}: element {fields[0]} has no model")
        model = terminals.pop()
        kind = transistor_kind(model)
        if len(terminals) != 4:
            raise NetlistError(f"{name}: transistor {fields[0]} has {len(terminals)} terminals, expected 4")
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{name}: transistor {fields[0]} lacks w or l")
        # The kit's device models set `.option scale=1.0u`, so w=420000u means 0.42 um.
        devices.append(Device(fields[0], *terminals, model, spice_number(params["w"]), spice_number(params["l"]), kind))
    return Subckt(name, ports, text, devices)


def read_subckt(path, cell):
    """Return the Subckt called cell from the SPICE file at path."""
    blocks = subckt_blocks(Path(path).read_text())
    if cell not in blocks:
        raise NetlistError(f"cell {cell} is not in {path}")
    return parse_subckt(blocks[cell])


def subckt_blocks(text):
    blocks = {}
    pattern = re.compile(r"^\.subckt[ \t]+(\S+).*?^\.ends\b[^\n]*", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    for match in pattern.finditer(text):
        blocks.setdefault(match.group(1), match.group(0))
    return blocks
