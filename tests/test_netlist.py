import subprocess
import sys
from pathlib import Path

import pytest

from catra.kit import Kit
from catra.netlist import NetlistError, parse_subckt, read_subckt, spice_number, transistor_kind

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def spice():
    return Kit().spice


def exactly(value):
    # pytest.approx alone allows 1e-12 absolute, which would pass 2e-15 for 1e-15.
    return pytest.approx(value, rel=1e-12, abs=0)


def test_netlist_does_not_import_kit():
    result = subprocess.run(
        [sys.executable, "-c", "import sys, catra.netlist; print('catra.kit' in sys.modules)"],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"


def test_netlist_error_is_a_value_error():
    assert issubclass(NetlistError, ValueError)


# SPICE NUMBERS

def test_spice_numbers_from_the_kit():
    assert spice_number("420000u") == exactly(0.42)
    assert spice_number("1e+06u") == exactly(1.0)
    assert spice_number("150000u") == exactly(0.15)


@pytest.mark.parametrize(
    "text, value",
    [
        ("1f", 1e-15),
        ("2.5f", 2.5e-15),
        ("10fF", 1e-14),
        ("3t", 3e12),
        ("3g", 3e9),
        ("3meg", 3e6),
        ("3k", 3e3),
        ("3m", 3e-3),
        ("3u", 3e-6),
        ("3n", 3e-9),
        ("3p", 3e-12),
        ("3a", 3e-18),
        ("2mil", 50.8e-6),
        ("3", 3.0),
        ("-2.5K", -2.5e3),
        (".5u", 5e-7),
        ("1E-3", 1e-3),
    ],
)
def test_spice_number_scale_factors(text, value):
    assert spice_number(text) == exactly(value)


def test_longest_scale_factor_wins():
    assert spice_number("1meg") == exactly(1e6)
    assert spice_number("1m") == exactly(1e-3)
    assert spice_number("1MEG") == exactly(1e6)
    assert spice_number("1mil") == exactly(25.4e-6)


@pytest.mark.parametrize("text", ["wide", "", "u1", "1.2.3u", "--1", "1 u"])
def test_garbled_spice_number_raises(text):
    with pytest.raises(NetlistError, match="not a SPICE number"):
        spice_number(text)


# TRANSISTOR KINDS

def test_transistor_kinds():
    assert transistor_kind("sky130_fd_pr__nfet_01v8") == "n"
    assert transistor_kind("sky130_fd_pr__special_nfet_01v8") == "n"
    assert transistor_kind("sky130_fd_pr__pfet_01v8_hvt") == "p"
    assert transistor_kind("sky130_fd_pr__special_pfet_pass") == "p"
    with pytest.raises(NetlistError, match="unknown transistor model"):
        transistor_kind("sky130_fd_pr__res_generic_po")


# SUBCIRCUITS

def test_subckt_dlxtp_1(spice):
    subckt = read_subckt(spice, "sky130_fd_sc_hd__dlxtp_1")
    assert subckt.name == "sky130_fd_sc_hd__dlxtp_1"
    assert subckt.ports == ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(subckt.devices) == 18
    first = subckt.devices[0]
    assert (first.name, first.drain, first.gate, first.source, first.bulk) == (
        "X0", "a_560_47#", "a_193_47#", "a_644_413#", "VPB")
    assert (first.kind, first.w, first.l) == ("p", exactly(0.42), exactly(0.15))
    special = subckt.devices[2]
    assert special.model == "sky130_fd_pr__special_nfet_01v8" and special.kind == "n"
    assert special.w == exactly(0.36)
    assert {device.kind for device in subckt.devices} == {"n", "p"}


def test_continuation_lines(spice):
    subckt = read_subckt(spice, "sky130_fd_sc_hd__sdfbbn_1")
    assert subckt.ports[-2:] == ["Q", "Q_N"]
    assert "VPWR\n+ Q Q_N\n" in subckt.text


def test_parameters_on_continuation_lines():
    subckt = parse_subckt(
        "* a comment before the block\n"
        ".subckt case_inverter A Y VGND VPWR\n"
        "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8\n"
        "+ w=650000u l=150000u\n"
        "* a comment inside\n"
        "M1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1e+06u L=150000u\n"
        ".ends case_inverter\n"
    )
    assert subckt.ports == ["A", "Y", "VGND", "VPWR"]
    assert [(device.name, device.kind, device.w) for device in subckt.devices] == [
        ("X0", "n", exactly(0.65)), ("M1", "p", exactly(1.0))]


def test_unknown_transistor_model_raises():
    with pytest.raises(NetlistError, match="unknown transistor model"):
        read_subckt(CASES / "kit_unknown_model.spice", "case_inverter")


def test_kit_resistor_cell_raises(spice):
    with pytest.raises(NetlistError, match="unknown transistor model"):
        read_subckt(spice, "sky130_fd_sc_hd__conb_1")


def test_absent_cell_raises(spice):
    with pytest.raises(NetlistError, match="nokit_1"):
        read_subckt(spice, "sky130_fd_sc_hd__nokit_1")


GOOD_DEVICE = "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u"


@pytest.mark.parametrize(
    "text, message",
    [
        (f"{GOOD_DEVICE}\n.ends\n", "does not start with .subckt"),
        (f".subckt case A Y VGND\n{GOOD_DEVICE}\n", "does not end with .ends"),
        (f".subckt\n{GOOD_DEVICE}\n.ends\n", "without a name"),
        ("+ A Y\n.subckt case A Y VGND\n.ends\n", "nothing to continue"),
        (".subckt case A Y VGND\nR0 A Y 1k\n.ends\n", "unsupported element"),
        (".subckt case A Y VGND\nX0 w=1u l=1u\n.ends\n", "has no model"),
        (".subckt case A Y VGND\nX0 Y A VGND sky130_fd_pr__nfet_01v8 w=1u l=1u\n.ends\n", "3 terminals"),
        (".subckt case A Y VGND\nX0 Y A VGND VGND VGND sky130_fd_pr__nfet_01v8 w=1u l=1u\n.ends\n", "5 terminals"),
        (".subckt case A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1u\n.ends\n", "lacks w or l"),
        (".subckt case A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=wide l=1u\n.ends\n", "not a SPICE"),
        ("", "does not start with .subckt"),
    ],
)
def test_garbled_subckt_raises(text, message):
    with pytest.raises(NetlistError, match=message):
        parse_subckt(text)
