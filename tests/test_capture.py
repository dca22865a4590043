"""Capture reader tests"""

from pathlib import Path

import numpy as np
import pytest

from bucketphase.capture import CaptureError, read_capture

CASES = Path(__file__).parent / "cases"

HEADER = " time            v(xdut.ph0)     xdut.ph90      \n"
ROWS = [
    " 0.00000000e+00  0.00000000e+00  1.80000000e+00 \n",
    " 1.00000000e-10  9.00000000e-01  1.20000000e+00 \n",
    " 2.00000000e-10  1.80000000e+00  6.00000000e-01 \n",
]


def write(tmp_path, text):
    path = tmp_path / "capture.txt"
    path.write_text(text)
    return path


def test_ngspice_file_by_either_name():
    capture = read_capture(CASES / "rc_step.txt", required=("time", "XDUT.PH0", "v(b)"))

    assert len(capture["time"]) == 71
    assert capture["time"][-1] == pytest.approx(1.2e-9)
    assert capture["XDUT.PH0"] is capture["xdut.ph0"]
    assert capture["v(b)"][-1] == pytest.approx(0.279945543)
    assert np.max(capture["a"]) == pytest.approx(1.8)


def test_values_by_column(tmp_path):
    path = write(tmp_path, HEADER + "".join(ROWS))
    capture = read_capture(path, required=("time", "xdut.ph0", "v(xdut.ph90)"))

    assert capture["time"] == pytest.approx([0.0, 1e-10, 2e-10])
    assert capture["xdut.ph0"] == pytest.approx([0.0, 0.9, 1.8])
    assert capture["v(xdut.ph90)"] == pytest.approx([1.8, 1.2, 0.6])


def test_repeated_breakpoint_dropped(tmp_path):
    path = write(tmp_path, HEADER + ROWS[0] + ROWS[1] + ROWS[1] + ROWS[2])
    capture = read_capture(path)

    assert capture["time"] == pytest.approx([0.0, 1e-10, 2e-10])
    assert capture["xdut.ph90"] == pytest.approx([1.8, 1.2, 0.6])


FAULTS = {
    "empty": ("", "empty"),
    "blank": ("\n  \n", "empty"),
    "no header": ("".join(ROWS), "no header"),
    "time not first": (" v(xdut.ph0) time xdut.ph90\n" + "".join(ROWS), "not time"),
    "repeated name": (" time v(xdut.ph0) xdut.ph0\n" + "".join(ROWS), "repeated column"),
    "garbled row": (HEADER + ROWS[0] + " 1.0e-10 0.9 1.2x\n" + ROWS[2], ":3: not a number"),
    "short row": (HEADER + ROWS[0] + " 1.0e-10 0.9\n" + ROWS[2], ":3: 2 fields, header has 3"),
    "long row": (HEADER + ROWS[0] + " 1.0e-10 0.9 1.2 0.0\n" + ROWS[2], ":3: 4 fields"),
    "nan": (HEADER + ROWS[0] + " 1.0e-10 nan 1.2\n" + ROWS[2], "NaN or inf"),
    "inf": (HEADER + ROWS[0] + " 1.0e-10 0.9 -inf\n" + ROWS[2], "NaN or inf"),
    "one row": (HEADER + ROWS[0], "fewer than two data rows"),
    "one time point": (HEADER + ROWS[1] + ROWS[1], "fewer than two distinct"),
    "time goes back": (HEADER + ROWS[0] + ROWS[2] + ROWS[1], "time goes back"),
}


@pytest.mark.parametrize("text, message", FAULTS.values(), ids=FAULTS.keys())
def test_garbled_capture_refused(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(CaptureError, match=message):
        read_capture(path)


def test_missing_file_refused(tmp_path):
    with pytest.raises(CaptureError, match="not found"):
        read_capture(tmp_path / "absent.txt")


def test_missing_column_refused(tmp_path):
    path = write(tmp_path, HEADER + "".join(ROWS))
    with pytest.raises(CaptureError, match="no column 'v\\(xdut.ph180\\)'"):
        read_capture(path, required=("time", "v(xdut.ph0)", "v(xdut.ph180)"))


def test_capture_error_is_value_error():
    assert issubclass(CaptureError, ValueError)


def test_frequency_scale_read_when_named(tmp_path):
    path = write(tmp_path, " frequency real_part\n 1.0e1 0.2\n 1.0e2 0.1\n 1.0e3 0.05\n")

    capture = read_capture(path, required=("real_part",), scale="frequency")
    assert list(capture["frequency"]) == [10.0, 100.0, 1000.0]
    assert list(capture["real_part"]) == [0.2, 0.1, 0.05]
    with pytest.raises(CaptureError, match="not time"):
        read_capture(path, required=("real_part",))
