import subprocess
from pathlib import Path

import pytest

from catra import vericell
from catra.kit import parse_liberty_header
from catra.ngspice import model_section
from catra.records import KitHeader, RunOrigin
from catra.stimulus import Planner, Setting

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
FLOW_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
TEST_ORIGIN = RunOrigin(commit="test", date="2026-12-20 00:00:00 UTC", cpus="0", workers=1)


def run_deck(deck, folder):
    """Run a small case deck of our own in folder; any ngspice failure fails the test."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed on {deck.name}:\n{log}"
    assert "error" not in log.lower(), f"ngspice reported an error on {deck.name}:\n{log}"
    return log


def edit_devices(text, edits):
    """A subcircuit's text with some transistors changed.

    edits maps a device name to its changes: "gate" names a new gate net, "l" and "w" give a new size in um. A device
    that is not in the text, or a change of another kind, is an error, so that a test never edits nothing."""
    lines = text.splitlines()
    for name, changes in edits.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        assert len(found) == 1, f"device {name} is not in the subcircuit once"
        fields = lines[found[0]].split()
        for key, value in changes.items():
            if key == "gate":
                fields[2] = value
            elif key in ("w", "l"):
                # the kit's sizes are in units of 1 um under the models' scale=1.0u, written with a u suffix
                position = [index for index, field in enumerate(fields) if field.startswith(f"{key}=")]
                assert len(position) == 1, f"device {name} has no single {key}="
                fields[position[0]] = f"{key}={value * 1e6:g}u"
            else:
                raise AssertionError(f"no edit of kind {key!r}")
        lines[found[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


def edited_views(kit, folder, cell, edits):
    """The views of one cell written to folder, with its netlist view edited by edit_devices; returns the folder."""
    from catra.kit import write_views

    folder = Path(folder)
    write_views(kit, [cell], "tt", folder)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(edit_devices(netlist.read_text(), edits))
    return folder


@pytest.fixture(scope="session")
def kit_thresholds():
    """Delay and slew thresholds of the kit's tt Liberty header."""
    return KitHeader.from_kit(parse_liberty_header((FIXTURES / "kit_tt_header.lib").read_text())).thresholds


@pytest.fixture(scope="session")
def flow_setting(kit_thresholds):
    """A maker of tt Settings for the R and C cells in tests/cases."""
    def make(cell, netlist):
        return Setting(cell=cell, corner="tt", vdd=1.8, temp=25.0, netlist=Path(netlist),
                       models=model_section(CASES / "flow_models.lib", "tt"), ports=list(FLOW_PORTS), inputs=["A"],
                       outputs=["Y"], thresholds=kit_thresholds)
    return make


@pytest.fixture(scope="session")
def rc_planner():
    return Planner(vericell.load(CASES / "flow_rc.v"))


@pytest.fixture(scope="session")
def rc_sides(rc_planner):
    """The one rise and one fall side state of the flow_rc buffer."""
    return {edge: rc_planner.side_states("A", edge, "Y", edge) for edge in ("rise", "fall")}


@pytest.fixture(scope="session")
def sample_views(tmp_path_factory):
    """The kit views of the four latches and clock gates of the library, written once a session and only read by the
    tests."""
    from catra.kit import Kit, write_views

    folder = tmp_path_factory.mktemp("sample_views")
    write_views(Kit(), ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_4", "sky130_fd_sc_hd__dlxtn_2",
                        "sky130_fd_sc_hd__sdlclkp_2"], "tt", folder)
    return folder


def unchecked_predictions(cell):
    """The JSON of a prediction record whose two models predict no check."""
    def analysis(model):
        return {"model": model, "function": "latch", "states": 1, "classes": 1, "pairs": 0, "dependent": 0,
                "checks": [], "widths": [], "unclassified": [], "paths": [], "seconds": 0.0}
    origin = {"commit": "abc1234", "date": "2026-12-20 10:00:00 UTC", "cpus": "0", "workers": 1}
    return {"cell": cell, "vericell": analysis("VeriCell"), "switch": analysis("switch"), "errors": [],
            "declared_checks": [], "declared_paths": [], "disagreements": [], "analysed_by": origin}
