import argparse
import json

import pytest

from catra.report import kit_section, write_report

PS, FF = 1e-12, 1e-15


def arc():
    report = {"worst_error": 1.5 * PS, "bound": 2 * PS, "worst_point": [23e-12, 3.3e-15], "ok": True}
    return {"pin": "D", "output": "Q", "when": None, "timing_type": "combinational", "timing_sense": "positive_unate",
            "sides": {"rise": "GATE=1 buf_Q=0"}, "slews": [10e-12, 1.5e-9], "loads": [0.5e-15, 142e-15],
            "scan": {"delays": {"rise": {"GATE=1 buf_Q=0": [209e-12, 1260e-12, 241e-12, 1292e-12]}}},
            "values": {"cell_rise": [[0, 0], [0, 0]]}, "heldout": {"cell_rise": report},
            "convergence": {"a": 0.05 * PS, "b": 0.12 * PS},
            "refinement": {"rounds": 1, "fit_points": 85, "limited": []}}


def project(tmp_path, figure=16.4):
    tables = tmp_path / "build" / "tables" / "tt"
    tables.mkdir(parents=True)
    caps = {"capacitance": 1.33 * FF, "rise_capacitance": 1.34 * FF, "fall_capacitance": 1.32 * FF}
    (tables / "cell_a.json").write_text(json.dumps({
        "cell": "cell_a", "arcs": [arc()], "capacitance": {"D": caps},
        "max_capacitance": {"Q": {"max_capacitance": 142e-15}}}))
    signoff = tmp_path / "build" / "signoff" / "ci"
    (signoff / "models").mkdir(parents=True)
    figures = {} if figure is None else {"kit_median_error_tt_plain_pct": figure}
    (signoff / "report.json").write_text(json.dumps({"figures": figures, "verdict": "open"}))
    (signoff / "models" / "reference.tt.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
        "cell_a,D-Q,combinational,cell_rise,0 0,90,100\n"
        "cell_a,D-Q,combinational,cell_rise,0 1,130,100\n"
        "cell_a,D-Q,combinational,cell_rise,1 0,100,100\n")
    time = tmp_path / "build" / "ci-time.json"
    time.write_text(json.dumps({"seconds": 600, "cores": 2, "cpus": "0,1", "status": 0, "commit": "abc1234",
                                "date": "2026-12-20"}))
    return argparse.Namespace(corner="tt", cells=["cell_a"], tables=str(tmp_path / "build" / "tables"),
                              signoff=str(signoff / "report.json"), times=[str(time)], out=str(tmp_path / "reports"))


def test_report_figures(tmp_path):
    text = write_report(project(tmp_path)).read_text()
    assert "| cell_rise | 1.50 | 2.00 | 23.0, 3.30 |" in text
    assert "0.120 ps" in text
    assert "| rise | GATE=1 buf_Q=0 | 209.0 | 1260.0 | 241.0 | 1292.0 |" in text
    assert "16.4%" in text
    # errors of 10, 30 and 0 percent have the median 10
    assert "| cell_a | cell_rise | 3 | 10.0 |" in text
    assert "| 0,1 | 2 | 10.0 | 0 | abc1234 | 2026-12-20 |" in text
    assert "commit abc1234 on CPUs 0,1" in text


def test_report_needs_the_kit_median(tmp_path):
    with pytest.raises(KeyError, match="kit_median_error_tt_plain_pct"):
        write_report(project(tmp_path, figure=None))


def test_report_needs_a_time_record(tmp_path):
    arguments = project(tmp_path)
    arguments.times = []
    with pytest.raises(ValueError, match="wall-time"):
        write_report(arguments)


def test_empty_reference_fails(tmp_path):
    csv = tmp_path / "reference.csv"
    csv.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n")
    with pytest.raises(ValueError, match="no entries"):
        kit_section({"figures": {"kit_median_error_tt_plain_pct": 10.0}, "verdict": "open"}, csv)
