# Parameter file tests

import numpy as np
import pytest

from model import params

SCALARS = {
    "fref": 62.5e6, "vdd": 1.2, "icp_unit": 200e-6, "icp_mismatch": 0.01, "icp_leak": -1e-9,
    "overlap": 450e-12, "r1": 8.5e3, "c1": 57e-12, "c2": 0.25e-12, "r3": 5e3, "c3": 0.85e-12,
    "vpre_mid": 0.6, "vpre_low": 0.3, "vpre_high": 0.9, "push": -1.2e6, "div_delay": 150e-12,
    "lockdet_delay": 1.4e-9,
}


def sample():
    volts = np.linspace(0.3, 0.9, 7)
    curves = np.array([1.9e9 + 17e6 * band - 75e6 * (volts - 0.3) for band in range(16)])
    return params.Parameters(dict(SCALARS), volts, curves)


def test_round_trip(tmp_path):
    print("write and read back a parameter file")
    path = tmp_path / "tt.params"
    params.write(path, sample(), ["fitted at tt"])
    back = params.read(path)
    assert back.scalars == pytest.approx(SCALARS, rel=1e-8)
    assert back.curves == pytest.approx(sample().curves, rel=1e-8)
    assert back.frequency(3, 0.3) == pytest.approx(1.9e9 + 51e6)
    assert back.frequency(3, 0.0) == back.frequency(3, 0.3)
    assert path.read_text().startswith("# fitted at tt\nfref ")


def corrupt(tmp_path, old, new):
    path = tmp_path / "bad.params"
    params.write(path, sample())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("r3 5000\n", ""),
    ("r3 5000\n", "r3 5k\n"),
    ("r3 5000\n", "r3 5000\nr3 5000\n"),
    ("r3 5000\n", "r3 5000\nr4 5000\n"),
    ("curve 15 ", "curve 16 "),
    ("curve_points 7", "curve_points 6"),
    ("c1 5.7e-11", "c1 -5.7e-11"),
    ("c1 5.7e-11", "c1 nan"),
])
def test_garbled_files_fail(tmp_path, old, new):
    print(f"replace {old!r} with {new!r}")
    with pytest.raises(params.ParameterError):
        params.read(corrupt(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.read(tmp_path / "none.params")


def test_write_refuses_bad_values(tmp_path):
    bad = sample()
    bad.scalars["overlap"] = 0.0
    with pytest.raises(params.ParameterError):
        params.write(tmp_path / "x.params", bad)
