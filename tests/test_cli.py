import argparse
import subprocess
import sys

import pytest

from catra.cli import parser

LATCH = "sky130_fd_sc_hd__dlxtp_1"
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


# LATER STAGES

def test_characterise_at_an_unknown_corner(views):
    before = files(views)
    assert_one_line(catra(views, "characterise", "--corner", "nokit", LATCH), "nokit")
    assert files(views) == before


def test_characterise_a_cell_without_views(views):
    before = files(views)
    assert_one_line(catra(views, "characterise", LATCH, UNKNOWN), f"{UNKNOWN}.json", "catra views")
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
    assert_one_line(catra(views, "predictions-report", "--out", "elsewhere", UNKNOWN), f"{UNKNOWN}.json does not exist",
                    "catra predictions")


# HELP

def test_every_option_says_its_default():
    commands = next(action for action in parser()._actions if isinstance(action, argparse._SubParsersAction))
    assert sorted(commands.choices) == ["calibrate", "calibration-report", "characterise", "equivalence",
                                       "equivalence-report", "gate", "liberty", "predictions", "predictions-report",
                                       "report", "views"]
    for name, command in commands.choices.items():
        text = command.format_help()
        for action in command._actions:
            if action.option_strings and action.dest != "help":
                assert action.help, f"{name} {action.option_strings[-1]} has no help text"
                assert "(default:" in command._get_formatter()._expand_help(action), (
                    f"{name} {action.option_strings[-1]} does not say its default:\n{text}")
