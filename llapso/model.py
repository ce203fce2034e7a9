# ----------------------------------------------------------------------------
# model.py: frequency law of the oscillator model, and its fit
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from collections.abc import Mapping
from pathlib import Path


class FitError(ValueError):
    pass


# ============================================================================
# Law
# ============================================================================

# The trim switches code units of capacitance, bit k carrying 2**k of them.
# The period at each Vcnt end is a cubic in that capacitance through the node
# codes, whose bits 0 and 2 are equal. Between the ends the log-frequency is
# a cubic in Vcnt through both ends,
#
#     ln f = centre + half_span * (x + bow * (x**2 - 1) + knee * x * (x**2 - 1))
#
# with x running from -1 to 1 over the Vcnt range. The bow and knee terms are
# shared by every code. The Vcnt transconductor leaves saturation over the
# top of the range, where the tuning gain falls. The knee term carries that
# fall, and the two shape points measure both terms.
NODE_CODES   = (0, 2, 5, 7)
SHAPE_POINTS = ((7, 0.5), (0, 0.8))
VCNT_LOW     = 0.3
VCNT_MID     = 0.6
VCNT_HIGH    = 0.9
CODES        = range(8)
LN10         = math.log(10.0)

# transistor figures that the fit takes, as (code, Vcnt)
FIT_POINTS = tuple((code, vcnt) for code in NODE_CODES for vcnt in (VCNT_LOW, VCNT_HIGH)) + SHAPE_POINTS

# Settings that the fit never takes, where the model is compared with the
# transistors
COMPARISON = (4, VCNT_MID)
HELD_OUT   = ((6, 0.8), (3, 0.7), (4, 0.5), (1, 0.4))

FREQUENCY_KEYS = tuple(f"f_{end}_code{code}_mhz" for end in ("low", "high") for code in NODE_CODES)
SHAPE_KEYS     = ("bow", "knee")
OUTPUT_KEYS    = ("swing_v", "level_v", "tau_ns")
KEYS           = FREQUENCY_KEYS + SHAPE_KEYS + OUTPUT_KEYS

# comparison figures kept beside each fit, for the error budget
MEASURED_KEYS  = ("f_transistor_mhz", "f_model_mhz", "freq_error_pct", "heldout_error_pct",
                  "step_error_pct", "settle_transistor_ns", "settle_model_ns", "cpu_s")
ERROR_KEYS     = ("freq_error_pct", "heldout_error_pct", "step_error_pct")


def node_weights(code: float) -> tuple[float, ...]:
    """Lagrange weights of the node codes at a code."""
    weights = []
    for node in NODE_CODES:
        weight = 1.0
        for other in NODE_CODES:
            if other != node:
                weight *= (code - other) / (node - other)
        weights.append(weight)
    return tuple(weights)


def _end_logs(parameters: Mapping[str, float], code: float) -> tuple[float, float]:
    weights = node_weights(code)
    logs = []
    for end in ("low", "high"):
        period = sum(weight / parameters[f"f_{end}_code{node}_mhz"]
                     for weight, node in zip(weights, NODE_CODES))
        if not period > 0:
            raise FitError(f"the {end} Vcnt period law is not positive at code {code}")
        logs.append(-math.log(period))
    return logs[0], logs[1]


def vcnt_x(vcnt: float) -> float:
    return (vcnt - VCNT_MID) / (VCNT_HIGH - VCNT_MID)


def shape(bow: float, knee: float, x: float) -> float:
    """Log-frequency between the Vcnt ends, -1 at the low end and 1 at the high end."""
    return x + bow * (x * x - 1.0) + knee * x * (x * x - 1.0)


def frequency_mhz(parameters: Mapping[str, float], code: int, vcnt: float) -> float:
    """Carrier frequency of the law at a trim code and a Vcnt within 0.3 to 0.9 V."""
    missing = [key for key in FREQUENCY_KEYS + SHAPE_KEYS if key not in parameters]
    if missing:
        raise FitError(f"parameters lack {', '.join(missing)}")
    if int(code) != code or code not in CODES:
        raise FitError(f"code {code} is not a trim code of 0 to 7")
    if not VCNT_LOW - 1e-9 <= vcnt <= VCNT_HIGH + 1e-9:
        raise FitError(f"Vcnt {vcnt} V lies outside {VCNT_LOW} to {VCNT_HIGH} V")

    low, high = _end_logs(parameters, code)
    centre, half_span = (low + high) / 2.0, (high - low) / 2.0
    return math.exp(centre + half_span * shape(parameters["bow"], parameters["knee"], vcnt_x(vcnt)))


# ============================================================================
# Fit
# ============================================================================

