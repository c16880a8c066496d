import math
from pathlib import Path

import numpy as np
import pytest
from conftest import run_deck

from catra.rawfile import read
from catra.waveform import CrossingError, charge, crossing, transition

DECK = Path(__file__).parent / "cases" / "raw_rc_step.sp"
RESISTANCE = 10e3
CAPACITANCE = 100e-15
VDD = 1.8
RISE_EDGE = 100e-12 + 0.5e-15  # midpoint of the 1 fs edge
FALL_EDGE = 100e-12 + 1e-15 + 20e-9 + 0.5e-15
HALF_SWING_DELAY = RESISTANCE * CAPACITANCE * math.log(2)  # 693.147 ps


@pytest.fixture(scope="module")
def rc_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw_rc_step")
    run_deck(DECK, folder)
    (plot,) = read(folder / "rc_step.raw")
    return plot


def ramp(direction, points=38):
    time = np.linspace(-0.5e-9, 1.5e-9, points)
    rising = np.clip(VDD * time / 1e-9, 0.0, VDD)
    return time, rising if direction == "rise" else VDD - rising


# RC STEP IN NGSPICE

def test_rc_step_rise(rc_step):
    time = crossing(rc_step.time, rc_step["v(out)"], VDD / 2, "rise")
    assert abs(time - RISE_EDGE - HALF_SWING_DELAY) < 0.5e-12


def test_rc_step_fall(rc_step):
    time = crossing(rc_step.time, rc_step["v(out)"], VDD / 2, "fall")
    assert abs(time - FALL_EDGE - HALF_SWING_DELAY) < 0.5e-12


def test_rc_step_swapped_edge(rc_step):
    with pytest.raises(CrossingError, match="rise"):
        crossing(rc_step.time, rc_step["v(out)"], VDD / 2, "rise", after=FALL_EDGE)
    with pytest.raises(CrossingError, match="fall"):
        crossing(rc_step.time, rc_step["v(out)"], VDD / 2, "fall", before=FALL_EDGE)


def test_rc_step_transition(rc_step):
    expected = RESISTANCE * CAPACITANCE * math.log(4)  # 20% to 80% of an exponential
    for direction in ("rise", "fall"):
        measured = transition(rc_step.time, rc_step["v(out)"], 0.2 * VDD, 0.8 * VDD, direction)
        assert abs(measured - expected) < 0.5e-12


def test_rc_step_charge(rc_step):
    # ngspice counts source current into the positive terminal, so the charge drawn is negative
    drawn = -charge(rc_step.time, rc_step["i(v1)"], 0.0, RISE_EDGE + 15e-9)
    assert drawn == pytest.approx(CAPACITANCE * VDD * (1 - math.exp(-15)), rel=1e-4)


# LINEAR RAMP

@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_ramp_transition(direction):
    time, value = ramp(direction)
    measured = transition(time, value, 0.2 * VDD, 0.8 * VDD, direction)
    assert abs(measured - 0.6e-9) < 1e-15


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_ramp_crossing(direction):
    time, value = ramp(direction)
    expected = 0.3e-9 if direction == "rise" else 0.7e-9
    assert abs(crossing(time, value, 0.3 * VDD, direction) - expected) < 1e-15


def test_sample_on_level_counts():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    assert crossing(time, np.array([0.0, 0.5, 1.0, 1.5]), 1.0, "rise") == 2e-9
    assert crossing(time, np.array([1.5, 1.0, 0.5, 0.0]), 1.0, "fall") == 1e-9
    assert crossing(time, np.array([0.0, 1.0, 1.0, 1.5]), 1.0, "rise") == 1e-9


def test_transition_needs_ordered_thresholds():
    time, value = ramp("rise")
    with pytest.raises(ValueError, match="not below"):
        transition(time, value, 0.8 * VDD, 0.2 * VDD, "rise")
    with pytest.raises(ValueError, match="direction"):
        transition(time, value, 0.2 * VDD, 0.8 * VDD, "up")
    with pytest.raises(ValueError, match="direction"):
        crossing(time, value, 0.9, "up")


# WINDOWS AND MISSING CROSSINGS

def two_pulses():
    time = np.linspace(0.0, 4e-9, 401)
    value = np.where((time % 2e-9) < 1e-9, 0.0, VDD)
    value = np.convolve(value, np.ones(11) / 11, mode="same")  # soften the edges to 100 ps ramps
    return time, value


def test_window_selects_second_crossing():
    time, value = two_pulses()
    first = crossing(time, value, VDD / 2, "rise")
    second = crossing(time, value, VDD / 2, "rise", after=2e-9)
    assert first == pytest.approx(1e-9, abs=10e-12)
    assert second == pytest.approx(3e-9, abs=10e-12)
    assert crossing(time, value, VDD / 2, "fall", after=first) == pytest.approx(2e-9, abs=10e-12)


def test_window_limits():
    time, value = ramp("rise")
    exact = crossing(time, value, VDD / 2, "rise")
    assert crossing(time, value, VDD / 2, "rise", after=exact - 1e-15) == exact
    assert crossing(time, value, VDD / 2, "rise", before=exact + 1e-15) == exact
    with pytest.raises(CrossingError):
        crossing(time, value, VDD / 2, "rise", after=exact + 1e-15)
    with pytest.raises(CrossingError):
        crossing(time, value, VDD / 2, "rise", before=exact - 1e-15)
    with pytest.raises(CrossingError):
        crossing(time, value, VDD / 2, "rise", after=2e-9)
    with pytest.raises(ValueError, match="window"):
        crossing(time, value, VDD / 2, "rise", after=1e-9, before=0.0)


def test_missing_crossing():
    time, value = ramp("rise")
    with pytest.raises(CrossingError):
        crossing(time, value, VDD + 0.1, "rise")
    with pytest.raises(CrossingError):
        crossing(time, value, VDD / 2, "fall")
    with pytest.raises(CrossingError):
        transition(time, 0.5 * value, 0.2 * VDD, 0.8 * VDD, "rise")


def test_garbled_waveform():
    time, value = ramp("rise")
    with pytest.raises(ValueError, match="increasing"):
        crossing(time[::-1], value, VDD / 2, "rise")
    with pytest.raises(ValueError, match="length"):
        crossing(time, value[:-1], VDD / 2, "rise")
    with pytest.raises(ValueError, match="finite"):
        crossing(time, np.where(time > 0.0, np.nan, value), VDD / 2, "rise")


# CHARGE

def test_constant_current_charge():
    time = np.linspace(0.0, 2e-9, 7)
    current = np.full_like(time, 1e-3)
    assert charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(1e-12, rel=1e-12)


def test_charge_interpolates_window_ends():
    time = np.linspace(0.0, 1e-9, 5)
    current = 1e-3 * time / 1e-9
    expected = 1e-3 / 1e-9 * (0.7e-9**2 - 0.1e-9**2) / 2
    assert charge(time, current, 0.1e-9, 0.7e-9) == pytest.approx(expected, rel=1e-12)


def test_charge_window_outside_samples():
    time = np.linspace(0.0, 1e-9, 5)
    current = np.full_like(time, 1e-3)
    with pytest.raises(ValueError, match="outside"):
        charge(time, current, -1e-15, 0.5e-9)
    with pytest.raises(ValueError, match="outside"):
        charge(time, current, 0.5e-9, 1e-9 + 1e-15)
    with pytest.raises(ValueError, match="outside"):
        charge(time, current, 0.6e-9, 0.5e-9)
    assert charge(time, current, 0.0, 1e-9) == pytest.approx(1e-12, rel=1e-12)
