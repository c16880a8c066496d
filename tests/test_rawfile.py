from pathlib import Path

import numpy as np
import pytest
from conftest import run_deck
from spicelib import RawRead

from catra.rawfile import Plot, RawFileError, read

DECK = Path(__file__).parent / "cases" / "raw_rc.sp"
BINARY_FILES = ["rc_single.raw", "rc_multi.raw"]
PLOT_NAMES = {
    "rc_single.raw": ["Transient Analysis"],
    "rc_multi.raw": ["Transient Analysis", "Operating Point", "Transient Analysis"],
}


@pytest.fixture(scope="module")
def raw_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw_rc")
    run_deck(DECK, folder)
    for name in BINARY_FILES:
        for written in (name, name.replace(".raw", "_ascii.raw")):
            assert (folder / written).stat().st_size > 0, f"{DECK.name} did not write {written}"
    return folder


def garbled(raw_dir, tmp_path, source, old, new):
    content = (raw_dir / source).read_bytes()
    assert old in content, f"{old!r} not found in {source}"
    target = tmp_path / f"garbled_{source}"
    target.write_bytes(content.replace(old, new, 1))
    return target


# SPICELIB CROSS-CHECK

@pytest.mark.parametrize("name", BINARY_FILES)
def test_binary_matches_spicelib(raw_dir, name):
    plots = read(raw_dir / name)
    reference = RawRead(raw_dir / name, dialect="ngspice", verbose=False)

    assert [plot.name for plot in plots] == PLOT_NAMES[name]
    assert reference.get_plot_names() == PLOT_NAMES[name]
    for plot, other in zip(plots, reference.plots, strict=True):
        assert plot.variables == other.get_trace_names()
        assert plot.data.shape == (other.nPoints, other.nVariables)
        for variable in plot.variables:
            assert np.array_equal(plot[variable], other.get_trace(variable).get_wave(0)), (
                f"{name}, {plot.name}: {variable} differs from spicelib"
            )
        if "time" in plot.variables:
            assert np.array_equal(plot.time, other.get_trace("time").get_wave(0))


@pytest.mark.parametrize("name", BINARY_FILES)
def test_ascii_matches_binary_and_spicelib(raw_dir, name):
    ascii_name = name.replace(".raw", "_ascii.raw")
    binary_plots = read(raw_dir / name)
    ascii_plots = read(raw_dir / ascii_name)
    reference = RawRead(raw_dir / ascii_name, dialect="ngspice", verbose=False)

    assert [plot.name for plot in ascii_plots] == PLOT_NAMES[name]
    for ascii_plot, binary_plot, other in zip(ascii_plots, binary_plots, reference.plots, strict=True):
        assert ascii_plot.variables == binary_plot.variables == other.get_trace_names()
        assert ascii_plot.kinds == binary_plot.kinds
        assert ascii_plot.data.shape == binary_plot.data.shape
        for variable in ascii_plot.variables:
            assert np.array_equal(ascii_plot[variable], other.get_trace(variable).get_wave(0))

        # ngspice prints 16 significant digits, a relative rounding of at most 5e-16
        assert np.allclose(ascii_plot.data, binary_plot.data, rtol=1e-15, atol=0.0)


def test_multi_plot_holds_distinct_runs(raw_dir):
    first, operating_point, second = read(raw_dir / "rc_multi.raw")
    assert operating_point.data.shape == (1, 3)
    assert first.time[-1] == pytest.approx(2e-9)
    assert second.time[-1] == pytest.approx(1e-9)
    assert first.data.shape[0] != second.data.shape[0]
    assert np.array_equal(first.data, read(raw_dir / "rc_single.raw")[0].data)


# VARIABLE LOOKUP

def test_lookup_ignores_case(raw_dir):
    plot = read(raw_dir / "rc_single.raw")[0]
    assert np.array_equal(plot["V(OUT)"], plot["v(out)"])
    assert np.array_equal(plot["I(v1)"], plot.data[:, 3])
    assert np.array_equal(plot["TIME"], plot.time)
    assert "V(in)" in plot
    assert not np.array_equal(plot["v(in)"], plot["v(out)"])


def test_unknown_variable_names_the_plot_contents(raw_dir):
    plot = read(raw_dir / "rc_single.raw")[0]
    with pytest.raises(KeyError, match=r"v\(in\), v\(out\), i\(v1\)"):
        plot["v(nowhere)"]


def test_plot_without_time(raw_dir):
    operating_point = read(raw_dir / "rc_multi.raw")[1]
    with pytest.raises(KeyError, match="no time variable"):
        operating_point.time


