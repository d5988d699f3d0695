"""Record reader and waveform measures."""

from pathlib import Path

import numpy as np
import pytest

from olocomparator.records import RecordError, crossings, mean, peak, read, write

EXAMPLE = Path(__file__).parent / "cases" / "measure" / "rc_clock.dat"
GOOD = " time            clk             \n 0.0e+00  0.0e+00 \n 1.0e-09  1.8e+00 \n 2.0e-09  0.9e+00 \n"


def test_example_from_ngspice():
    record = read(EXAMPLE, ["time", "drive", "clk"])
    time, drive, clk = record["time"], record["drive"], record["clk"]
    assert time[0] == 0 and time[-1] == pytest.approx(120e-9)
    assert EXAMPLE.read_text().splitlines()[0].split() == ["time", "drive", "clk"]
    # 1 ns source edges at 10, 60 and 110 ns
    assert crossings(time, drive, 0.9, +1) == pytest.approx([10.5e-9, 110.5e-9], abs=1e-12)
    assert crossings(time, drive, 0.9, -1) == pytest.approx([60.5e-9], abs=1e-12)
    # 1 kOhm and 1 pF behind the ramp
    assert crossings(time, clk, 0.9, +1) == pytest.approx([11.235e-9, 111.235e-9], abs=0.05e-9)
    assert crossings(time, clk, 0.9, -1) == pytest.approx([61.235e-9], abs=0.05e-9)
    assert np.interp(50e-9, time, clk) == pytest.approx(1.8, abs=1e-3)


def test_only_named_columns(tmp_path):
    path = tmp_path / "r.dat"
    path.write_text(GOOD)
    record = read(path, ["clk"])
    assert list(record) == ["clk"]
    assert record["clk"] == pytest.approx([0, 1.8, 0.9])


def test_write_reads_back(tmp_path):
    path = tmp_path / "r.dat"
    write(path, {"time": [0, 1e-9, 3e-9], "a": [-1.5, 2e-7, 0.25]})
    record = read(path, ["time", "a"])
    assert record["time"] == pytest.approx([0, 1e-9, 3e-9])
    assert record["a"] == pytest.approx([-1.5, 2e-7, 0.25])


@pytest.mark.parametrize("text, message", [
    (GOOD, "missing columns q"),
    (GOOD.replace(" 1.0e-09  1.8e+00 ", " 1.0e-09 "), "1 fields, header has 2"),
    (GOOD.replace("1.8e+00", "1.8e+0x"), "not a number"),
    (GOOD.replace("1.8e+00", "1_8"), "not a number"),
    (GOOD.replace("1.8e+00", "nan"), "non-finite"),
    (GOOD.replace("1.8e+00", "inf"), "non-finite"),
    (GOOD.replace("2.0e-09", "1.0e-09"), "time does not increase"),
    (GOOD.replace("2.0e-09", "0.5e-09"), "time does not increase"),
    (GOOD.replace(" time ", " t    "), "not 'time'"),
    (GOOD.splitlines()[0] + "\n", "fewer than two rows"),
    ("", "empty"),
])
def test_bad_records_raise(tmp_path, text, message):
    path = tmp_path / "r.dat"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read(path, ["time", "clk", "q"] if "missing" in message else ["time", "clk"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read(tmp_path / "absent.dat", ["time"])


def test_crossings_interpolate_and_take_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    assert crossings(time, values, 0.5, +1) == pytest.approx([0.25, 3.5])
    assert crossings(time, values, 0.5, -1) == pytest.approx([2.75])
    assert crossings(time, values, 0.5) == pytest.approx([0.25, 2.75, 3.5])
    assert crossings(time, values, 3.0).size == 0


def test_mean_is_time_weighted_and_peak_sees_the_ends():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    values = np.array([0.0, 2.0, 2.0, 2.0])
    assert mean(time, values, 0.0, 4.0) == pytest.approx((1.0 + 3.0 * 2.0) / 4.0)
    assert mean(time, values, 0.5, 1.0) == pytest.approx(1.5)
    assert peak(time, values, 0.0, 0.75) == pytest.approx(1.5)
    with pytest.raises(RecordError):
        mean(time, values, 1.0, 1.0)
