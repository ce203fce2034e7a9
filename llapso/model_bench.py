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
from llapso.measure import MeasureError, frequency, segments, settle_time, swing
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
OUTPUT_FLOOR      = 0.5
PAIR_FLOOR        = 1.0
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

# Segments of the fit run: (code, Vcnt) and length. The run starts at Vcnt
# 0.5 V and steps Vcnt only twice, because after a step the frequency
# settles with a time constant of about 8 ns at ss_cold, against about 6 ns
# after a code step. Each figure is taken over the last SEGMENT_WINDOW.
PLAN = (
    ((0, 0.5), 65e-9), ((7, 0.5), 35e-9),
    ((7, 0.3), 50e-9), ((5, 0.3), 35e-9), ((2, 0.3), 35e-9), ((0, 0.3), 35e-9),
    ((0, 0.9), 60e-9), ((2, 0.9), 35e-9), ((5, 0.9), 35e-9), ((7, 0.9), 35e-9),
)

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


def plan_points() -> list[tuple[int, float]]:
    points = [point for point, _ in PLAN]
    if sorted(points) != sorted(model.FIT_POINTS):
        raise BenchError("the fit run's plan does not hold the fit points exactly once each")
    return points


def plan_starts() -> list[float]:
    lengths = [length for _, length in PLAN]
    return [sum(lengths[:index]) for index in range(len(lengths))]


def plan_stop() -> float:
    return sum(length for _, length in PLAN)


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
         starts: list[float], stop: float, raw: str, preload: list[str] = ()) -> str:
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
        f"tran 10p {stop:.4g} 0 10p",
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

@dataclass
class FitRun:
    frequencies: dict[tuple[int, float], float]
    swing_v:     float
    level_v:     float
    settle_ns:   float


def measure_fit_run(raw: Path, vdd: float) -> FitRun:
    plot = _plot(raw)
    t = plot["time"]
    lo_p, lo_n = plot["v(lo_p)"], plot["v(lo_n)"]
    enable = _enable(plot, vdd)

    points = plan_points()
    found = segments(t, [plot[name] for name in CONTROLS], 0.0)
    if len(found) != len(points):
        raise BenchError(f"{raw.name}: {len(found)} control segments, {len(points)} expected")

    frequencies, swings, levels = {}, [], []
    for segment, (code, vcnt) in zip(found, points):
        where = f"segment at {segment.start * 1e9:.1f} ns"
        applied, *trims = segment.values
        if abs(applied - vcnt) > VCNT_TOLERANCE:
            raise BenchError(f"{where}: Vcnt is {applied:.4f} V, the plan has {vcnt} V")
        bits = [int(level > vdd / 2.0) for level in trims]
        if any(0.25 * vdd < level < 0.75 * vdd for level in trims) or bits != list(_bits(code)):
            raise BenchError(f"{where}: trim levels {trims} are not code {code}")

        start, stop = segment.stop - SEGMENT_WINDOW, segment.stop
        try:
            frequencies[code, vcnt] = frequency(t, lo_p, vdd / 2.0, start, stop,
                                                min_swing=OUTPUT_FLOOR * vdd) / 1e6
        except MeasureError as error:
            raise BenchError(f"{where}, v(lo_p): {error}") from None
        for output in (lo_p, lo_n):
            swings.append(swing(t, output, start, stop))
            inside = output[(t >= start) & (t <= stop)]
            levels.append((inside.max() + inside.min()) / 2.0)

    # start-up, from the first segment alone
    first = t <= found[0].stop
    try:
        settle = settle_time(t[first], lo_p[first], lo_n[first], enable, min_swing=PAIR_FLOOR * vdd)
    except MeasureError as error:
        raise BenchError(f"first segment start-up: {error}") from None
    return FitRun(frequencies, float(np.mean(swings)), float(np.mean(levels)), settle)


def measure_carrier(raw: Path, vdd: float) -> tuple[float, float]:
    """Frequency (MHz) over the final window, and the settling time (ns)."""
    plot = _plot(raw)
    t = plot["time"]
    stop = float(t[-1])
    enable = _enable(plot, vdd)
    try:
        f = frequency(t, plot["v(lo_p)"], vdd / 2.0, stop - COMPARISON_WINDOW, stop,
                      min_swing=OUTPUT_FLOOR * vdd)
        settle = settle_time(t, plot["v(lo_p)"], plot["v(lo_n)"], enable, min_swing=PAIR_FLOOR * vdd)
    except MeasureError as error:
        raise BenchError(f"{raw.name}: {error}") from None
    return f / 1e6, settle


# ============================================================================
# Bench
# ============================================================================

def _point_name(code: int, vcnt: float) -> str:
    return f"f_code{code}_vcnt{vcnt:.1f}_mhz".replace(".", "p")


def bench(setting: Setting) -> list[tuple[str, float]]:
    vdd = setting.vdd
    starts = plan_starts()
    points = plan_points()

    # transistors at the fit points
    text = deck("llapso model bench: fit run on the transistors", setting, transistor_circuit(setting),
                points, starts, plan_stop(), "fit.raw")
    raw, cpu_fit = run(setting, "fit", text)
    measured = measure_fit_run(raw, vdd)
    try:
        parameters = model.fit(measured.frequencies, measured.swing_v, measured.level_v, measured.settle_ns)
    except model.FitError as error:
        raise BenchError(f"fit: {error}") from None

    # transistors and model at the comparison point
    comparison = [model.COMPARISON]
    text = deck("llapso model bench: comparison on the transistors", setting, transistor_circuit(setting),
                comparison, [0.0], COMPARISON_STOP, "transistor.raw")
    raw, cpu_transistor = run(setting, "transistor", text)
    f_transistor, settle_transistor = measure_carrier(raw, vdd)

    preload = [f"pre_osdi {setting.root / PROJECT_FILES['osdi']}"]
    text = deck("llapso model bench: comparison on the Verilog-A model", setting,
                model_circuit(setting, parameters), comparison, [0.0], COMPARISON_STOP, "model.raw", preload)
    raw, cpu_model = run(setting, "model", text)
    f_model, settle_model = measure_carrier(raw, vdd)

    measured_figures = {
        "f_transistor_mhz":     f_transistor,
        "f_model_mhz":          f_model,
        "freq_error_pct":       model.error_pct(f_model, f_transistor),
        "settle_transistor_ns": settle_transistor,
        "settle_model_ns":      settle_model,
        "cpu_s":                cpu_fit + cpu_transistor + cpu_model,
    }
    header = [f"fit of the model bench at {setting.corner} (vdd {vdd:g} V), extracted core"]
    model.write_fit(setting.folder / "fit.toml", {setting.corner: parameters}, header,
                    {setting.corner: measured_figures})

    law = model.frequency_mhz(parameters, *model.COMPARISON)
    figures = [
        ("freq_error_pct",        measured_figures["freq_error_pct"]),
        ("f_model_mhz",           f_model),
        ("f_transistor_mhz",      f_transistor),
        ("f_law_mhz",             law),
        ("settle_model_ns",       settle_model),
        ("settle_transistor_ns",  settle_transistor),
    ]
    figures += [(_point_name(code, vcnt), measured.frequencies[code, vcnt]) for code, vcnt in points]
    figures += [(key, parameters[key]) for key in model.BOW_KEYS + model.OUTPUT_KEYS]
    figures += [
        ("cpu_fit_s",        cpu_fit),
        ("cpu_transistor_s", cpu_transistor),
        ("cpu_model_s",      cpu_model),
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
