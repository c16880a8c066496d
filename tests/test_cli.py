import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from catra import cli, flow, ngspice, records
from catra.cli import main, parser
from catra.equivalence import check_cell
from catra.kit import Kit

from conftest import TEST_ORIGIN, unchecked_predictions
from test_liberty import measured

LATCH = "sky130_fd_sc_hd__dlxtp_1"
GATE_CELL = "sky130_fd_sc_hd__dlclkp_4"
UNKNOWN = "sky130_fd_sc_hd__nokit_1"


def catra(folder, *arguments):
    """Run the command line in folder, so that every default path lies inside it."""
    return subprocess.run([sys.executable, "-m", "catra", *arguments], cwd=folder, capture_output=True, text=True)


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def assert_one_line(result, *words):
    assert result.returncode != 0, result.stdout + result.stderr
    assert "Traceback" not in result.stderr, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0], lines[0]


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """A folder whose build/views holds the latch, written by the command line."""
    folder = tmp_path_factory.mktemp("project")
    result = catra(folder, "views", LATCH)
    assert result.returncode == 0, result.stderr
    return folder


# VIEWS

def test_views_of_an_unknown_cell(tmp_path):
    assert_one_line(catra(tmp_path, "views", UNKNOWN), UNKNOWN)
    assert files(tmp_path) == []


def test_views_at_an_unknown_corner(tmp_path):
    assert_one_line(catra(tmp_path, "views", "--corner", "nokit", LATCH), "nokit")
    assert files(tmp_path) == []


def test_views_of_an_unknown_kit(tmp_path):
    assert_one_line(catra(tmp_path, "views", "--kit", "nokit", LATCH), "nokit")
    assert files(tmp_path) == []


def test_views_with_one_unknown_cell_leave_the_others_alone(views):
    before = {path: (views / path).stat().st_mtime_ns for path in files(views)}
    assert_one_line(catra(views, "views", LATCH, UNKNOWN), UNKNOWN)
    assert {path: (views / path).stat().st_mtime_ns for path in files(views)} == before


# UNKNOWN CELLS

def cell_commands():
    """Every command that takes cell names, with the options it needs besides them."""
    found = []
    choices = next(action for action in parser()._actions if isinstance(action, argparse._SubParsersAction)).choices
    for name, command in choices.items():
        if any(action.dest == "cells" for action in command._actions):
            found.append([name, "--list"] if name == "decks" else [name])
    return found


def test_the_commands_that_take_cells_are_found():
    named = [command[0] for command in cell_commands()]
    for name in ("views", "characterise", "liberty", "equivalence", "decks"):
        assert name in named


@pytest.mark.parametrize("command", cell_commands(), ids=lambda command: command[0])
def test_unknown_cell_is_named_by_every_command(tmp_path, command):
    result = catra(tmp_path, *command, LATCH, UNKNOWN)
    assert result.returncode == 2, result.stdout + result.stderr
    assert_one_line(result, f"catra {command[0]}: unknown cell {UNKNOWN}: ", str(Kit().spice))
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cells", [[UNKNOWN, "nokit_2"], ["nokit_2", UNKNOWN]], ids=["given order", "reversed"])
def test_every_unknown_cell_is_named_in_one_line(views, cells):
    before = files(views)
    result = catra(views, "characterise", cells[0], LATCH, cells[1])
    assert_one_line(result, f"catra characterise: unknown cells {cells[0]}, {cells[1]}: ")
    assert result.returncode == 2
    assert files(views) == before


# LATER STAGES

def test_characterise_at_an_unknown_corner(views):
    before = files(views)
    assert_one_line(catra(views, "characterise", "--corner", "nokit", LATCH), "nokit")
    assert files(views) == before


def test_characterise_a_cell_without_views(views):
    before = files(views)
    assert_one_line(catra(views, "characterise", GATE_CELL, LATCH), f"{GATE_CELL}.json", "catra views")
    assert files(views) == before


def test_characterise_a_cell_without_predictions(views):
    before = files(views)
    assert_one_line(catra(views, "characterise", LATCH), f"{LATCH}.json does not exist", "catra predictions")
    assert files(views) == before


def test_characterise_with_no_workers(views):
    before = files(views)
    assert_one_line(catra(views, "characterise", "-j", "0", LATCH), "--jobs")
    assert files(views) == before


@pytest.mark.parametrize("command", ["gate", "liberty", "report"])
def test_stage_on_a_cell_never_characterised(views, command):
    before = files(views)
    assert_one_line(catra(views, command, LATCH), f"{LATCH}.json does not exist", "catra characterise")
    assert files(views) == before


@pytest.mark.parametrize("command", ["gate", "liberty", "report"])
def test_stage_at_an_unknown_corner(views, command):
    before = files(views)
    assert_one_line(catra(views, command, "--corner", "nokit", LATCH), "nokit")
    assert files(views) == before


# PREDICTIONS

