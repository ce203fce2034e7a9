# ----------------------------------------------------------------------------
# budget.py: frequency error budget at mid code and mid Vcnt
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import statistics
import sys
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from llapso import model


class BudgetError(ValueError):
    pass


# ============================================================================
# Settings
# ============================================================================

BAND_LOW          = 860.0
BAND_HIGH         = 880.0
BAND_CENTRE       = 870.0
COUNTER_PCT       = 0.06
VCNT_CODES        = 64
NOMINAL_VDD       = 1.2
NOMINAL_TEMP      = 27.0
TEMP_LOW          = 0.0
TEMP_HIGH         = 70.0
SLOW_CORNERS      = ("ss_cold", "ss_hot")
FAST_CORNERS      = ("ff_cold", "ff_hot")
PAIRS             = {"ss": ("ss_cold", "ss_hot"), "ff": ("ff_cold", "ff_hot")}
CORNER_VDD        = {"ss": 1.08, "ff": 1.32}


def _positive(value, label: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise BudgetError(f"{label} must be a positive finite number, not {value!r}")
    return float(value)


def _need(table: Mapping[str, float], names: Sequence[str], label: str) -> dict[str, float]:
    missing = [name for name in names if name not in table]
    if missing:
        raise BudgetError(f"{label} lacks {', '.join(missing)}")
    return {name: _positive(table[name], f"{label} {name}") for name in names}


# ============================================================================
# Terms
# ============================================================================

@dataclass(frozen=True)
class Term:
    name:    str
    low_pct:  float
    high_pct: float
    source:  str

    @property
    def width_pct(self) -> float:
        return self.high_pct - self.low_pct


def supply_term(f_low_vdd: float, f_nominal: float, f_high_vdd: float) -> Term:
    f_low_vdd, f_nominal, f_high_vdd = (_positive(value, "supply frequency")
                                        for value in (f_low_vdd, f_nominal, f_high_vdd))
    ends = sorted((f_low_vdd / f_nominal - 1.0, f_high_vdd / f_nominal - 1.0))
    return Term("supply", 100.0 * min(ends[0], 0.0), 100.0 * max(ends[1], 0.0),
                "tt at 1.08 and 1.32 V against 1.2 V")


def temperature_term(f_cold: float, f_hot: float, where: str) -> Term:
    """Frequency over TEMP_LOW to TEMP_HIGH against its value at NOMINAL_TEMP, linear in temperature."""
    f_cold, f_hot = _positive(f_cold, "0 C frequency"), _positive(f_hot, "70 C frequency")
    nominal = f_cold + (f_hot - f_cold) * (NOMINAL_TEMP - TEMP_LOW) / (TEMP_HIGH - TEMP_LOW)
    ends = sorted((f_cold / nominal - 1.0, f_hot / nominal - 1.0))
    return Term("temperature", 100.0 * ends[0], 100.0 * ends[1], where)


def drift_pct_per_degree(f_cold: float, f_hot: float) -> float:
    """Signed drift from TEMP_LOW to TEMP_HIGH, in % of the mean frequency per degree."""
    f_cold, f_hot = _positive(f_cold, "0 C frequency"), _positive(f_hot, "70 C frequency")
    return 100.0 * (f_hot - f_cold) / ((f_hot + f_cold) / 2.0) / (TEMP_HIGH - TEMP_LOW)


def process_shift(f_cold: float, f_hot: float, vdd: float, f_tt: float,
                  supply_per_volt: float) -> float:
    """Process alone against tt: the pair's frequency at NOMINAL_TEMP, moved to NOMINAL_VDD
    with tt's supply sensitivity (relative change per volt)."""
    f_cold, f_hot, f_tt = (_positive(value, "process frequency") for value in (f_cold, f_hot, f_tt))
    at_nominal_temp = f_cold + (f_hot - f_cold) * (NOMINAL_TEMP - TEMP_LOW) / (TEMP_HIGH - TEMP_LOW)
    moved = at_nominal_temp * math.exp(supply_per_volt * (NOMINAL_VDD - vdd))
    return 100.0 * (moved / f_tt - 1.0)


def supply_per_volt(f_low_vdd: float, f_high_vdd: float, low_vdd: float = 1.08, high_vdd: float = 1.32) -> float:
    return math.log(_positive(f_high_vdd, "supply frequency") / _positive(f_low_vdd, "supply frequency")) / (high_vdd - low_vdd)


def mismatch_sigma_pct(samples: Sequence[float]) -> float:
    values = [_positive(value, "mismatch sample") for value in samples]
    if len(values) < 3:
        raise BudgetError(f"{len(values)} mismatch samples, at least 3 are needed for a sigma")
    if len(set(values)) == 1:
        raise BudgetError("every mismatch sample gives the same frequency, so mismatch did not act")
    return 100.0 * statistics.stdev(values) / statistics.fmean(values)


def trim_step_pct(parameters: Mapping[str, float], code: int = 4, vcnt: float = 0.6) -> float:
    """Mean of the steps to the adjacent codes, as a share of the frequency at code."""
    here = model.frequency_mhz(parameters, code, vcnt)
    faster = model.frequency_mhz(parameters, code - 1, vcnt)
    slower = model.frequency_mhz(parameters, code + 1, vcnt)
    return 100.0 * (faster - slower) / 2.0 / here


def vcnt_span_pct(parameters: Mapping[str, float], code: int = 4) -> float:
    low = model.frequency_mhz(parameters, code, model.VCNT_LOW)
    high = model.frequency_mhz(parameters, code, model.VCNT_HIGH)
    return 100.0 * (high - low) / model.frequency_mhz(parameters, code, model.VCNT_MID)


# ============================================================================
# Coverage
# ============================================================================

@dataclass(frozen=True)
class Coverage:
    direction:   str
    corner:      str
    ratio:       float
    needed:      float
    margin:      float
    margin_3sigma: float


def upward(figures: Mapping[str, Mapping[str, float]], sigma_pct: float) -> Coverage:
    """Code 4 at 0.6 V up to code 0 at 0.9 V, at the slow corner whose top is lowest."""
    tops = {corner: _need(figures.get(corner, {}), ("f_mid_mhz", "f_top_mhz"), corner) for corner in SLOW_CORNERS}
    corner = min(SLOW_CORNERS, key=lambda name: tops[name]["f_top_mhz"])
    top, mid = tops[corner]["f_top_mhz"], tops[corner]["f_mid_mhz"]
    return Coverage("upward", corner, top / mid, BAND_HIGH / mid, top / BAND_HIGH,
                    top * (1.0 - 3.0 * sigma_pct / 100.0) / BAND_HIGH)


def downward(figures: Mapping[str, Mapping[str, float]], sigma_pct: float) -> Coverage:
    """Code 4 at 0.6 V down to code 7 at 0.3 V, at the fast corner whose bottom is highest."""
    bottoms = {corner: _need(figures.get(corner, {}), ("f_mid_mhz", "f_bottom_mhz"), corner)
               for corner in FAST_CORNERS}
    corner = max(FAST_CORNERS, key=lambda name: bottoms[name]["f_bottom_mhz"])
    bottom, mid = bottoms[corner]["f_bottom_mhz"], bottoms[corner]["f_mid_mhz"]
    return Coverage("downward", corner, mid / bottom, mid / BAND_LOW, BAND_LOW / bottom,
                    BAND_LOW / (bottom * (1.0 + 3.0 * sigma_pct / 100.0)))


# ============================================================================
# Calibration interval
# ============================================================================

def largest_band_step_mhz(laws: Mapping[str, Mapping[str, float]]) -> float:
    """Largest step between adjacent VCNT DAC codes that lands in the band, over every corner and trim code."""
    largest = 0.0
    for parameters in laws.values():
        for code in model.CODES:
            steps = [model.frequency_mhz(parameters, code, model.VCNT_LOW + k * (model.VCNT_HIGH - model.VCNT_LOW)
                                         / (VCNT_CODES - 1)) for k in range(VCNT_CODES)]
            for lower, upper in zip(steps, steps[1:]):
                if max(lower, upper) >= BAND_LOW and min(lower, upper) <= BAND_HIGH:
                    largest = max(largest, abs(upper - lower))
    if largest == 0.0:
        raise BudgetError("no VCNT DAC step of the law lands in the band")
    return largest


def calibration_residual_mhz(step_mhz: float) -> float:
    return _positive(step_mhz, "VCNT step") / 2.0 + COUNTER_PCT / 100.0 * BAND_CENTRE


def recalibration_degrees(drift_pct: float, residual_mhz: float) -> float:
    """Degrees of temperature change that the band's half-width allows after a calibration."""
    if not math.isfinite(drift_pct) or drift_pct == 0:
        raise BudgetError(f"drift of {drift_pct} %/C gives no interval")
    room = (BAND_HIGH - BAND_LOW) / 2.0 - residual_mhz
    if room <= 0:
        raise BudgetError(f"the calibration residual of {residual_mhz:.3g} MHz leaves no room in the band")
    return room / (abs(drift_pct) / 100.0 * BAND_CENTRE)


# ============================================================================
# Whole budget
# ============================================================================

@dataclass(frozen=True)
class Budget:
    f_tt_mhz:       float
    terms:          list[Term]
    trim_step_pct:  float
    vcnt_span_pct:  float
    coverages:      list[Coverage]
    drifts:         dict[str, float]
    residual_mhz:   float
    interval_c:     dict[str, float]
    sigma_pct:      float
    samples:        int


def build(figures: Mapping[str, Mapping[str, float]], laws: Mapping[str, Mapping[str, float]],
          supply: Mapping[float, float], tempco_tt: tuple[float, float],
          mismatch: Sequence[float]) -> Budget:
    """figures holds, per corner, f_mid_mhz (transistors at code 4 and 0.6 V),
    f_top_mhz (code 0 at 0.9 V) and f_bottom_mhz (code 7 at 0.3 V)."""
    for corner in ("tt",) + SLOW_CORNERS + FAST_CORNERS:
        _need(figures.get(corner, {}), ("f_mid_mhz",), corner)
        if corner not in laws:
            raise BudgetError(f"no fitted law for {corner}")
    missing = [vdd for vdd in (1.08, 1.32) if vdd not in supply]
    if missing:
        raise BudgetError(f"no tt run at vdd {', '.join(map(str, missing))}")
    f_tt = figures["tt"]["f_mid_mhz"]

    sensitivity = supply_per_volt(supply[1.08], supply[1.32])
    process = {name: process_shift(figures[cold]["f_mid_mhz"], figures[hot]["f_mid_mhz"], CORNER_VDD[name],
                                   f_tt, sensitivity) for name, (cold, hot) in PAIRS.items()}
    sigma = mismatch_sigma_pct(mismatch)

    terms = [
        Term("process", min(process.values()), max(process.values()),
             "ss and ff at 27 C and 1.2 V against tt"),
        supply_term(supply[1.08], f_tt, supply[1.32]),
        temperature_term(*tempco_tt, "tt from 0 to 70 C against 27 C"),
        Term("mismatch", -3.0 * sigma, 3.0 * sigma, f"3 sigma of {len(mismatch)} samples at tt"),
    ]

    drifts = {"tt": drift_pct_per_degree(*tempco_tt)}
    for name, (cold, hot) in PAIRS.items():
        drifts[name] = drift_pct_per_degree(figures[cold]["f_mid_mhz"], figures[hot]["f_mid_mhz"])
    residual = calibration_residual_mhz(largest_band_step_mhz(laws))
    interval = {name: recalibration_degrees(drift, residual) for name, drift in drifts.items()}

    return Budget(f_tt, terms, trim_step_pct(laws["tt"]), vcnt_span_pct(laws["tt"]),
                  [upward(figures, sigma), downward(figures, sigma)], drifts, residual, interval,
                  sigma, len(mismatch))


# ============================================================================
# Output
# ============================================================================

def figures_of(budget: Budget) -> list[tuple[str, float]]:
    out = [("f_tt_mhz", budget.f_tt_mhz), ("trim_step_pct", budget.trim_step_pct),
           ("vcnt_span_pct", budget.vcnt_span_pct), ("mismatch_sigma_pct", budget.sigma_pct)]
    for term in budget.terms:
        out += [(f"{term.name}_low_pct", term.low_pct), (f"{term.name}_high_pct", term.high_pct),
                (f"{term.name}_per_trim_step", term.width_pct / budget.trim_step_pct),
                (f"{term.name}_per_vcnt_span", term.width_pct / budget.vcnt_span_pct)]
    for coverage in budget.coverages:
        out += [(f"{coverage.direction}_ratio", coverage.ratio), (f"{coverage.direction}_needed", coverage.needed),
                (f"{coverage.direction}_margin", coverage.margin),
                (f"{coverage.direction}_margin_3sigma", coverage.margin_3sigma)]
    for name, drift in budget.drifts.items():
        out += [(f"drift_{name}_pct_per_c", drift), (f"recalibrate_{name}_c", budget.interval_c[name])]
    out.append(("calibration_residual_mhz", budget.residual_mhz))
    return out


def _rst_table(intro: str, header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def table_text(budget: Budget, command: str, runs: str) -> str:
    lines = [f".. generated by llapso/budget.py (`{command}`); do not edit", ""]
    rows = [[term.name, f"{term.low_pct:+.2f} to {term.high_pct:+.2f}",
             f"{term.width_pct / budget.trim_step_pct:.2f}", f"{term.width_pct / budget.vcnt_span_pct:.2f}",
             term.source] for term in budget.terms]
    lines += _rst_table(
        f"The table gives each term of the frequency at code 4 and Vcnt 0.6 V "
        f"({budget.f_tt_mhz:.1f} MHz at tt), as its range against tt and as its width over "
        f"the trim step ({budget.trim_step_pct:.2f} %) and the Vcnt span ({budget.vcnt_span_pct:.2f} %) "
        f"of code 4 at tt. {runs}",
        ["Term", "Range (%)", "Width / trim step", "Width / Vcnt span", "From"], rows)
    rows = [[coverage.direction, coverage.corner, f"{coverage.ratio:.3f}", f"{coverage.needed:.3f}",
             f"{coverage.margin:.3f}", f"{coverage.margin_3sigma:.3f}"] for coverage in budget.coverages]
    lines += _rst_table(
        "The coverage ratios are given below at the corner with the least room. The upward ratio is "
        "f at code 0 and 0.9 V over f at code 4 and 0.6 V, and it needs 880 MHz over the latter. The "
        "downward ratio is f at code 4 and 0.6 V over f at code 7 and 0.3 V, and it needs the former "
        "over 860 MHz. The margin is the ratio over the one needed, also after the top or bottom moves by "
        f"3 sigma of mismatch ({budget.sigma_pct:.2f} % at tt).",
        ["Direction", "Corner", "Ratio", "Needed", "Margin", "Margin, 3 sigma"], rows)
    rows = [[name, f"{drift:+.4f}", f"{abs(drift) / 100.0 * BAND_CENTRE:.3f}", f"{budget.interval_c[name]:.1f}"]
            for name, drift in budget.drifts.items()]
    lines += _rst_table(
        f"The drift from 0 to 70 C at code 4 and 0.6 V is given below for each process, with the "
        f"temperature change after which the carrier may leave the band, from a calibration residual "
        f"of {budget.residual_mhz:.2f} MHz (half the largest VCNT step in the band and the counter's "
        f"{COUNTER_PCT} %).",
        ["Process", "Drift (%/C)", "At 870 MHz (MHz/C)", "Recalibrate after (C)"], rows)
    return "\n".join(lines)


# ============================================================================
# Inputs from the runs
# ============================================================================

def printed_figures(path: str | Path) -> dict[str, list[float]]:
    """The values of each name in the 'name = number' lines of a post-processing log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"{path}: cannot be read ({error.strerror})") from None
    found: dict[str, list[float]] = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            number = float(value)
        except ValueError:
            raise BudgetError(f"{path}: {line.strip()!r} holds no number") from None
        found.setdefault(name.strip(), []).append(number)
    return found


def single_figures(path: str | Path, names: Sequence[str]) -> dict[str, float]:
    figures = printed_figures(path)
    for name in names:
        if len(figures.get(name, [])) != 1:
            raise BudgetError(f"{path}: {name} is printed {len(figures.get(name, []))} times, once expected")
    return _need({name: figures[name][0] for name in names}, names, str(path))


def _folders(folder: Path, label: str) -> list[Path]:
    if not folder.is_dir():
        raise BudgetError(f"{folder}: no such run folder ({label})")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def supply_runs(folder: Path) -> dict[float, float]:
    """Transistor frequency at code 4 and 0.6 V from the model bench at tt, by supply."""
    found = {}
    for path in _folders(folder, "tt at 1.08 and 1.32 V"):
        for vdd in (1.08, 1.32):
            if path.name.endswith(f"vdd_{vdd:g}"):
                try:
                    measured = model.load_measured(path / "fit.toml")
                except model.FitError as error:
                    raise BudgetError(str(error)) from None
                found[vdd] = measured["tt"]["f_transistor_mhz"]
    return found


def tempco_run(folder: Path) -> tuple[float, float]:
    pair = single_figures(folder / "tt" / "post.log", ("f_0c_mhz", "f_70c_mhz"))
    return pair["f_0c_mhz"], pair["f_70c_mhz"]


def mismatch_runs(folder: Path) -> list[float]:
    samples = [path for path in _folders(folder, "mismatch samples") if "_sample_" in path.name]
    return [single_figures(path / "post.log", ("freq_mhz",))["freq_mhz"] for path in samples]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m llapso.budget",
                                     description="frequency error budget at code 4 and Vcnt 0.6 V")
    parser.add_argument("--fit", required=True, help="fit file of the model bench (model/llapso_fit.toml)")
    parser.add_argument("--supply", required=True, help="model bench runs at tt, vdd 1.08 and 1.32 V")
    parser.add_argument("--tempco", required=True, help="tempco bench run at tt")
    parser.add_argument("--mismatch", required=True, help="carrier bench mismatch samples at tt")
    parser.add_argument("--command", required=True, help="the command that generates the table")
    parser.add_argument("--table", required=True, help="reStructuredText table to write")
    arguments = parser.parse_args(argv)

    try:
        laws = model.load_fit(arguments.fit)
        measured = model.load_measured(arguments.fit)
        figures = {}
        for corner in laws:
            if corner not in measured:
                raise BudgetError(f"{arguments.fit}: no measured figures for {corner}")
            figures[corner] = {"f_mid_mhz": measured[corner]["f_transistor_mhz"],
                               "f_top_mhz": laws[corner]["f_high_code0_mhz"],
                               "f_bottom_mhz": laws[corner]["f_low_code7_mhz"]}
        supply = supply_runs(Path(arguments.supply))
        supply[NOMINAL_VDD] = figures.get("tt", {}).get("f_mid_mhz", math.nan)
        samples = mismatch_runs(Path(arguments.mismatch))
        budget = build(figures, laws, supply, tempco_run(Path(arguments.tempco)), samples)
    except (BudgetError, model.FitError) as error:
        print(f"llapso.budget: {error}", file=sys.stderr)
        return 1

    for name, value in figures_of(budget):
        print(f"{name} = {value:.6g}")
    runs = ("Every figure is on the transistors with the extracted core, from the model bench at each "
            "corner and at tt with vdd 1.08 and 1.32 V, the tempco bench at tt and "
            f"{budget.samples} mismatch samples of the carrier bench at tt.")
    Path(arguments.table).write_text(table_text(budget, arguments.command, runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