def _number(value, label: str, positive: bool = True) -> float:
    if isinstance(value, (bool, str)):
        raise FitError(f"{label} is not a number ({value!r})")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{label} is not a number ({value!r})") from None
    if not math.isfinite(number) or number < 0 or (positive and number == 0):
        raise FitError(f"{label} must be a {'positive' if positive else 'non-negative'} finite number, not {value!r}")
    return number


def _positive(value, label: str) -> float:
    return _number(value, label)


def _key(code, vcnt) -> tuple[int, float]:
    return int(code), round(float(vcnt), 6)


def fit(frequencies: Mapping[tuple[int, float], float], swing_v: float, level_v: float,
        settle_ns: float) -> dict[str, float]:
    """Law parameters from the fit run's figures.

    frequencies maps (code, Vcnt) of every FIT_POINTS entry to MHz. The
    envelope time constant puts the model's 90 % amplitude at the settling
    time of the run's first segment.
    """
    kept = {_key(*point) for point in (COMPARISON,) + HELD_OUT}
    table = {}
    for (code, vcnt), value in frequencies.items():
        key = _key(code, vcnt)
        if key in kept:
            raise FitError(f"code {code} at Vcnt {vcnt} V is a comparison setting, which the fit never uses")
        table[key] = _positive(value, f"frequency at code {code}, Vcnt {vcnt} V")
    wanted = [_key(*point) for point in FIT_POINTS]
    missing = [point for point in wanted if point not in table]
    if missing:
        code, vcnt = missing[0]
        raise FitError(f"no frequency at code {code}, Vcnt {vcnt} V")
    extra = sorted(set(table) - set(wanted))
    if extra:
        code, vcnt = extra[0]
        raise FitError(f"code {code} at Vcnt {vcnt} V is not a fit point")

    parameters = {}
    for code in NODE_CODES:
        parameters[f"f_low_code{code}_mhz"] = table[code, VCNT_LOW]
        parameters[f"f_high_code{code}_mhz"] = table[code, VCNT_HIGH]

    # Bow and knee from the two shape points, each taken against its own
    # code's ends: shape(x) - x = bow * (x**2 - 1) + knee * x * (x**2 - 1)
    rows, residuals = [], []
    for code, vcnt in SHAPE_POINTS:
        low, high = math.log(table[code, VCNT_LOW]), math.log(table[code, VCNT_HIGH])
        centre, half_span = (low + high) / 2.0, (high - low) / 2.0
        if abs(half_span) < 1e-4:
            raise FitError(f"code {code} does not tune with Vcnt, so the shape of the law is undefined")
        x = vcnt_x(vcnt)
        rows.append((x * x - 1.0, x * (x * x - 1.0)))
        residuals.append((math.log(table[_key(code, vcnt)]) - centre) / half_span - x)
    (a, b), (c, d) = rows
    determinant = a * d - b * c
    parameters["bow"] = (residuals[0] * d - b * residuals[1]) / determinant
    parameters["knee"] = (a * residuals[1] - c * residuals[0]) / determinant

    parameters["swing_v"] = _positive(swing_v, "swing")
    parameters["level_v"] = _positive(level_v, "output level")
    parameters["tau_ns"] = _positive(settle_ns, "settling time") / LN10

    # The calibration search needs f to fall with code and rise with Vcnt.
    steps = [VCNT_LOW + k * (VCNT_HIGH - VCNT_LOW) / 60 for k in range(61)]
    for code in CODES:
        curve = [frequency_mhz(parameters, code, vcnt) for vcnt in steps]
        if not all(math.isfinite(f) and f > 0 for f in curve):
            raise FitError(f"the fitted law is not a positive frequency at code {code}")
        if any(later <= earlier for earlier, later in zip(curve, curve[1:])):
            raise FitError(f"the fitted law does not rise with Vcnt at code {code}")
    for vcnt in (VCNT_LOW, VCNT_MID, VCNT_HIGH):
        by_code = [frequency_mhz(parameters, code, vcnt) for code in CODES]
        if any(later >= earlier for earlier, later in zip(by_code, by_code[1:])):
            raise FitError(f"the fitted law does not fall with code at Vcnt {vcnt} V")
    return parameters


def error_pct(model_mhz: float, transistor_mhz: float) -> float:
    model_mhz = _positive(model_mhz, "model frequency")
    transistor_mhz = _positive(transistor_mhz, "transistor frequency")
    return abs(model_mhz - transistor_mhz) / transistor_mhz * 100.0


def setting_errors(model_mhz: Mapping, transistor_mhz: Mapping) -> tuple[dict, float]:
    """Error of each setting in percent, and the worst, between two tables of the same settings."""
    if not transistor_mhz:
        raise FitError("no settings to compare")
    if set(model_mhz) != set(transistor_mhz):
        absent = sorted(set(model_mhz) ^ set(transistor_mhz))
        raise FitError(f"the two tables differ in their settings ({absent})")
    errors = {point: error_pct(model_mhz[point], transistor_mhz[point]) for point in transistor_mhz}
    return errors, max(errors.values())