def test_predictions_and_their_report(views):
    result = catra(views, "predictions", LATCH)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith(f"{LATCH}: VeriCell 2 of 6 pairs order-dependent, 2 checks")
    assert (views / "build" / "predictions" / f"{LATCH}.json").is_file()
    result = catra(views, "predictions-report", LATCH)
    assert result.returncode == 0, result.stderr
    text = (views / "reports" / "predictions.md").read_text()
    assert f"python -m catra predictions-report {LATCH}" in text
    assert "| D rise | GATE fall | setup_falling, hold_falling (1 state) |" in text


def test_predictions_without_views(tmp_path):
    assert_one_line(catra(tmp_path, "predictions", LATCH), f"{LATCH}.json does not exist", "catra views")
    assert files(tmp_path) == []


def test_prediction_report_without_records(views):
    assert_one_line(catra(views, "predictions-report", "--predictions", "elsewhere", "--out", "elsewhere", LATCH),
                    f"{LATCH}.json does not exist", "catra predictions")


# HELP

def subcommands():
    return next(action for action in parser()._actions if isinstance(action, argparse._SubParsersAction)).choices


def test_every_option_says_its_default():
    commands = subcommands()
    assert sorted(commands) == [
        "calibrate", "calibration-report", "characterise", "cost", "decks", "equivalence", "equivalence-report",
        "extraction", "gate", "history", "liberty", "library-report", "predictions", "predictions-report", "report",
        "steps", "summary", "views"]

    # the defaults of decks are those of --list alone, and its help names them
    for name, command in commands.items():
        if name == "decks":
            continue
        text = command.format_help()
        for action in command._actions:
            if action.option_strings and action.dest != "help":
                assert action.help, f"{name} {action.option_strings[-1]} has no help text"
                assert "(default:" in command._get_formatter()._expand_help(action), (
                    f"{name} {action.option_strings[-1]} does not say its default:\n{text}")


# OPTIONS

# every option each command reads, and no other
OPTIONS = {
    "views": {"--corner", "--views", "--kit"},
    "characterise": {"--corner", "--views", "--tables", "--build", "--jobs", "--keep-raw", "--predictions",
                     "--constraint-tables"},
    "gate": {"--corner", "--tables", "--pending", "--configuration", "--reference", "--lib", "--kit-types"},
    "liberty": {"--corner", "--views", "--tables", "--out", "--models", "--leave-out", "--pending"},
    "summary": {"--corner", "--lib", "--leave-out"},
    "equivalence": {"--corner", "--views", "--build", "--models", "--jobs", "--pending"},
    "calibrate": {"--corner", "--build", "--out", "--pending"},
    "predictions": {"--views", "--out"},
    "report": {"--corner", "--tables", "--signoff", "--times", "--out", "--kit-types", "--plots"},
    "library-report": {"--corner", "--tables", "--signoff", "--out", "--kit-types", "--plots", "--lib", "--pending",
                       "--readme"},
    "equivalence-report": {"--models", "--out"},
    "predictions-report": {"--predictions", "--out"},
    "calibration-report": {"--corner", "--models", "--out"},
    "decks": {"--list", "--run", "--corner", "--views", "--build", "--predictions"},
    "cost": {"--corner", "--views", "--tables", "--signoff", "--deck", "--build", "--out", "--repeats"},
    "steps": {"--corner", "--views", "--tables", "--caps", "--build", "--out", "--jobs"},
    "history": {"--corner", "--views", "--tables", "--predictions", "--jobs", "--build", "--out"},
    "extraction": {"--corner", "--arc", "--views", "--tables", "--extracted", "--reference", "--jobs", "--build",
                   "--out"},
}


def test_each_command_has_the_options_it_reads():
    found = {name: {action.option_strings[-1] for action in command._actions
                    if action.option_strings and action.dest != "help"}
             for name, command in subcommands().items()}
    assert found == OPTIONS


@pytest.mark.parametrize("arguments", [
    ["predictions", "--corner", "tt", LATCH], ["predictions", "--corner", "tx", LATCH],
    ["views", "--tables", "elsewhere", LATCH], ["equivalence", "--tables", "elsewhere", LATCH],
    ["predictions", "--tables", "elsewhere", LATCH], ["gate", "--views", "v", LATCH], ["report", "--views", "v", LATCH],
    ["equivalence-report", "--corner", "tt", LATCH]])
def test_an_option_the_command_does_not_read_is_refused(tmp_path, arguments):
    result = catra(tmp_path, *arguments)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "unrecognized arguments" in result.stderr and arguments[1] in result.stderr
    assert files(tmp_path) == []


@pytest.mark.parametrize("command", [name for name, options in OPTIONS.items() if "--corner" in options])
def test_every_corner_given_is_checked(tmp_path, command):
    arguments = {"calibrate": [], "calibration-report": [], "decks": ["--list", LATCH], "cost": []}.get(command, [LATCH])
    assert_one_line(catra(tmp_path, command, "--corner", "nokit", *arguments), "unknown corner 'nokit'")
    assert files(tmp_path) == []


# CACHE

