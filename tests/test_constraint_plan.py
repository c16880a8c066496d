import json
import types

import pytest

from catra import constraints, flow, records, stimulus, vericell
from catra.stimulus import PlanError

LATCH = "sky130_fd_sc_hd__dlxtp_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_4"
SCAN_GATE = "sky130_fd_sc_hd__sdlclkp_2"


def predicted(pin, pin_edge, reference, reference_edge, when=None, timing_types=None):
    kind = "falling" if reference_edge == "fall" else "rising"
    return types.SimpleNamespace(pin=pin, pin_edge=pin_edge, reference=reference, reference_edge=reference_edge,
                                 when=when, timing_types=timing_types or [f"setup_{kind}", f"hold_{kind}"])


def planner(views, cell):
    return stimulus.Planner(vericell.load(views / f"{cell}.v"))


# CLASSES OF THE SAMPLE'S TABLES

# (constrained edge, timing type): kind, rail of the output, edge the deadline is timed from
LATCH_TABLES = {("rise", "setup_falling"): ("switch", "1", "pin"), ("rise", "hold_falling"): ("stay", "0", None),
                ("fall", "setup_falling"): ("switch", "0", "pin"), ("fall", "hold_falling"): ("stay", "1", None)}
GATE_TABLES = {("rise", "setup_rising"): ("switch", "1", "reference"), ("rise", "hold_rising"): ("stay", "0", None),
               ("fall", "setup_rising"): ("stay", "0", None), ("fall", "hold_rising"): ("switch", "1", "reference")}


@pytest.mark.parametrize("cell, pin, reference, reference_edge, expected", [
    (LATCH, "D", "GATE", "fall", LATCH_TABLES), (CLOCK_GATE, "GATE", "CLK", "rise", GATE_TABLES)])
def test_each_table_takes_the_pass_test_of_its_class(sample_views, cell, pin, reference, reference_edge, expected):
    found = constraints.plan_checks(cell, planner(sample_views, cell),
                                    [predicted(pin, edge, reference, reference_edge) for edge in ("rise", "fall")])
    assert {(check.pin_edge, check.timing_type): (check.kind, check.rail, check.origin) for check in found} == expected
    assert {check.output for check in found} == {"Q" if cell == LATCH else "GCLK"}


def test_the_state_before_the_edges_holds_the_old_levels(sample_views):
    (setup, hold) = constraints.plan_checks(CLOCK_GATE, planner(sample_views, CLOCK_GATE),
                                            [predicted("GATE", "rise", "CLK", "rise")])
    for check in (setup, hold):
        assert {"GATE=0", "CLK=0"} <= set(check.side.split())


def test_a_condition_that_is_not_a_conjunction_is_refused(sample_views):
    with pytest.raises(PlanError, match="not a conjunction"):
        constraints.plan_checks(LATCH, planner(sample_views, LATCH),
                                [predicted("D", "rise", "GATE", "fall", when="GATE|D")])


def test_a_condition_no_state_meets_is_refused(sample_views):
    with pytest.raises(PlanError, match="no defined state"):
        constraints.plan_checks(LATCH, planner(sample_views, LATCH),
                                [predicted("D", "rise", "GATE", "fall", when="!GATE")])


# CHECKS FROM THE PREDICTIONS

def write_predictions(folder, vericell_checks, switch_checks, vericell_widths=(), switch_widths=()):
    """A prediction record of the latch with the given checks and widths on each model, the rest empty."""
    def analysis(model, checks, found):
        return {"model": model, "function": "latch", "states": 1, "classes": 1, "pairs": 1, "dependent": 1,
                "checks": checks, "widths": list(found), "unclassified": [], "paths": [], "seconds": 0.1}
    origin = {"commit": "abc1234", "date": "2026-12-20 10:00:00 UTC", "cpus": "0", "workers": 1}
    data = {"cell": LATCH, "vericell": analysis("VeriCell", vericell_checks, vericell_widths),
            "switch": analysis("switch", switch_checks, switch_widths), "errors": [], "declared_checks": [],
            "declared_paths": [], "disagreements": [], "analysed_by": origin}
    (folder / f"{LATCH}.json").write_text(json.dumps(data))


