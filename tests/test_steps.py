import pytest

from catra import steps
from catra.kit import KitError

PS = 1e-12


def events(delay, transition=20 * PS):
    return [{"output_edge": "rise", "delay": delay, "transition": transition},
            {"output_edge": "fall", "delay": delay + 10 * PS, "transition": transition}]


def corner(halving, cell="cell", table="A to Y"):
    return steps.CornerStudy(cell, table, 10 * PS, 0.5e-15, [10 * PS] * len(halving), halving, [0.0] * len(halving))


# JUDGING ONE CORNER

def test_judge_reads_pairs_then_the_reference():
    points = [events(100 * PS), events(100.05 * PS), events(101 * PS, 21 * PS), events(100.9 * PS), events(100.02 * PS)]
    halving, reference = steps.judge(points, 2)
    assert halving == pytest.approx([0.05 * PS, 1 * PS], abs=1e-18)
    assert reference == pytest.approx([0.02 * PS, 1 * PS], abs=1e-18)


@pytest.mark.parametrize("count", [1, 3])
def test_judge_needs_every_point(count):
    points = [events(100 * PS)] * 5
    with pytest.raises(steps.StepStudyError, match="5 measured points"):
        steps.judge(points, count)


# THE LOOSEST CAP

@pytest.mark.parametrize("changes, expected", [
    ([0.10, 0.199, 0.30], 15 * PS), ([0.10, 0.201, 0.15], 30 * PS), ([0.25, 0.3, 0.4], None)])
def test_loosest_cap_just_either_side_of_the_limit(changes, expected):
    caps = (10 * PS, 15 * PS, 30 * PS)
    cap, worst = steps.loosest([corner([change * PS for change in changes])], caps)
    assert cap == expected and worst == pytest.approx([change * PS for change in changes])


def test_loosest_takes_the_worst_corner_in_both_orders():
    caps = (10 * PS, 20 * PS)
    calm, rough = corner([0.05 * PS, 0.10 * PS]), corner([0.06 * PS, 0.25 * PS])
    for studies in ([calm, rough], [rough, calm]):
        cap, worst = steps.loosest(studies, caps)
        assert cap == 10 * PS and worst == pytest.approx([0.06 * PS, 0.25 * PS])


def test_loosest_of_nothing_fails():
    with pytest.raises(steps.StepStudyError, match="no corner"):
        steps.loosest([], steps.CAPS)


def test_report_names_the_verdict_of_each_cap():
    caps = (10 * PS, 20 * PS)
    text = steps.markdown([corner([0.05 * PS, 0.25 * PS])], caps, "python -m catra steps cell",
                          type("Origin", (), {"commit": "abc1234", "date": "2026-12-20"})())
    assert "| 10 | 0.050 | 0.000 | passes |" in text and "| 20 | 0.250 | 0.000 | fails |" in text
    assert "The loosest passing cap is 10 ps." in text and "run abc1234, 2026-12-20" in text


# ARGUMENTS

@pytest.mark.parametrize("caps", [[20.0, 10.0], [10.0, 10.0], [0.0, 10.0], [-5.0]])
def test_caps_must_be_positive_and_rising(caps):
    arguments = type("Arguments", (), {"corner": "tt", "caps": caps})()
    with pytest.raises(steps.StepStudyError, match="positive and rising"):
        steps.steps_command(arguments)


def test_unknown_corner_fails():
    arguments = type("Arguments", (), {"corner": "nokit", "caps": [10.0]})()
    with pytest.raises(KitError, match="nokit"):
        steps.steps_command(arguments)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(Exception, match="catra characterise"):
        steps.study(["sky130_fd_sc_hd__dlxtp_1"], "tt", tmp_path, tmp_path, root=tmp_path)
