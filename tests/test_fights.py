import math
import re
from pathlib import Path

import numpy as np
import pytest
from conftest import TEST_ORIGIN, run_deck

from catra import cli, fights, ngspice
from catra.fights import CalibrationError, CalibrationFight, OperatingPoint, choose_ratios, problems
from catra.kit import Kit
from catra.rawfile import Plot
from catra.records import FightReading, StrengthCalibration
from catra.switchlevel import MOBILITY_RATIO, WIN_RATIO, Switch

ROOT = Path(__file__).parent.parent


def switch(kind, width, length, name=None):
    return Switch(name or kind.upper(), "on", kind, ("", ""), fights.P_MODEL if kind == "p" else fights.N_MODEL,
                  width, length)


def reading(name, ratio, level, rule="x"):
    return FightReading(name, "", "", "", "", ratio, 0.0, level, rule)


def calibration(readings, mobility=4.0, win=2 * math.sqrt(2)):
    return StrengthCalibration("tt", 1.8, readings, math.sqrt(2), math.sqrt(128), 4.0, 2 * math.sqrt(2), mobility,
                               win, TEST_ORIGIN, False)


@pytest.fixture(scope="module")
def kit():
    return Kit()


# FIGHTS

def test_kit_fights_take_the_kit_sizes_and_the_edit(kit):
    found = {fight.name: fight for fight in fights.kit_fights(kit)}
    overlap = found["sdfxtp_4-clock-overlap"]
    assert [(group[0].name, group[0].kind, group[0].w, group[0].l) for group in overlap.high] == [
        ("X28", "p", 0.42, 0.15), ("X16", "p", 0.42, 0.15), ("X9", "p", 0.42, 0.15)]
    assert [(group[0].name, group[0].w, group[0].l) for group in overlap.low] == [("X20", 0.64, 0.15)]
    assert found["sdlclkp_2-matched"].low[0][0].l == 0.15
    assert found["sdlclkp_2-ratioed"].low[0][0].l == 4.0
    assert overlap.ratio() == pytest.approx((0.42 / 0.15 / 3) / (0.64 / 0.15))


def test_rule_level_by_hand():
    # one p 0.42/0.15 (2.8) against one n 0.42/0.15 (2.8 times the mobility ratio)
    fight = CalibrationFight("pair", "", "", ((switch("p", 0.42, 0.15),),), ((switch("n", 0.42, 0.15),),))
    assert fight.ratio() == pytest.approx(1.0)
    assert fight.level(4.0, 3.99) == "0" and fight.level(4.0, 4.01) == "x"
    wide = CalibrationFight("wide", "", "", ((switch("p", 0.42 * 16, 0.15),),), ((switch("n", 0.42, 0.15),),))
    assert wide.level(4.0, 3.99) == "1" and wide.level(4.0, 4.01) == "x"


def test_fight_paths_of_the_wrong_kind_are_refused():
    with pytest.raises(CalibrationError, match="from VPWR must be p switches only"):
        CalibrationFight("mixed", "", "", ((switch("n", 0.42, 0.15),),), ((switch("n", 0.42, 0.15),),))
    with pytest.raises(CalibrationError, match="from VGND must be n switches only"):
        CalibrationFight("empty", "", "", ((switch("p", 0.42, 0.15),),), ())


def test_scaled_fights_have_one_name_each(kit):
    names = [fight.name for fight in fights.calibration_fights(kit)]
    assert len(names) == len(set(names)) == 3 + 1 + 4 * (len(fights.SCALES) - 1)
    assert "n-length-x32.00" in names and "smallest-pair" in names


def test_netlist_ties_each_gate_on_and_each_bulk_to_its_rail():
    fight = CalibrationFight("series", "", "", ((switch("p", 0.42, 0.15), switch("p", 1.0, 0.15, "Q")),
                                                (switch("p", 0.64, 0.15),)), ((switch("n", 0.42, 4.0),),))
    lines = fights.fight_netlist([fight]).splitlines()
    assert lines == [
        "* series",
        f"xh0_0_0 h0_1 0 vpwr vpwr {fights.P_MODEL} w=0.42 l=0.15",
        f"xh0_0_1 h0_1 0 vpwr vpwr {fights.P_MODEL} w=1 l=0.15",
        f"xh0_1_0 f0 0 h0_1 vpwr {fights.P_MODEL} w=0.64 l=0.15",
        f"xl0_0_0 f0 vpwr 0 0 {fights.N_MODEL} w=0.42 l=4",
    ]


# OPERATING POINT

def point(variables, rows):
    return Plot("test", "", "Operating Point", "real", variables, ["voltage"] * len(variables),
                np.array(rows, dtype=float))


def test_operating_point_reads_each_vector():
    assert OperatingPoint(["v(f0)", "v(f1)"])(0, [point(["v(f0)", "v(f1)"], [[0.1, 1.7]])]) == [0.1, 1.7]


