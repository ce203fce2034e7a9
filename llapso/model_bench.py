# ----------------------------------------------------------------------------
# model_bench.py: model fit and comparison at one corner
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from llapso import model
from llapso.measure import MeasureError, crossings, frequency, segments, settle_time, swing
from llapso.post import PostError, enable_time
from llapso.rawfile import RawFileError, read_raw


class BenchError(Exception):
    pass


# ============================================================================
# Settings
# ============================================================================

EDGE              = 0.1e-9
SEGMENT_WINDOW    = 15e-9
COMPARISON_STOP   = 100e-9
COMPARISON_WINDOW = 30e-9
MODEL_SEGMENT     = 25e-9
FINE_STEP         = "10p"
COARSE_STEP       = "1n"
OUTPUT_FLOOR      = 0.5
PAIR_FLOOR        = 1.0
PAIR_TOLERANCE    = 0.005
EDGE_GAP          = 1.5
VCNT_TOLERANCE    = 0.005
CONTROLS          = ("v(vcnt_set)", "v(trim0_set)", "v(trim1_set)", "v(trim2_set)")
OUTPUTS           = ("v(en)", "v(lo_p)", "v(lo_n)", "v(vdd)")

PROJECT_FILES = {
    "top":     "build/spice/llapso.spice",
    "mixer":   "benches/mixer_load.spice",
    "fixture": "benches/fixture.spice",
    "wrapper": "model/llapso_model.spice",
    "source":  "model/llapso_vco.va",
    "osdi":    "build/model/llapso_vco.osdi",
}

# Segments of the fit run: (code, Vcnt) and length. The fit points come
# first and the held-out settings, which the fit never takes, ride at the
# end. Vcnt steps get the longer segments, because after a step the
# frequency settles with a time constant of about 8 ns at ss_cold, against
# about 6 ns after a code step. Each figure is taken over the last
# SEGMENT_WINDOW.
PLAN = (
    ((7, 0.5), 65e-9),
    ((7, 0.3), 50e-9), ((5, 0.3), 35e-9), ((2, 0.3), 35e-9), ((0, 0.3), 35e-9),
    ((0, 0.8), 60e-9), ((0, 0.9), 40e-9), ((2, 0.9), 35e-9), ((5, 0.9), 35e-9), ((7, 0.9), 35e-9),
    ((6, 0.8), 40e-9), ((3, 0.7), 40e-9), ((4, 0.5), 45e-9), ((1, 0.4), 40e-9),
)

# The model's own run: the comparison setting, then each held-out setting.
# The model follows its inputs at once, so its segments are short.
MODEL_PLAN = ((model.COMPARISON, COMPARISON_STOP),) + tuple((point, MODEL_SEGMENT) for point in model.HELD_OUT)

# Lines of an ngspice log that void its results
NGSPICE_ERRORS = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|unable to open|undefined parameter|"
    r"too (few|many) parameters|could not find|unknown (model|subckt)", re.I | re.M)


# ============================================================================
# Environment
# ============================================================================

@dataclass(frozen=True)
class Setting:
    corner:  str
    vdd:     float
    folder:  Path
    header:  Path
    netlist: Path
    root:    Path


def setting_from(environment: dict[str, str], root: Path) -> Setting:
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number ({environment['SIGNOFF_VDD']!r})") from None
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for path in (folder, header, netlist):
        if not path.exists():
            raise BenchError(f"{path} does not exist")

    for label, name in PROJECT_FILES.items():
        if not (root / name).is_file():
            raise BenchError(f"{root / name} is missing (make netlists model builds the {label} file)")
    if (root / PROJECT_FILES["osdi"]).stat().st_mtime < (root / PROJECT_FILES["source"]).stat().st_mtime:
        raise BenchError(f"{PROJECT_FILES['osdi']} is older than {PROJECT_FILES['source']}; run make model")
    return Setting(environment["SIGNOFF_CORNER"], vdd, folder, header, netlist, root)


# ============================================================================
# Decks
# ============================================================================

def _bits(code: int) -> tuple[int, int, int]:
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


def _pwl(levels: list[str], starts: list[float]) -> str:
    points = [f"0 {{{levels[0]}}}"]
    for previous, level, start in zip(levels, levels[1:], starts[1:]):
        if level != previous:
            points += [f"{start:.4g} {{{previous}}}", f"{start + EDGE:.4g} {{{level}}}"]
    return "pwl(" + " ".join(points) + ")"


def check_plans() -> None:
    for name, plan, wanted in (("fit run", PLAN, model.FIT_POINTS + model.HELD_OUT),
                               ("model run", MODEL_PLAN, (model.COMPARISON,) + model.HELD_OUT)):
        if sorted(plan_points(plan)) != sorted(wanted):
            raise BenchError(f"the {name}'s plan does not hold its settings exactly once each")
    if plan_points(MODEL_PLAN)[0] != model.COMPARISON:
        raise BenchError("the model run must start at the comparison setting")