@pytest.mark.parametrize("jobs", ["1", "2"])
def test_garbled_cache_entry_is_named(views, tmp_path, monkeypatch, jobs):
    """The keys of the first round come from a runner that stops the drive, then their entries are garbled."""
    class Stop(Exception):
        pass

    keys = []

    def first_round(requests, workers, root, keep_raw, origin):
        keys.extend(ngspice.deck_key(deck, salt + repr(measure)) for deck, measure, salt in requests)
        raise Stop

    # the deck names the netlist by the path the command line gives, so the keys are made from the same folder
    monkeypatch.chdir(views)
    work = flow.prepare(LATCH, "tt", Path("build/views"), flow.corner_models("tt", Kit()))
    with pytest.raises(Stop):
        flow.Driver(1, tmp_path, origin=TEST_ORIGIN, log=lambda text: None, runner=first_round).run(
            {LATCH: flow.cell_flow(work)})
    garbled = [tmp_path / "cache" / f"{key}.json" for key in keys]
    for path in garbled:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text('{"cell": "sky130_fd_sc_hd__dlxtp_1", "corner": "tt", "job": "capacitance-')

    predictions = tmp_path / "predictions"
    predictions.mkdir()
    (predictions / f"{LATCH}.json").write_text(json.dumps(unchecked_predictions(LATCH)))
    result = catra(views, "characterise", "-j", jobs, "--build", str(tmp_path), "--tables", str(tmp_path / "tables"),
                   "--predictions", str(predictions), LATCH)
    assert_one_line(result, "cache entry", "is not JSON")
    assert any(str(path) in result.stderr for path in garbled), result.stderr
    assert result.returncode == 2
    assert not (tmp_path / "tables").exists()


# LIBERTY AND ITS SUMMARY

@pytest.fixture
def measured_project(views, tmp_path):
    """A folder with the latch's views, made-up tables and its equivalence record, ready for catra liberty."""
    shutil.copytree(views / "build" / "views", tmp_path / "build" / "views")
    records.save(measured(), tmp_path / "build" / "tables" / "tt" / f"{LATCH}.json")
    check_cell(LATCH, tmp_path / "build" / "views", tmp_path / "build" / "models", None, TEST_ORIGIN)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("study:liberty:power   the library holds timing only\n")
    return tmp_path


def test_liberty_removes_the_verilog_of_cells_it_did_not_write(measured_project):
    verilog = measured_project / "build" / "lib" / "verilog"
    verilog.mkdir(parents=True)
    stale = verilog / "sky130_fd_sc_hd__dlclkp_4.v"
    stale.write_text("module sky130_fd_sc_hd__dlclkp_4 (); endmodule\n")
    (verilog / "notes.txt").write_text("not a Verilog view\n")
    elsewhere = measured_project / "other" / "verilog" / "sky130_fd_sc_hd__dlclkp_4.v"
    elsewhere.parent.mkdir(parents=True)
    elsewhere.write_text(stale.read_text())

    result = catra(measured_project, "liberty", LATCH)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in verilog.iterdir()) == ["notes.txt", f"{LATCH}.v"]
    assert f"removed {stale.relative_to(measured_project)}, the Verilog view of a cell" in result.stdout
    assert elsewhere.is_file()

    # with --out, the views under that folder are the ones kept in step
    result = catra(measured_project, "liberty", "--out", "other", LATCH)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in elsewhere.parent.iterdir()) == [f"{LATCH}.v"]
    assert (verilog / f"{LATCH}.v").is_file()


def test_summary_of_the_written_library(measured_project):
    assert catra(measured_project, "liberty", LATCH).returncode == 0
    result = catra(measured_project, "summary", LATCH)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "Liberty build/lib/tt/catra_tt.lib: 1 cell, 2 timing arcs, with a Verilog view of each cell in "
        "build/lib/verilog",
        f"  {LATCH}: 2 arcs, D->Q combinational; GATE->Q rising_edge",
        "signoff's last line SIGNOFF OPEN means that every check that failed stands in signoff/pending, a row each; "
        "only SIGNOFF PASS signs the library off."]


def test_summary_of_another_cell_set(measured_project):
    assert catra(measured_project, "liberty", LATCH).returncode == 0
    assert_one_line(catra(measured_project, "summary", LATCH, "sky130_fd_sc_hd__dlclkp_4"),
                    "catra_tt.lib lacks sky130_fd_sc_hd__dlclkp_4")


def test_summary_before_liberty(measured_project):
    assert_one_line(catra(measured_project, "summary", LATCH), "catra_tt.lib does not exist", "catra liberty")


def test_short_cell_names_become_full_names():
    assert cli.known_cells(["dlxtp_1", "sky130_fd_sc_hd__dlclkp_4"], "sky130hd") == [
        "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_4"]


def test_extraction_names_an_unknown_cell(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["extraction", "sky130_fd_sc_hd__nokit_1"]) == 2
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1 and "unknown cell sky130_fd_sc_hd__nokit_1" in err[0]
    assert list(tmp_path.iterdir()) == []