@pytest.mark.parametrize("plots, message", [
    ([point(["v(f0)"], [[0.1]])], "no vector v\\(f1\\)"),
    ([point(["v(f0)", "v(f1)"], [[0.1, 1.7], [0.1, 1.7]])], "not one operating point"),
    ([], "not one operating point"),
])
def test_operating_point_garbled(plots, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        OperatingPoint(["v(f0)", "v(f1)"])(0, plots)


# CHOICE OF RATIOS

READINGS = [reading("zero", 1.0, "0"), reading("mid-low", 2.0, "x"), reading("mid-high", 8.0, "x"),
            reading("one", 16.0, "1"), reading("strong-zero", 0.25, "0"), reading("strong-one", 64.0, "1")]


def test_ratios_by_hand():
    # zero boundary between 1 and 2, one boundary between 8 and 16: sqrt(2) and sqrt(128), so the mobility ratio is
    # sqrt(sqrt(2) sqrt(128)) = 4 and the win ratio sqrt(sqrt(128) / sqrt(2)) = 2 sqrt(2)
    found = choose_ratios(READINGS)
    assert found == pytest.approx((math.sqrt(2), math.sqrt(128), 4.0, 2 * math.sqrt(2)))
    assert choose_ratios(READINGS[::-1]) == pytest.approx(found)


def test_a_level_past_an_x_is_left_a_miss():
    # a 0 at 3 lies past the X at 2, so it cannot be 0 without the X at 2 being 0 too: the gap stays 1 to 2
    found = choose_ratios(READINGS + [reading("late-zero", 3.0, "0")])
    assert found[0] == pytest.approx(math.sqrt(2))
    found = choose_ratios(READINGS + [reading("early-one", 6.0, "1")])
    assert found[1] == pytest.approx(math.sqrt(128))


def test_equal_ratios_count_as_one():
    # a 0 and an X at the same ratio, as two families can give: the 0 cannot be kept, whichever comes first
    for extra in ([reading("a", 2.0 * (1 + 1e-12), "0")], [reading("a", 2.0 * (1 - 1e-12), "0")]):
        assert choose_ratios(READINGS + extra)[0] == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("readings, message", [
    ([reading("a", 1.0, "0"), reading("b", 2.0, "x")], "fights that ngspice reads as 0 and fights it reads as 1"),
    ([reading("a", 1.0, "x"), reading("b", 2.0, "1")], "fights that ngspice reads as 0 and fights it reads as 1"),
    ([reading("a", 1.0, "1"), reading("b", 2.0, "0")], "no boundary leaves"),
    ([reading("a", 1.0, "0"), reading("b", 0.5, "x"), reading("c", 2.0, "1")], "no boundary leaves"),
])
def test_ratios_that_cannot_be_chosen(readings, message):
    with pytest.raises(CalibrationError, match=message):
        choose_ratios(readings)


def test_interleaved_levels_leave_misses_on_both_sides():
    # 0 at 1 and 1.5, 1 at 1.2 and 2: the 0 at 1.5 and the 1 at 1.2 cannot both be right, and both stay misses
    found = choose_ratios([reading("a", 1.0, "0"), reading("b", 2.0, "1"), reading("c", 1.5, "0"),
                           reading("d", 1.2, "1")])
    assert found[:2] == pytest.approx((math.sqrt(1.2), math.sqrt(3.0)))
    assert found[3] >= 1


# PROBLEMS

def test_problems_of_each_kind():
    readings = [reading("right", 1.0, "0", "0"), reading("wrong", 2.0, "x", "1"), reading("missed", 3.0, "1", "x"),
                reading("listed", 4.0, "0", "x")]
    found = problems(calibration(readings), {"listed", "right", "gone"})
    assert [line.split(":")[0] for line in found] == ["right", "wrong", "missed", "gone"]
    assert "now resolves as ngspice does" in found[0] and "the rule gives 1" in found[1]
    assert "no pending row lists it" in found[2]
    assert problems(calibration(readings[2:3]), {"missed"}) == []


@pytest.mark.parametrize("mobility, win, apart", [
    (4.0 * 1.009, 2 * math.sqrt(2), False), (4.0 * 1.011, 2 * math.sqrt(2), True),
    (4.0, 2 * math.sqrt(2) * 0.991, False), (4.0, 2 * math.sqrt(2) * 0.989, True)])
def test_committed_ratios_just_inside_and_past_the_agreement(mobility, win, apart):
    found = problems(calibration([], mobility, win), set())
    assert bool(found) == apart and all("is not the chosen" in line for line in found)


# NGSPICE

@pytest.fixture(scope="module")
def calibrated(tmp_path_factory):
    return fights.calibrate("tt", TEST_ORIGIN, tmp_path_factory.mktemp("build"))


@pytest.mark.ngspice
def test_calibration_fights_resolve_as_ngspice_does(calibrated):
    table = "\n".join(f"{item.name:24} {item.volts:.4f} V  ngspice {item.level}  rule {item.rule}  {item.verdict}"
                      for item in calibrated.readings)
    assert [item.name for item in calibrated.readings if item.verdict == "wrong"] == [], table
    listed = cli.pending_rows(ROOT / "signoff" / "pending", "study:strengths:")
    assert problems(calibrated, listed) == [], table
    assert {item.name for item in calibrated.readings if item.verdict == "miss"} == listed, table
    assert (calibrated.mobility_ratio, calibrated.win_ratio) == (MOBILITY_RATIO, WIN_RATIO)

    by_name = {item.name: item for item in calibrated.readings}
    assert (by_name["sdfxtp_4-clock-overlap"].level, by_name["sdfxtp_4-clock-overlap"].rule) == ("0", "0"), table
    assert by_name["sdfxtp_4-clock-overlap"].volts == pytest.approx(0.024, abs=0.002)
    assert (by_name["sdlclkp_2-matched"].level, by_name["sdlclkp_2-matched"].rule) == ("0", "0"), table
    assert (by_name["sdlclkp_2-ratioed"].level, by_name["sdlclkp_2-ratioed"].rule) == ("x", "x"), table
    assert by_name["sdlclkp_2-ratioed"].volts == pytest.approx(1.59, abs=0.01)


@pytest.mark.ngspice
def test_one_fight_by_a_second_simulation(calibrated, tmp_path, kit):
    # The matched fight again, as a transient from 0 V that settles, in a deck of the test's own with the gates
    # driven by sources rather than tied. A swapped gate sense or a width off by 2 moves it by far more than 2 mV.
    matched = next(item for item in calibrated.readings if item.name == "sdlclkp_2-matched")
    deck = tmp_path / "matched.sp"
    deck.write_text(
        "* matched fight, second simulation\n"
        f'.lib "{kit.models}" tt\n'
        "vpwr vpwr 0 1.8\nvlow low 0 0\nvhigh high 0 1.8\n"
        f"xp1 mid low vpwr vpwr {fights.P_MODEL} w=0.64 l=0.15\n"
        f"xp2 y low mid vpwr {fights.P_MODEL} w=0.64 l=0.15\n"
        f"xn1 y high 0 0 {fights.N_MODEL} w=0.42 l=0.15\n"
        ".ic v(y)=0 v(mid)=0\n"
        ".control\ntran 10p 5n uic\nlet last = v(y)[length(v(y)) - 1]\nprint last\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    log = run_deck(deck, tmp_path)
    volts = float(re.search(r"^last\s*=\s*(\S+)", log, re.M).group(1))
    assert volts == pytest.approx(matched.volts, abs=0.002)


# COMMANDS

def run_calibrate(monkeypatch, tmp_path, readings, rows):
    pending = tmp_path / "pending"
    pending.write_text("# rows\n" + "".join(f"study:strengths:{row}   reason\n" for row in rows))
    made = StrengthCalibration("tt", 1.8, readings, math.sqrt(2), math.sqrt(128), 4.0, 2 * math.sqrt(2),
                               4.0, 2 * math.sqrt(2), TEST_ORIGIN, False)
    monkeypatch.setattr(fights, "calibrate", lambda *arguments: made)
    return cli.main(["calibrate", "--pending", str(pending), "--out", str(tmp_path / "models"),
                     "--build", str(tmp_path / "build")])


def test_calibrate_command_passes_listed_misses_only(monkeypatch, tmp_path, capsys):
    readings = [reading("a", 1.0, "0", "0"), reading("b", 3.0, "1", "x")]
    assert run_calibrate(monkeypatch, tmp_path, readings, ["b"]) == 0
    out = capsys.readouterr().out
    assert "1 of 2 calibration fights resolve as ngspice does, 1 left at X, 0 at a wrong level" in out
    assert run_calibrate(monkeypatch, tmp_path, readings, []) == 1
    assert "strengths: b: the rule leaves X" in capsys.readouterr().out
    assert run_calibrate(monkeypatch, tmp_path, readings[::-1], ["a", "b"]) == 1
    assert "a: now resolves as ngspice does" in capsys.readouterr().out


def test_calibration_report_needs_its_record(tmp_path, capsys):
    assert cli.main(["calibration-report", "--models", str(tmp_path), "--out", str(tmp_path)]) == 2
    assert "strengths.tt.json does not exist; run `catra calibrate` first" in capsys.readouterr().err


def test_calibration_report_lists_every_fight(monkeypatch, tmp_path):
    readings = [FightReading("kit-fight", "sky130_fd_sc_hd__sdfxtp_4", "a_1099_183# on a rising clock", "X28 p",
                             "X20 n", 0.219, 0.024, "0", "0"), reading("late", 3.0, "1", "x")]
    assert run_calibrate(monkeypatch, tmp_path, readings, ["late"]) == 0
    assert cli.main(["calibration-report", "--models", str(tmp_path / "models"), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "strengths.md").read_text()
    assert "| kit-fight | X28 p | X20 n | 0.219 | 0.0240 | 0 | 0 | agrees |" in text
    assert "| late |  |  | 3.000 | 0.0000 | 1 | x | miss |" in text
    assert "- kit-fight (sky130_fd_sc_hd__sdfxtp_4): a_1099_183# on a rising clock" in text