def test_time_sign():
    data = np.array([[-0.0, 1.0], [1e-12, 2.0]])
    plot = Plot("t", "d", "Transient Analysis", "real", ["time", "v(a)"], ["time", "voltage"], data)
    assert not np.signbit(plot.time[0])

    data = np.array([[-1e-12, 1.0], [1e-12, 2.0]])
    plot = Plot("t", "d", "Transient Analysis", "real", ["time", "v(a)"], ["time", "voltage"], data)
    with pytest.raises(RawFileError, match="negative time"):
        plot.time


# GARBLED INPUT

def test_truncated_block(raw_dir, tmp_path):
    content = (raw_dir / "rc_single.raw").read_bytes()
    target = tmp_path / "truncated.raw"
    target.write_bytes(content[:-8])
    with pytest.raises(RawFileError, match="truncated"):
        read(target)

    target.write_bytes(content[:-1])
    with pytest.raises(RawFileError, match="truncated"):
        read(target)


def test_points_past_the_data(raw_dir, tmp_path):
    # An aborted run leaves a point count larger than the block it wrote.
    target = garbled(raw_dir, tmp_path, "rc_single.raw", b"No. Points: 232", b"No. Points: 233")
    with pytest.raises(RawFileError, match="truncated"):
        read(target)

    target = garbled(raw_dir, tmp_path, "rc_multi.raw", b"No. Points: 232", b"No. Points: 233")
    with pytest.raises(RawFileError, match="point count does not match"):
        read(target)

    target = garbled(raw_dir, tmp_path, "rc_multi.raw", b"No. Points: 232", b"No. Points: 231")
    with pytest.raises(RawFileError, match="point count does not match"):
        read(target)


@pytest.mark.parametrize("count", [b"3", b"5"])
def test_variable_count_disagrees(raw_dir, tmp_path, count):
    target = garbled(raw_dir, tmp_path, "rc_single.raw", b"No. Variables: 4", b"No. Variables: " + count)
    with pytest.raises(RawFileError, match="lists 4 variables"):
        read(target)


@pytest.mark.parametrize(
    "old, new",
    [
        (b"Flags: real", b"Flags real"),
        (b"No. Points: 232", b"No. Points: many"),
        (b"Plotname: ", b"Plot kind: "),
    ],
)
def test_unparsable_header_line(raw_dir, tmp_path, old, new):
    target = garbled(raw_dir, tmp_path, "rc_single.raw", old, new)
    with pytest.raises(RawFileError, match="cannot parse header line"):
        read(target)


def test_variable_index_out_of_order(raw_dir, tmp_path):
    target = garbled(raw_dir, tmp_path, "rc_single.raw", b"\t1\tv(in)", b"\t2\tv(in)")
    with pytest.raises(RawFileError, match="out of order"):
        read(target)


def test_missing_marker(raw_dir, tmp_path):
    content = (raw_dir / "rc_single.raw").read_bytes()
    target = tmp_path / "header_only.raw"
    target.write_bytes(content[: content.index(b"Binary:")])
    with pytest.raises(RawFileError, match="without a 'Binary:' or 'Values:' line"):
        read(target)

    target = garbled(raw_dir, tmp_path, "rc_single.raw", b"Binary:\n", b"")
    with pytest.raises(RawFileError):
        read(target)


@pytest.mark.parametrize("content", [b"", b"\n\n"])
def test_empty_file(tmp_path, content):
    target = tmp_path / "empty.raw"
    target.write_bytes(content)
    with pytest.raises(RawFileError, match="empty"):
        read(target)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "absent.raw")


def test_complex_plot(raw_dir, tmp_path):
    target = garbled(raw_dir, tmp_path, "rc_single.raw", b"Flags: real", b"Flags: complex")
    with pytest.raises(RawFileError, match="complex"):
        read(target)


def test_ascii_truncated(raw_dir, tmp_path):
    content = (raw_dir / "rc_single_ascii.raw").read_bytes()
    target = tmp_path / "truncated_ascii.raw"
    target.write_bytes(content[: len(content) // 2])
    with pytest.raises(RawFileError, match="truncated"):
        read(target)

    target = garbled(raw_dir, tmp_path, "rc_multi_ascii.raw", b"No. Points: 232", b"No. Points: 233")
    with pytest.raises(RawFileError, match="truncated or garbled at point 232"):
        read(target)


def test_ascii_unparsable_value(raw_dir, tmp_path):
    target = garbled(raw_dir, tmp_path, "rc_single_ascii.raw", b"\t0.000000000000000e+00\n", b"\t0.0e+0x\n")
    with pytest.raises(RawFileError, match="cannot parse value"):
        read(target)
