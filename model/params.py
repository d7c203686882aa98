# Model parameter files

import math
from dataclasses import dataclass, field

import numpy as np

SCALARS = [
    "fref", "vdd", "icp_unit", "icp_mismatch", "icp_leak", "overlap", "r1", "c1", "c2", "r3", "c3",
    "vpre_mid", "vpre_low", "vpre_high", "push", "div_delay", "lockdet_delay",
]
BANDS = 16

# Scalars that a file may leave out, and the model's value then
OPTIONAL = {"restart_latency": 1.5e-9}

# Scalars that may be zero or negative; every other one must be positive.
SIGNED = {"icp_mismatch", "icp_leak", "push", "restart_latency"}


class ParameterError(Exception):
    pass


@dataclass
class Parameters:
    scalars: dict
    curve_v: np.ndarray
    curves: np.ndarray = field(repr=False)

    def __getattr__(self, name):
        try:
            return self.__dict__["scalars"][name]
        except KeyError:
            if name in OPTIONAL:
                return OPTIONAL[name]
            raise AttributeError(name) from None

    def frequency(self, band, vctrl):
        """Oscillator frequency of a band, interpolated linearly and held flat outside the points."""
        return float(np.interp(vctrl, self.curve_v, self.curves[band]))


def check(parameters):
    missing = [name for name in SCALARS if name not in parameters.scalars]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    for name, value in parameters.scalars.items():
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not finite")
        if name not in SIGNED and value <= 0:
            raise ParameterError(f"{name} = {value} must be positive")
    points = parameters.curve_v
    if points.ndim != 1 or points.size < 2 or np.any(np.diff(points) <= 0):
        raise ParameterError("curve_v must rise through at least two points")
    if parameters.curves.shape != (BANDS, points.size):
        raise ParameterError(f"curves must be {BANDS} bands of {points.size} points")
    if not np.all(np.isfinite(parameters.curves)) or np.any(parameters.curves <= 0):
        raise ParameterError("every curve frequency must be positive")
    return parameters


def write(path, parameters, comments=()):
    check(parameters)
    lines = [f"# {line}" for line in comments]
    lines += [f"{name} {parameters.scalars[name]:.9g}" for name in SCALARS]
    lines += [f"{name} {parameters.scalars[name]:.9g}" for name in OPTIONAL if name in parameters.scalars]
    lines.append(f"curve_points {parameters.curve_v.size}")
    lines.append("curve_v " + " ".join(f"{volt:.6g}" for volt in parameters.curve_v))
    for band in range(BANDS):
        lines.append(f"curve {band} " + " ".join(f"{hertz:.9g}" for hertz in parameters.curves[band]))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    scalars, points, curves, count = {}, None, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "curve_points" and len(words) == 2:
                count = int(words[1])
            elif words[0] == "curve_v":
                points = np.array([float(word) for word in words[1:]])
            elif words[0] == "curve" and len(words) > 2:
                band = int(words[1])
                if not 0 <= band < BANDS or band in curves:
                    raise ValueError(f"band {band} out of range or repeated")
                curves[band] = [float(word) for word in words[2:]]
            elif (words[0] in SCALARS or words[0] in OPTIONAL) and len(words) == 2:
                if words[0] in scalars:
                    raise ValueError("repeated")
                scalars[words[0]] = float(words[1])
            else:
                raise ValueError("unknown name or wrong number of values")
        except ValueError as error:
            raise ParameterError(f"{path} line {number}: '{line.strip()}': {error}") from None
    if count is None or points is None or points.size != count:
        raise ParameterError(f"{path}: curve_points and curve_v are missing or disagree")
    if sorted(curves) != list(range(BANDS)) or any(len(values) != count for values in curves.values()):
        raise ParameterError(f"{path}: every band needs one curve of {count} points")
    return check(Parameters(scalars, points, np.array([curves[band] for band in range(BANDS)])))
