# ---------------------------------------------------------------------------
# test_raw.py : reader of ngspice raw files
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from hydrant.raw import RawError, read_raw

HEADER = ("Title: case\nPlotname: {plot}\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
          "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n")
VALUES = [[0.0, 0.1], [1e-9, 0.2], [2e-9, 0.4]]


def binary(path, plot="Transient Analysis"):
    path.write_bytes(HEADER.format(plot=plot).encode() + b"Binary:\n" + np.array(VALUES, dtype="<f8").tobytes())
    return path


def ascii(path, plot="Transient Analysis"):
    rows = "".join(f" {point}\t{time:e}\n\t{value:e}\n" for point, (time, value) in enumerate(VALUES))
    path.write_text(HEADER.format(plot=plot) + "Values:\n" + rows)
    return path


@pytest.mark.parametrize("write", [binary, ascii])
def test_both_formats_read_alike(tmp_path, write):
    raw = read_raw(write(tmp_path / "case.raw"), plot="Transient Analysis")
    assert raw.names == ["time", "v(a)"] and raw.kinds == ["time", "voltage"]
    assert raw.vector("V(A)").tolist() == pytest.approx([0.1, 0.2, 0.4])


def test_missing_vector_fails(tmp_path):
    with pytest.raises(RawError, match="raw file has no vector v\\(b\\)"):
        read_raw(binary(tmp_path / "case.raw")).vector("v(b)")


def test_other_plot_fails_only_when_one_is_asked_for(tmp_path):
    path = binary(tmp_path / "case.raw", plot="DC transfer characteristic")
    assert read_raw(path).plot == "DC transfer characteristic"
    with pytest.raises(RawError, match="holds no transient analysis"):
        read_raw(path, plot="Transient Analysis")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "case.raw").write_bytes(b"")
    with pytest.raises(RawError, match="not an ngspice raw file"):
        read_raw(tmp_path / "case.raw")