def plan_points(plan=PLAN) -> list[tuple[int, float]]:
    return [point for point, _ in plan]


def plan_starts(plan=PLAN) -> list[float]:
    lengths = [length for _, length in plan]
    return [sum(lengths[:index]) for index in range(len(lengths))]


def plan_stop(plan=PLAN) -> float:
    return sum(length for _, length in plan)


def settings_lines(points: list[tuple[int, float]], starts: list[float]) -> list[str]:
    vcnt = [f"{vcnt:g}" for _, vcnt in points]
    lines = [
        "* settings",
        "ven     en_edge 0 pwl(0 0 5n 0 5.1n {vdd})",
        "vref    ref_on 0 1",
        f"vvcnt   vcnt_set 0 {_pwl(vcnt, starts)}",
    ]
    for bit in range(3):
        levels = [f"{_bits(code)[bit]} * vdd" for code, _ in points]
        lines.append(f"vtrim{bit}  trim{bit}_set 0 {_pwl(levels, starts)}")
    return lines


def deck(title: str, setting: Setting, circuit: list[str], points: list[tuple[int, float]],
         starts: list[float], stop: float, raw: str, preload: list[str] = (), step: str = FINE_STEP) -> str:
    vectors = " ".join(OUTPUTS + CONTROLS)
    root = setting.root
    lines = [
        title,
        f".include {setting.header}",
        f".include {setting.netlist}",
        *circuit,
        f".include {root / PROJECT_FILES['mixer']}",
        f".include {root / PROJECT_FILES['fixture']}",
        "",
        *settings_lines(points, starts),
        "",
        ".control",
        *preload,
        f"save {vectors}",
        f"tran {step} {stop:.4g} 0 {step}",
        f"write {raw} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_circuit(setting: Setting) -> list[str]:
    return [f".include {setting.root / PROJECT_FILES['top']}"]


def model_circuit(setting: Setting, parameters: dict[str, float]) -> list[str]:
    values = [f".param {key} = {parameters[key]:.9g}" for key in model.KEYS]
    return values + [f".include {setting.root / PROJECT_FILES['wrapper']}"]


# ============================================================================
# Runs
# ============================================================================

def run(setting: Setting, name: str, text: str) -> tuple[Path, float]:
    """Run a deck in the bench folder. Returns its raw file and CPU seconds."""
    path = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    raw = setting.folder / f"{name}.raw"
    path.write_text(text)
    raw.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    found = NGSPICE_ERRORS.search(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {path.name} ({reason}); see {log}")
    if not raw.is_file():
        raise BenchError(f"ngspice wrote no {raw.name}; see {log}")
    return raw, seconds


def _plot(raw: Path):
    plots = read_raw(raw)
    if len(plots) != 1 or plots[0].names[0] != "time":
        raise BenchError(f"{raw}: one transient plot expected, {len(plots)} plots found")
    plot = plots[0]
    absent = [name for name in OUTPUTS + CONTROLS if name not in plot]
    if absent:
        raise BenchError(f"{raw}: lacks {', '.join(absent)}")
    return plot


def _enable(plot, vdd: float) -> float:
    try:
        return enable_time(plot, vdd)
    except PostError as error:
        raise BenchError(str(error)) from None


# ============================================================================
# Measurements
# ============================================================================

def pair_frequency(t, lo_p, lo_n, vdd: float, start: float, stop: float) -> float:
    """LO_P's frequency over a window, with LO_N held to its own floor and frequency."""
    frequencies = []
    for name, output in (("v(lo_p)", lo_p), ("v(lo_n)", lo_n)):
        try:
            f = frequency(t, output, vdd / 2.0, start, stop, min_swing=OUTPUT_FLOOR * vdd)
            rising = crossings(t, output, vdd / 2.0, "rising")
        except MeasureError as error:
            raise BenchError(f"{name}: {error}") from None

        # A frequency counts only the cycles that it finds, so an output that
        # stops part-way through the window is caught by its first and last edge.
        rising = rising[(rising >= start) & (rising <= stop)]
        gap = max(rising[0] - start, stop - rising[-1])
        if gap > EDGE_GAP / f:
            raise BenchError(f"{name} has no edge for {gap * 1e9:.3g} ns at an end of "
                             f"{start * 1e9:.4g} to {stop * 1e9:.4g} ns")
        frequencies.append(f)

    f_p, f_n = frequencies
    if abs(f_n - f_p) > PAIR_TOLERANCE * f_p:
        raise BenchError(f"v(lo_n) runs at {f_n / 1e6:.6g} MHz against {f_p / 1e6:.6g} MHz on v(lo_p)")
    return f_p


def _checked_segments(plot, vdd: float, points: list[tuple[int, float]], name: str):
    """Segments of a run, each checked against the code and Vcnt of its plan."""
    found = segments(plot["time"], [plot[control] for control in CONTROLS], 0.0)
    if len(found) != len(points):
        raise BenchError(f"{name}: {len(found)} control segments, {len(points)} expected")
    for segment, (code, vcnt) in zip(found, points):
        where = f"{name}: segment at {segment.start * 1e9:.1f} ns"
        applied, *trims = segment.values
        if abs(applied - vcnt) > VCNT_TOLERANCE:
            raise BenchError(f"{where}: Vcnt is {applied:.4f} V, the plan has {vcnt} V")
        bits = [int(level > vdd / 2.0) for level in trims]
        if any(0.25 * vdd < level < 0.75 * vdd for level in trims) or bits != list(_bits(code)):
            raise BenchError(f"{where}: trim levels {trims} are not code {code}")
    return found


@dataclass
class FitRun:
    frequencies: dict[tuple[int, float], float]
    swing_v:     float
    level_v:     float
    settle_ns:   float


def measure_fit_run(raw: Path, vdd: float) -> FitRun:
    """Every setting's frequency, and the output level, swing and start-up of the fit run."""
    plot = _plot(raw)
    t = plot["time"]
    lo_p, lo_n = plot["v(lo_p)"], plot["v(lo_n)"]
    enable = _enable(plot, vdd)
    points = plan_points()
    found = _checked_segments(plot, vdd, points, raw.name)

    frequencies, swings, levels = {}, [], []
    for segment, point in zip(found, points):
        start, stop = segment.stop - SEGMENT_WINDOW, segment.stop
        try:
            frequencies[point] = pair_frequency(t, lo_p, lo_n, vdd, start, stop) / 1e6
        except BenchError as error:
            raise BenchError(f"{raw.name}: segment at {segment.start * 1e9:.1f} ns, {error}") from None
        for output in (lo_p, lo_n):
            swings.append(swing(t, output, start, stop))
            inside = output[(t >= start) & (t <= stop)]
            levels.append((inside.max() + inside.min()) / 2.0)

    # start-up, from the first segment alone
    first = t <= found[0].stop
    try:
        settle = settle_time(t[first], lo_p[first], lo_n[first], enable, min_swing=PAIR_FLOOR * vdd,
                             min_output_swing=OUTPUT_FLOOR * vdd)
    except MeasureError as error:
        raise BenchError(f"first segment start-up: {error}") from None
    return FitRun(frequencies, float(np.mean(swings)), float(np.mean(levels)), settle)


def measure_carrier(raw: Path, vdd: float) -> tuple[float, float]:
    """Frequency (MHz) over the final window of the comparison run, and the settling time (ns)."""
    plot = _plot(raw)
    t = plot["time"]
    stop = float(t[-1])
    enable = _enable(plot, vdd)
    _checked_segments(plot, vdd, [model.COMPARISON], raw.name)
    try:
        f = pair_frequency(t, plot["v(lo_p)"], plot["v(lo_n)"], vdd, stop - COMPARISON_WINDOW, stop)
        settle = settle_time(t, plot["v(lo_p)"], plot["v(lo_n)"], enable, min_swing=PAIR_FLOOR * vdd,
                             min_output_swing=OUTPUT_FLOOR * vdd)
    except (BenchError, MeasureError) as error:
        raise BenchError(f"{raw.name}: {error}") from None
    return f / 1e6, settle


def measure_model_run(raw: Path, vdd: float, with_settle: bool = True) -> tuple[dict, float | None]:
    """The model run's frequency (MHz) at every setting, and its settling time (ns) at the first."""
    plot = _plot(raw)
    t = plot["time"]
    lo_p, lo_n = plot["v(lo_p)"], plot["v(lo_n)"]
    points = plan_points(MODEL_PLAN)
    found = _checked_segments(plot, vdd, points, raw.name)

    frequencies = {}
    for index, (segment, point) in enumerate(zip(found, points)):
        window = COMPARISON_WINDOW if index == 0 else SEGMENT_WINDOW
        try:
            frequencies[point] = pair_frequency(t, lo_p, lo_n, vdd, segment.stop - window, segment.stop) / 1e6
        except BenchError as error:
            raise BenchError(f"{raw.name}: segment at {segment.start * 1e9:.1f} ns, {error}") from None

    settle = None
    if with_settle:
        first = t <= found[0].stop
        try:
            settle = settle_time(t[first], lo_p[first], lo_n[first], _enable(plot, vdd),
                                 min_swing=PAIR_FLOOR * vdd, min_output_swing=OUTPUT_FLOOR * vdd)
        except MeasureError as error:
            raise BenchError(f"{raw.name}: first segment start-up: {error}") from None
    return frequencies, settle


# ============================================================================
# Bench
# ============================================================================

def _point_name(code: int, vcnt: float, prefix: str = "f", unit: str = "mhz") -> str:
    return f"{prefix}_code{code}_vcnt{vcnt:.2g}_{unit}".replace(".", "p")


def bench(setting: Setting) -> list[tuple[str, float]]:
    vdd = setting.vdd
    check_plans()

    # transistors at the fit points and the held-out settings
    text = deck("llapso model bench: fit run on the transistors", setting, transistor_circuit(setting),
                plan_points(), plan_starts(), plan_stop(), "fit.raw")
    raw, cpu_fit = run(setting, "fit", text)
    measured = measure_fit_run(raw, vdd)
    fit_frequencies = {point: measured.frequencies[point] for point in model.FIT_POINTS}
    held_transistor = {point: measured.frequencies[point] for point in model.HELD_OUT}
    try:
        parameters = model.fit(fit_frequencies, measured.swing_v, measured.level_v, measured.settle_ns)
    except model.FitError as error:
        raise BenchError(f"fit: {error}") from None

    # transistors at the comparison point
    text = deck("llapso model bench: comparison on the transistors", setting, transistor_circuit(setting),
                [model.COMPARISON], [0.0], COMPARISON_STOP, "transistor.raw")
    raw, cpu_transistor = run(setting, "transistor", text)
    f_transistor, settle_transistor = measure_carrier(raw, vdd)

    # Verilog-A model at the comparison point and the held-out settings, at
    # the fine step and again at a 1 ns step
    preload = [f"pre_osdi {setting.root / PROJECT_FILES['osdi']}"]
    circuit = model_circuit(setting, parameters)
    points, starts, stop = plan_points(MODEL_PLAN), plan_starts(MODEL_PLAN), plan_stop(MODEL_PLAN)
    text = deck("llapso model bench: comparison on the Verilog-A model", setting, circuit,
                points, starts, stop, "model.raw", preload)
    raw, cpu_model = run(setting, "model", text)
    fine, settle_model = measure_model_run(raw, vdd)
    text = deck("llapso model bench: Verilog-A model at a 1 ns step", setting, circuit,
                points, starts, stop, "model_coarse.raw", preload, COARSE_STEP)
    raw, cpu_coarse = run(setting, "model_coarse", text)
    coarse, _ = measure_model_run(raw, vdd, with_settle=False)

    f_model = fine[model.COMPARISON]
    held_model = {point: fine[point] for point in model.HELD_OUT}
    try:
        held_errors, held_worst = model.setting_errors(held_model, held_transistor)
        step_errors, step_worst = model.setting_errors(coarse, fine)
    except model.FitError as error:
        raise BenchError(str(error)) from None

    measured_figures = {
        "f_transistor_mhz":     f_transistor,
        "f_model_mhz":          f_model,
        "freq_error_pct":       model.error_pct(f_model, f_transistor),
        "heldout_error_pct":    held_worst,
        "step_error_pct":       step_worst,
        "settle_transistor_ns": settle_transistor,
        "settle_model_ns":      settle_model,
        "cpu_s":                cpu_fit + cpu_transistor + cpu_model + cpu_coarse,
    }
    header = [f"fit of the model bench at {setting.corner} (vdd {vdd:g} V), extracted core"]
    model.write_fit(setting.folder / "fit.toml", {setting.corner: parameters}, header,
                    {setting.corner: measured_figures})

    figures = [
        ("freq_error_pct",        measured_figures["freq_error_pct"]),
        ("f_model_mhz",           f_model),
        ("f_transistor_mhz",      f_transistor),
        ("f_law_mhz",             model.frequency_mhz(parameters, *model.COMPARISON)),
        ("settle_model_ns",       settle_model),
        ("settle_transistor_ns",  settle_transistor),
        ("heldout_error_pct",     held_worst),
    ]
    figures += [(_point_name(*point, "heldout_error", "pct"), held_errors[point]) for point in model.HELD_OUT]
    figures += [(_point_name(*point, "f_model"), held_model[point]) for point in model.HELD_OUT]
    figures += [("step_error_pct", step_worst)]
    figures += [(_point_name(*point, "f_model_1ns"), coarse[point]) for point in points]
    figures += [(_point_name(*point), measured.frequencies[point]) for point in plan_points()]
    figures += [(key, parameters[key]) for key in model.SHAPE_KEYS + model.OUTPUT_KEYS]
    figures += [
        ("cpu_fit_s",          cpu_fit),
        ("cpu_transistor_s",   cpu_transistor),
        ("cpu_model_s",        cpu_model),
        ("cpu_model_coarse_s", cpu_coarse),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
    return figures


def main() -> int:
    try:
        setting = setting_from(dict(os.environ), Path.cwd())
        figures = bench(setting)
    except (BenchError, RawFileError, MeasureError, model.FitError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"llapso.model_bench: {message}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