# ============================================================================
# Fit file
# ============================================================================

def _checked(parameters: Mapping, where: str) -> dict[str, float]:
    if not isinstance(parameters, Mapping):
        raise FitError(f"{where}: is not a table of parameters")
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise FitError(f"{where}: lacks {', '.join(missing)}")
    checked = {}
    for key in KEYS:
        value = parameters[key]
        if key in SHAPE_KEYS:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FitError(f"{where}: {key} is not a finite number ({value!r})")
            checked[key] = float(value)
        else:
            checked[key] = _positive(value, f"{where}: {key}")
    return checked


def load_fit(path: str | Path) -> dict[str, dict[str, float]]:
    """Law parameters of every corner in a fit file, by corner name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: is not TOML ({error})") from None
    corners = data.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise FitError(f"{path}: holds no [corner.NAME] tables")
    return {name: _checked(table, f"{path}: corner {name}") for name, table in corners.items()}


def load_measured(path: str | Path) -> dict[str, dict[str, float]]:
    """Transistor and model figures that the model bench printed beside each fit."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise FitError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: is not TOML ({error})") from None
    tables = data.get("measured")
    if not isinstance(tables, dict) or not tables:
        raise FitError(f"{path}: holds no [measured.NAME] tables")
    found = {}
    for corner, table in tables.items():
        if not isinstance(table, dict):
            raise FitError(f"{path}: measured {corner} is not a table")
        missing = [key for key in MEASURED_KEYS if key not in table]
        if missing:
            raise FitError(f"{path}: measured {corner} lacks {', '.join(missing)}")
        found[corner] = {key: _number(table[key], f"{path}: measured {corner} {key}", key not in ERROR_KEYS)
                         for key in MEASURED_KEYS}
    return found


def _block(title: str, table: Mapping[str, float], keys: tuple[str, ...]) -> list[str]:
    width = max(map(len, keys))
    return ["", f"[{title}]"] + [f"{key:<{width}} = {table[key]:.9g}" for key in keys]


def fit_text(fits: Mapping[str, Mapping[str, float]], header: list[str],
             measured: Mapping[str, Mapping[str, float]] | None = None) -> str:
    lines = [f"# {line}" if line else "#" for line in header]
    for corner, parameters in fits.items():
        lines += _block(f"corner.{corner}", _checked(parameters, f"corner {corner}"), KEYS)
    for corner, figures in (measured or {}).items():
        missing = [key for key in MEASURED_KEYS if key not in figures]
        if missing:
            raise FitError(f"measured {corner} lacks {', '.join(missing)}")
        lines += _block(f"measured.{corner}", figures, MEASURED_KEYS)
    return "\n".join(lines) + "\n"


def write_fit(path: str | Path, fits: Mapping[str, Mapping[str, float]], header: list[str],
              measured: Mapping[str, Mapping[str, float]] | None = None) -> None:
    Path(path).write_text(fit_text(fits, header, measured))


# ============================================================================
# Collection of the per-corner fits
# ============================================================================

def collect(folder: str | Path, corners: list[str]) -> tuple[dict, dict]:
    """Fits and comparison figures that the model bench left in a signoff run folder, one per corner."""
    fits, measured = {}, {}
    for corner in corners:
        path = Path(folder) / corner / "fit.toml"
        found, figures = load_fit(path), load_measured(path)
        if list(found) != [corner] or list(figures) != [corner]:
            raise FitError(f"{path}: holds {', '.join(found)}, not {corner} alone")
        fits[corner], measured[corner] = found[corner], figures[corner]
    return fits, measured


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m llapso.model",
                                     description="collect the model bench's fits into one file")
    parser.add_argument("folder", help="the model bench's run folder (spec/model of a signoff run)")
    parser.add_argument("--corners", required=True, help="corner names, comma-separated")
    parser.add_argument("--command", required=True, help="the command that generates the file")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)

    corners = [name for name in arguments.corners.split(",") if name]
    try:
        fits, measured = collect(arguments.folder, corners)
        header = [
            "llapso_fit.toml: fitted parameters of the oscillator model",
            "",
            f"Generated by `{arguments.command}`; do not edit by hand.",
            "Each [corner.NAME] is fitted from the model bench's transistor run at",
            "that corner, extracted core, and llapso/model.py gives the law. Each",
            "[measured.NAME] holds the bench's transistor and model figures at code 4",
            "and Vcnt 0.6 V, the worst error at the held-out settings, and the worst",
            "change of the model's frequency from a 10 ps to a 1 ns time step.",
        ]
        write_fit(arguments.output, fits, header, measured)
    except FitError as error:
        print(f"llapso.model: {error}", file=sys.stderr)
        return 1
    print(f"llapso.model: {len(fits)} corners written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
