"""Raw file reader tests"""

import numpy as np
import pytest

from aegquadclock.rawfile import read_raw


def write_raw(path, names, rows, binary=True, points=None):
    # Write a raw file as ngspice does
    header = [
        "Title: synthetic",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    if binary:
        header.append("Binary:")
        body = np.asarray(rows, dtype="<f8").tobytes()
    else:
        header.append("Values:")
        lines = []
        for k, row in enumerate(rows):
            lines.append(f" {k}\t{row[0]!r}")
            lines += [f"\t{value!r}" for value in row[1:]]
        body = ("\n".join(lines) + "\n").encode()
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


ROWS = [[0.0, 1.0, -2.0], [1e-12, 1.5, -2.5], [3e-12, 0.25, 7.0]]


@pytest.mark.parametrize("binary", [True, False])
def test_values_and_order(tmp_path, binary):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(fb)", "v(ref)"], ROWS, binary=binary)
    data = read_raw(path)
    assert list(data) == ["time", "v(fb)", "v(ref)"]
    assert data["time"][2] == 3e-12
    assert np.allclose(data["v(fb)"], [1.0, 1.5, 0.25])
    assert np.allclose(data["v(ref)"], [-2.0, -2.5, 7.0])


def test_cut_short_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(fb)"], [[0.0, 1.0], [1e-12, 2.0]], points=5)
    with pytest.raises(ValueError):
        read_raw(path)


def test_garbled_ascii_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    write_raw(path, ["time", "v(fb)"], [[0.0, 1.0], [1e-12, 2.0]], binary=False)
    path.write_bytes(path.read_bytes().replace(b"2.0", b"two"))
    with pytest.raises(ValueError):
        read_raw(path)


def test_empty_and_missing_fail(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(ValueError):
        read_raw(empty)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.raw"
    write_raw(path, ["time", "v(fb)"], [[0.0, 1.0], [1e-12, float("nan")]])
    with pytest.raises(ValueError):
        read_raw(path)