def check_data(pin_edge, when=None):
    example = {"state": "D=0 GATE=1", "read_back": [], "outcome": "Q=1"}
    return {"pin": "D", "pin_edge": pin_edge, "reference": "GATE", "reference_edge": "fall",
            "check": "setup and hold", "timing_types": ["setup_falling", "hold_falling"], "when": when, "exact": True,
            "dependent": [], "independent": [], "states": 1, "example": example}


def test_checks_come_from_the_predictions_of_both_models(tmp_path):
    write_predictions(tmp_path, [check_data("rise"), check_data("fall")], [check_data("fall"), check_data("rise")])
    assert [check.pin_edge for check in flow.predicted_checks(LATCH, tmp_path)] == ["rise", "fall"]


@pytest.mark.parametrize("switch", [[check_data("rise")], [check_data("rise"), check_data("fall", when="GATE")]])
def test_models_that_predict_other_checks_are_refused(tmp_path, switch):
    write_predictions(tmp_path, [check_data("rise"), check_data("fall")], switch)
    with pytest.raises(ValueError, match="predict different checks"):
        flow.predicted_checks(LATCH, tmp_path)


def width_data(pin, level):
    example = {"state": "D=1 GATE=0 Q=0", "read_back": [], "outcome": "Q=1 after the pulse, Q=0 without it"}
    return {"pin": pin, "level": level, "dependent": ["D=1 GATE=0 Q=0"], "states": 1, "example": example}


def test_widths_come_from_the_predictions_of_both_models(tmp_path):
    write_predictions(tmp_path, [], [], [width_data("GATE", "high")], [width_data("GATE", "high")])
    assert [(width.pin, width.level) for width in flow.predicted_widths(LATCH, tmp_path)] == [("GATE", "high")]


@pytest.mark.parametrize("switch", [[], [width_data("GATE", "low")],
                                    [width_data("GATE", "high"), width_data("D", "high")]])
def test_models_that_predict_other_widths_are_refused(tmp_path, switch):
    write_predictions(tmp_path, [], [], [width_data("GATE", "high")], switch)
    with pytest.raises(ValueError, match="predict different pulse widths"):
        flow.predicted_widths(LATCH, tmp_path)


# THE SCAN CLOCK GATE'S TWO ENABLES

def test_each_enable_of_the_scan_clock_gate_is_measured_with_the_other_low(sample_views):
    found = constraints.plan_checks(SCAN_GATE, planner(sample_views, SCAN_GATE), [
        predicted(pin, edge, "CLK", "rise", when=f"!{other}")
        for pin, other in (("GATE", "SCE"), ("SCE", "GATE")) for edge in ("rise", "fall")])
    assert len(found) == 8
    for check in found:
        other = "SCE" if check.pin == "GATE" else "GATE"
        assert f"{other}=0" in check.side.split() and check.output == "GCLK"


@pytest.mark.parametrize("pin, other", [("GATE", "SCE"), ("SCE", "GATE")])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_with_the_other_enable_high_the_order_decides_nothing(sample_views, pin, other, edge):
    with pytest.raises(PlanError, match="no defined state lets the order"):
        constraints.plan_checks(SCAN_GATE, planner(sample_views, SCAN_GATE),
                                [predicted(pin, edge, "CLK", "rise", when=other)])


def test_missing_or_garbled_predictions_fail(tmp_path):
    with pytest.raises(records.RecordError, match="catra predictions"):
        flow.predicted_checks(LATCH, tmp_path)
    (tmp_path / f"{LATCH}.json").write_text("{")
    with pytest.raises(records.RecordError, match="not JSON"):
        flow.predicted_checks(LATCH, tmp_path)
