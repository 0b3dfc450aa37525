import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from harness import raw_bytes, run_measure, run_ngspice, write_raw  # noqa: E402

from measure.rawfile import RawError, load, read_raw  # noqa: E402


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    run_ngspice("rc_tran.sp", folder)
    run_ngspice("rc_ac.sp", folder)
    return folder


def broken(folder, name, source, change):
    path = folder / name
    path.write_bytes(change((folder / source).read_bytes()))
    return path


# REAL NGSPICE OUTPUT

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_transient_matches_source(ngspice_files, kind):
    plots = read_raw(ngspice_files / f"tran_{kind}.raw")
    assert [plot.name for plot in plots] == ["Transient Analysis (linearized)"]
    plot = plots[0]
    assert list(plot.vectors) == ["time", "v(a)", "v(b)"]
    assert not plot.complex and plot["time"].dtype == np.float64
    assert len(plot["time"]) == 2001
    assert np.allclose(np.diff(plot["time"]), 1e-12, rtol=1e-6)
    assert np.max(np.abs(plot["v(a)"] - np.sin(2e9 * np.pi * plot["time"]))) < 1e-3
    assert np.max(np.abs(plot["V(B)"])) > 0.3


def test_binary_and_ascii_agree(ngspice_files):
    for analysis in ("tran", "ac"):
        binary = read_raw(ngspice_files / f"{analysis}_binary.raw")[0]
        ascii = read_raw(ngspice_files / f"{analysis}_ascii.raw")[0]
        for name in binary.vectors:
            assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ac_matches_divider(ngspice_files, kind):
    plot = read_raw(ngspice_files / f"ac_{kind}.raw")[0]
    assert plot.complex
    frequency = plot["frequency"]
    assert frequency.dtype == np.float64
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    shunt = 1 / (1 / 50 + 2j * np.pi * frequency * 1e-12)
    assert np.allclose(plot["v(b)"], 2 * shunt / (50 + shunt), rtol=1e-9)
    assert np.allclose(plot["v(a)"], 2)


def test_plots_written_one_after_another(ngspice_files):
    path = ngspice_files / "two_plots.raw"
    assert [plot.name for plot in read_raw(path)] == ["Operating Point", "AC Analysis"]
    assert len(load(path, ["frequency", "v(b)"])["v(b)"]) == 21
    with pytest.raises(RawError, match="2 plots"):
        load(path, ["v(b)"])


# DAMAGED FILES

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_file_raises(ngspice_files, tmp_path, kind):
    path = broken(tmp_path, "cut.raw", ngspice_files / f"tran_{kind}.raw", lambda data: data[:-200])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 2001", b"No. Points: 2OO1"),
    (b"Flags: real", b"Flags: rael"),
    (b"Variables:\n\t0", b"Variables\n\t0"),
    (b"\t1\tv(a)", b"\t7\tv(a)"),
    (b"Plotname:", b"Plot name:"),
])
def test_garbled_header_raises(ngspice_files, tmp_path, old, new):
    def garble(data):
        assert old in data
        return data.replace(old, new, 1)
    for kind in ("binary", "ascii"):
        path = broken(tmp_path, f"{kind}.raw", ngspice_files / f"tran_{kind}.raw", garble)
        with pytest.raises(RawError):
            read_raw(path)


@pytest.mark.parametrize("count", [b"2000", b"2002"])
@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_wrong_point_count_raises(ngspice_files, tmp_path, kind, count):
    path = broken(tmp_path, "count.raw", ngspice_files / f"tran_{kind}.raw",
                  lambda data: data.replace(b"No. Points: 2001", b"No. Points: " + count, 1))
    with pytest.raises(RawError, match="point count|truncated"):
        read_raw(path)


def test_garbled_number_raises(ngspice_files, tmp_path):
    def garble(data):
        start = data.index(b"Values:")
        return data[:start] + data[start:].replace(b"e-", b"x-", 1)
    path = broken(tmp_path, "number.raw", ngspice_files / "tran_ascii.raw", garble)
    with pytest.raises(RawError, match="unreadable"):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_nan_or_infinite_data_raises(tmp_path, binary, bad):
    values = np.linspace(0, 1, 5)
    values[3] = bad
    write_raw(tmp_path / "bad.raw", {"time": np.arange(5.0), "v(x)": values}, binary=binary)
    with pytest.raises(RawError, match="v\\(x\\)"):
        read_raw(tmp_path / "bad.raw")


def test_missing_vector_and_file_raise(ngspice_files, tmp_path):
    with pytest.raises(RawError, match="v\\(zz\\)"):
        load(ngspice_files / "tran_binary.raw", ["time", "v(zz)"])
    with pytest.raises(RawError, match="v\\(zz\\)"):
        read_raw(ngspice_files / "tran_binary.raw")[0]["v(zz)"]
    with pytest.raises(RawError, match="missing"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="no plot"):
        read_raw(tmp_path / "empty.raw")


# TEST WRITER AND COMMAND LINE

@pytest.mark.parametrize("binary", [True, False])
def test_writer_round_trip(tmp_path, binary):
    rng = np.random.default_rng(7)
    frequency = np.logspace(6, 10, 9)
    vectors = {"frequency": frequency, "v(p1)": rng.normal(size=9) + 1j * rng.normal(size=9)}
    time = {"time": np.arange(6) * 1e-12, "v(a)": rng.normal(size=6)}
    (tmp_path / "both.raw").write_bytes(raw_bytes(time, binary=binary)
                                        + raw_bytes(vectors, "AC Analysis", binary=binary))
    plots = read_raw(tmp_path / "both.raw")
    assert np.allclose(plots[0]["v(a)"], time["v(a)"], rtol=1e-14)
    assert np.allclose(plots[1]["v(p1)"], vectors["v(p1)"], rtol=1e-14)
    assert plots[1]["frequency"].dtype == np.float64


def test_command_line(ngspice_files, tmp_path):
    result = run_measure("rawfile", tmp_path, str(ngspice_files / "ac_binary.raw"))
    assert result.returncode == 0
    assert "'AC Analysis', complex, 21 points: frequency v(a) v(b)" in result.stdout
    result = run_measure("rawfile", tmp_path, str(tmp_path / "absent.raw"))
    assert result.returncode != 0 and not result.stdout and "missing" in result.stderr
