# ----------------------------------------------------------------------------
# test_model.py: frequency law, fit and fit file of the model
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from llapso import model
from llapso.measure import frequency
from llapso.rawfile import read_raw

from test_rawfile import write_raw

# ============================================================================
# Known laws
# ============================================================================

# Periods linear in code at each Vcnt end, which the cubic through the node
# codes must reproduce exactly.
LOW_PERIOD  = (1 / 1200.0, 1 / 2400.0)     # us at code 0, and per code
HIGH_PERIOD = (1 / 1600.0, 1 / 3200.0)


def linear_law(bow=0.0, knee=0.0):
    parameters = {}
    for code in model.NODE_CODES:
        parameters[f"f_low_code{code}_mhz"] = 1.0 / (LOW_PERIOD[0] + code * LOW_PERIOD[1])
        parameters[f"f_high_code{code}_mhz"] = 1.0 / (HIGH_PERIOD[0] + code * HIGH_PERIOD[1])
    parameters.update(bow=bow, knee=knee, swing_v=1.25, level_v=0.6, tau_ns=10.0)
    return parameters


def measured_points(parameters, points=model.FIT_POINTS):
    return {point: model.frequency_mhz(parameters, *point) for point in points}


def test_law_at_the_ends_is_the_node_frequency():
    law = linear_law(-0.3, -0.2)
    assert model.frequency_mhz(law, 2, 0.3) == pytest.approx(law["f_low_code2_mhz"], rel=1e-12)
    assert model.frequency_mhz(law, 7, 0.9) == pytest.approx(law["f_high_code7_mhz"], rel=1e-12)


def test_law_between_nodes_follows_linear_periods():
    law = linear_law()
    assert model.frequency_mhz(law, 4, 0.3) == pytest.approx(400.0, rel=1e-12)
    assert model.frequency_mhz(law, 4, 0.9) == pytest.approx(1600.0 / 3.0, rel=1e-12)
    assert model.frequency_mhz(law, 3, 0.3) == pytest.approx(480.0, rel=1e-12)

    # no bow: the geometric mean of the ends at mid Vcnt
    assert model.frequency_mhz(law, 4, 0.6) == pytest.approx(461.880215, rel=1e-8)


def test_bow_raises_the_middle_by_its_share_of_the_half_span():
    flat, bowed = linear_law(), linear_law(-0.25, 0.0)
    low, high = (model.frequency_mhz(flat, 4, vcnt) for vcnt in (0.3, 0.9))
    half_span = math.log(high / low) / 2.0
    ratio = model.frequency_mhz(bowed, 4, 0.6) / model.frequency_mhz(flat, 4, 0.6)
    assert ratio == pytest.approx(math.exp(0.25 * half_span), rel=1e-12)
    assert ratio > 1.0


def test_knee_moves_the_upper_half_against_the_lower():
    flat, kneed = linear_law(-0.25, 0.0), linear_law(-0.25, -0.3)
    low, high = (model.frequency_mhz(flat, 4, vcnt) for vcnt in (0.3, 0.9))
    half_span = math.log(high / low) / 2.0

    # x (x**2 - 1) is -8/27 at 0.7 V, 8/27 at 0.5 V and 0 at 0.6 V
    upper = model.frequency_mhz(kneed, 4, 0.7) / model.frequency_mhz(flat, 4, 0.7)
    lower = model.frequency_mhz(kneed, 4, 0.5) / model.frequency_mhz(flat, 4, 0.5)
    assert upper == pytest.approx(math.exp(0.3 * 8 / 27 * half_span), rel=1e-12)
    assert lower == pytest.approx(math.exp(-0.3 * 8 / 27 * half_span), rel=1e-12)
    assert model.frequency_mhz(kneed, 4, 0.6) == pytest.approx(model.frequency_mhz(flat, 4, 0.6), rel=1e-12)
    for vcnt in (0.3, 0.9):
        assert model.frequency_mhz(kneed, 2, vcnt) == pytest.approx(model.frequency_mhz(flat, 2, vcnt), rel=1e-12)


def test_shape_is_shared_by_every_code():
    law = linear_law(-0.2, -0.1)
    shapes = []
    for code in model.CODES:
        low, mid, high = (math.log(model.frequency_mhz(law, code, vcnt)) for vcnt in (0.3, 0.7, 0.9))
        shapes.append((mid - (low + high) / 2.0) / ((high - low) / 2.0))
    assert shapes == pytest.approx([model.shape(-0.2, -0.1, 1 / 3)] * 8, rel=1e-9)


def test_frequency_falls_with_code_and_rises_with_vcnt():
    law = linear_law(-0.2, -0.1)
    by_code = [model.frequency_mhz(law, code, 0.6) for code in model.CODES]
    by_vcnt = [model.frequency_mhz(law, 3, 0.3 + k * 0.6 / 63) for k in range(64)]
    assert all(np.diff(by_code) < 0)
    assert all(np.diff(by_vcnt) > 0)


@pytest.mark.parametrize("code, vcnt", [(8, 0.6), (-1, 0.6), (1.5, 0.6), (4, 0.29), (4, 0.95)])
def test_law_refuses_points_outside_its_range(code, vcnt):
    with pytest.raises(model.FitError):
        model.frequency_mhz(linear_law(), code, vcnt)


def test_law_refuses_missing_parameters():
    law = linear_law()
    del law["f_high_code5_mhz"]
    with pytest.raises(model.FitError, match="f_high_code5_mhz"):
        model.frequency_mhz(law, 4, 0.6)


# ============================================================================
# Fit
# ============================================================================

def test_fit_recovers_known_parameters():
    law = linear_law(-0.31, -0.17)
    recovered = model.fit(measured_points(law), 1.25, 0.6, 10.0 * math.log(10.0))
    for key in model.KEYS:
        assert recovered[key] == pytest.approx(law[key], rel=1e-9, abs=1e-9), key
    assert model.frequency_mhz(recovered, 4, 0.6) == pytest.approx(model.frequency_mhz(law, 4, 0.6), rel=1e-9)


def test_fit_time_constant_puts_ninety_percent_at_the_settling_time():
    fitted = model.fit(measured_points(linear_law()), 1.2, 0.6, 23.0)
    assert 1.0 - math.exp(-23.0 / fitted["tau_ns"]) == pytest.approx(0.9, rel=1e-12)


@pytest.mark.parametrize("point", [model.COMPARISON, *model.HELD_OUT])
def test_fit_never_takes_a_comparison_setting(point):
    points = measured_points(linear_law())
    points[point] = 800.0
    with pytest.raises(model.FitError, match="comparison"):
        model.fit(points, 1.2, 0.6, 20.0)


def test_fit_points_hold_no_code_whose_bits_0_and_2_differ():
    # the trim-swap fault changes exactly those codes
    assert all((code & 1) == (code >> 2) & 1 for code, _ in model.FIT_POINTS)
    assert model.COMPARISON not in model.FIT_POINTS


def test_held_out_settings_are_spread_and_never_fitted():
    held = model.HELD_OUT
    assert len(held) >= 4 and len(set(held)) == len(held)
    assert (3, 0.7) in held
    assert len({code for code, _ in held}) >= 3 and len({vcnt for _, vcnt in held}) >= 3
    assert not set(held) & set(model.FIT_POINTS)
    assert model.COMPARISON not in held


def test_fit_refuses_a_missing_point():
    points = measured_points(linear_law())
    del points[5, 0.9]
    with pytest.raises(model.FitError, match="code 5"):
        model.fit(points, 1.2, 0.6, 20.0)


def test_fit_refuses_an_extra_point():
    points = measured_points(linear_law())
    points[3, 0.3] = 900.0
    with pytest.raises(model.FitError, match="not a fit point"):
        model.fit(points, 1.2, 0.6, 20.0)


@pytest.mark.parametrize("value", [0.0, -900.0, math.nan, math.inf, "900", None])
def test_fit_refuses_garbled_frequencies(value):
    points = measured_points(linear_law())
    points[2, 0.3] = value
    with pytest.raises(model.FitError):
        model.fit(points, 1.2, 0.6, 20.0)


@pytest.mark.parametrize("swing, level, settle", [(0.0, 0.6, 20.0), (1.2, math.nan, 20.0), (1.2, 0.6, -1.0)])
def test_fit_refuses_garbled_envelope_figures(swing, level, settle):
    with pytest.raises(model.FitError):
        model.fit(measured_points(linear_law()), swing, level, settle)


def test_fit_refuses_a_code_that_does_not_tune():
    points = measured_points(linear_law())
    points[7, 0.9] = points[7, 0.3]
    with pytest.raises(model.FitError, match="does not tune"):
        model.fit(points, 1.2, 0.6, 20.0)


def test_fit_refuses_a_law_that_falls_over_the_top_of_vcnt():
    # a knee this deep bends the curve back down before 0.9 V
    points = measured_points(linear_law(-0.3, -0.5))
    with pytest.raises(model.FitError, match="does not rise with Vcnt"):
        model.fit(points, 1.2, 0.6, 20.0)
    model.fit(measured_points(linear_law(-0.3, -0.15)), 1.2, 0.6, 20.0)


def test_error_is_taken_against_the_transistors_in_both_orders():
    assert model.error_pct(102.0, 100.0) == pytest.approx(2.0)
    assert model.error_pct(98.0, 100.0) == pytest.approx(2.0)
    assert model.error_pct(100.0, 98.0) == pytest.approx(2.0 / 0.98)


@pytest.mark.parametrize("order", [1, -1])
def test_setting_errors_give_each_error_and_the_worst(order):
    transistor = dict(list({(3, 0.7): 800.0, (6, 0.8): 500.0, (1, 0.4): 1000.0}.items())[::order])
    modelled = {(3, 0.7): 788.0, (6, 0.8): 502.5, (1, 0.4): 1003.0}
    errors, worst = model.setting_errors(modelled, transistor)
    assert errors == pytest.approx({(3, 0.7): 1.5, (6, 0.8): 0.5, (1, 0.4): 0.3})
    assert worst == pytest.approx(1.5)


def test_setting_errors_refuse_unmatched_or_garbled_tables():
    with pytest.raises(model.FitError, match="differ"):
        model.setting_errors({(3, 0.7): 800.0}, {(3, 0.7): 800.0, (1, 0.4): 900.0})
    with pytest.raises(model.FitError, match="no settings"):
        model.setting_errors({}, {})
    with pytest.raises(model.FitError):
        model.setting_errors({(3, 0.7): math.nan}, {(3, 0.7): 800.0})


# ============================================================================
# Fit file
# ============================================================================

MEASURED = {"f_transistor_mhz": 872.5, "f_model_mhz": 869.5, "freq_error_pct": 0.34,
            "heldout_error_pct": 1.1, "step_error_pct": 0.0, "settle_transistor_ns": 22.8,
            "settle_model_ns": 25.3, "cpu_s": 140.0}


def test_fit_file_round_trip(tmp_path):
    laws = {"tt": linear_law(-0.3, -0.2), "ff_hot": linear_law(0.1, 0.05)}
    path = tmp_path / "fit.toml"
    model.write_fit(path, laws, ["generated by a test"], {"tt": MEASURED})
    assert path.read_text().startswith("# generated by a test\n")
    loaded = model.load_fit(path)
    assert list(loaded) == ["tt", "ff_hot"]
    for corner, law in laws.items():
        assert model.frequency_mhz(loaded[corner], 4, 0.6) == pytest.approx(
            model.frequency_mhz(law, 4, 0.6), rel=1e-8)
    assert model.load_measured(path)["tt"]["f_transistor_mhz"] == 872.5


def test_committed_fit_file_loads_with_every_corner():
    path = Path(__file__).resolve().parents[1] / "model" / "llapso_fit.toml"
    loaded = model.load_fit(path)
    assert set(loaded) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    assert "generated" in path.read_text().splitlines()[2].lower()
    tt, ss_hot = (model.frequency_mhz(loaded[name], 4, 0.6) for name in ("tt", "ss_hot"))
    assert 800.0 < tt < 950.0 and ss_hot < tt


def test_load_fit_refuses_a_missing_file(tmp_path):
    with pytest.raises(model.FitError, match="cannot be read"):
        model.load_fit(tmp_path / "absent.toml")


def test_load_fit_refuses_garbled_toml(tmp_path):
    path = tmp_path / "fit.toml"
    path.write_text("[corner.tt]\nf_low_code0_mhz = = 12\n")
    with pytest.raises(model.FitError, match="not TOML"):
        model.load_fit(path)


def test_load_fit_refuses_a_file_without_corners(tmp_path):
    path = tmp_path / "fit.toml"
    path.write_text("# nothing here\n")
    with pytest.raises(model.FitError, match="no \\[corner"):
        model.load_fit(path)


@pytest.mark.parametrize("line, words", [
    ("", "lacks f_high_code7_mhz"),
    ('f_high_code7_mhz = "750"', "not a number"),
    ("f_high_code7_mhz = -750.0", "positive"),
    ("f_high_code7_mhz = nan", "positive"),
])
def test_load_fit_refuses_garbled_parameters(tmp_path, line, words):
    path = tmp_path / "fit.toml"
    model.write_fit(path, {"tt": linear_law()}, ["test"])
    text = "\n".join(row for row in path.read_text().splitlines() if not row.startswith("f_high_code7_mhz"))
    path.write_text(text + "\n" + line + "\n")
    with pytest.raises(model.FitError, match=words):
        model.load_fit(path)


def test_collect_needs_every_corner(tmp_path):
    folder = tmp_path / "model"
    (folder / "tt").mkdir(parents=True)
    model.write_fit(folder / "tt" / "fit.toml", {"tt": linear_law()}, ["test"], {"tt": MEASURED})
    fits, measured = model.collect(folder, ["tt"])
    assert list(fits) == ["tt"] and measured["tt"]["f_model_mhz"] == 869.5
    with pytest.raises(model.FitError, match="cannot be read"):
        model.collect(folder, ["tt", "ss_hot"])


def test_collect_refuses_a_fit_without_its_figures(tmp_path):
    folder = tmp_path / "model"
    (folder / "tt").mkdir(parents=True)
    model.write_fit(folder / "tt" / "fit.toml", {"tt": linear_law()}, ["test"])
    with pytest.raises(model.FitError, match="measured"):
        model.collect(folder, ["tt"])


# ============================================================================
# Fit run of the model bench
# ============================================================================

def _run_record(frequencies, plan=None, vdd=1.2, step=5e-12, swap=None, lo_n_dead_from=None,
                lo_n_ripple=0.0, lo_n_ratio=1.0):
    """LO pair and controls of a run, each segment at its own frequency.

    From lo_n_dead_from on, LO_N sits at VDD/2 with a ripple of lo_n_ripple
    volts at the carrier; lo_n_ratio scales its frequency.
    """
    from llapso import model_bench

    plan = plan or model_bench.PLAN
    points = model_bench.plan_points(plan)
    t = np.arange(0.0, model_bench.plan_stop(plan) + step / 2, step)
    index = np.searchsorted(model_bench.plan_starts(plan), t, side="right") - 1
    applied = [(swap or {}).get(point, point) for point in points]
    controls = {"v(vcnt_set)": np.array([vcnt for _, vcnt in applied])[index]}
    for bit in range(3):
        controls[f"v(trim{bit}_set)"] = np.array([((code >> bit) & 1) * vdd for code, _ in applied])[index]
    f = np.array([frequencies[point] for point in points])[index] * 1e6
    phase = np.concatenate(([0.0], np.cumsum(f[1:] * np.diff(t))))
    enable = vdd * np.clip((t - 5e-9) / 1e-10, 0.0, 1.0)
    on = t > 5.05e-9
    start = phase[np.argmax(on)]
    wave = np.where(on, np.tanh(4 * np.sin(2 * np.pi * (phase - start))) / np.tanh(4), -1.0)
    wave_n = np.where(on, np.tanh(4 * np.sin(2 * np.pi * lo_n_ratio * (phase - start))) / np.tanh(4), 1.0)
    lo_p = vdd / 2 * (1 + wave)
    lo_n = vdd / 2 * (1 - wave_n)
    if lo_n_dead_from is not None:
        lo_n = np.where(t >= lo_n_dead_from, vdd / 2 - lo_n_ripple * wave_n, lo_n)
    vectors = {"v(en)": enable, "v(lo_p)": lo_p, "v(lo_n)": lo_n, "v(vdd)": np.full_like(t, vdd), **controls}
    names = list(vectors)
    return {"variables": [("time", "time")] + [(name, "voltage") for name in names],
            "table": np.column_stack([t] + [vectors[name] for name in names])}


def _plan_frequencies(law=None):
    return {point: 3.0 * f for point, f in
            measured_points(law or linear_law(-0.2, -0.1), model.FIT_POINTS + model.HELD_OUT).items()}


def test_fit_run_gives_each_segment_its_frequency(tmp_path):
    from llapso import model_bench

    frequencies = _plan_frequencies()
    path = write_raw(tmp_path / "fit.raw", [_run_record(frequencies)])
    run = model_bench.measure_fit_run(path, 1.2)
    assert set(run.frequencies) == set(model.FIT_POINTS + model.HELD_OUT)
    for point, f in frequencies.items():
        assert run.frequencies[point] == pytest.approx(f, rel=2e-4), point
    assert run.swing_v == pytest.approx(1.2, rel=0.01)
    assert run.level_v == pytest.approx(0.6, rel=0.01)


def test_fit_run_refuses_a_segment_at_the_wrong_code(tmp_path):
    from llapso import model_bench

    record = _run_record(_plan_frequencies(), swap={(5, 0.3): (4, 0.3)})
    path = write_raw(tmp_path / "fit.raw", [record])
    with pytest.raises(model_bench.BenchError, match="not code 5"):
        model_bench.measure_fit_run(path, 1.2)


@pytest.mark.parametrize("dead_from, ripple", [(0.0, 0.05), (0.0, 0.0), (560e-9, 0.05), (585e-9, 0.0)])
def test_fit_run_refuses_a_dead_lo_n(tmp_path, dead_from, ripple):
    # from the start, within the last held-out segment, and part-way through its window
    from llapso import model_bench

    record = _run_record(_plan_frequencies(), lo_n_dead_from=dead_from, lo_n_ripple=ripple)
    path = write_raw(tmp_path / "fit.raw", [record])
    with pytest.raises(model_bench.BenchError, match="v\\(lo_n\\)"):
        model_bench.measure_fit_run(path, 1.2)


def test_fit_run_refuses_lo_p_that_stops_within_its_window(tmp_path):
    from llapso import model_bench

    record = _run_record(_plan_frequencies())
    column = [name for name, _ in record["variables"]].index("v(lo_p)")
    record["table"][record["table"][:, 0] >= 585e-9, column] = 0.0
    path = write_raw(tmp_path / "fit.raw", [record])
    with pytest.raises(model_bench.BenchError, match="v\\(lo_p\\).*no rising edge for the last 5"):
        model_bench.measure_fit_run(path, 1.2)


def test_fit_run_refuses_lo_n_at_another_frequency(tmp_path):
    from llapso import model_bench

    path = write_raw(tmp_path / "fit.raw", [_run_record(_plan_frequencies(), lo_n_ratio=1.02)])
    with pytest.raises(model_bench.BenchError, match="v\\(lo_n\\) runs at"):
        model_bench.measure_fit_run(path, 1.2)


def test_fit_run_refuses_a_truncated_record(tmp_path):
    from llapso import model_bench
    from llapso.rawfile import RawFileError

    path = write_raw(tmp_path / "fit.raw", [_run_record(_plan_frequencies())])
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    with pytest.raises(RawFileError):
        model_bench.measure_fit_run(path, 1.2)


# ============================================================================
# Comparison and model runs of the model bench
# ============================================================================

def test_model_run_gives_each_setting_its_frequency(tmp_path):
    from llapso import model_bench

    frequencies = {point: 880.0 + 40.0 * k for k, point in enumerate([model.COMPARISON, *model.HELD_OUT])}
    path = write_raw(tmp_path / "model.raw", [_run_record(frequencies, model_bench.MODEL_PLAN)])
    found, settle = model_bench.measure_model_run(path, 1.2)
    assert found == pytest.approx(frequencies, rel=2e-4)
    assert 0.0 < settle < 10.0


def test_model_run_refuses_a_dead_lo_n(tmp_path):
    from llapso import model_bench

    frequencies = {point: 880.0 for point in [model.COMPARISON, *model.HELD_OUT]}
    record = _run_record(frequencies, model_bench.MODEL_PLAN, lo_n_dead_from=120e-9, lo_n_ripple=0.05)
    path = write_raw(tmp_path / "model.raw", [record])
    with pytest.raises(model_bench.BenchError, match="v\\(lo_n\\).*floor"):
        model_bench.measure_model_run(path, 1.2, with_settle=False)


@pytest.mark.parametrize("dead_from", [None, 60e-9, 80e-9])
def test_comparison_run_holds_lo_n_to_its_floor(tmp_path, dead_from):
    from llapso import model_bench

    plan = ((model.COMPARISON, model_bench.COMPARISON_STOP),)
    record = _run_record({model.COMPARISON: 871.5}, plan, lo_n_dead_from=dead_from, lo_n_ripple=0.05)
    path = write_raw(tmp_path / "transistor.raw", [record])
    if dead_from is None:
        f, _ = model_bench.measure_carrier(path, 1.2)
        assert f == pytest.approx(871.5, rel=2e-4)
    else:
        with pytest.raises(model_bench.BenchError, match="v\\(lo_n\\)"):
            model_bench.measure_carrier(path, 1.2)


def test_plans_hold_their_settings_exactly_once(monkeypatch):
    from llapso import model_bench

    model_bench.check_plans()
    monkeypatch.setattr(model_bench, "PLAN", model_bench.PLAN[:-1])
    with pytest.raises(model_bench.BenchError, match="fit run"):
        model_bench.check_plans()


def test_bench_refuses_to_run_outside_signoff(tmp_path):
    from llapso import model_bench

    with pytest.raises(model_bench.BenchError, match="SIGNOFF_DIR"):
        model_bench.setting_from({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}, tmp_path)


# ============================================================================
# Verilog-A model alone in ngspice
# ============================================================================

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# settings of model_alone.spice: (code, Vcnt) and the end of each segment
ALONE_SETTINGS = (((4, 0.6), 40e-9), ((3, 0.7), 65e-9), ((6, 0.85), 90e-9), ((1, 0.35), 115e-9))


def _alone_law() -> dict[str, float]:
    text = (CASES / "model_alone.spice").read_text()
    return {key: float(value) for key, value in re.findall(r"(\w+)\s*=\s*(-?[\d.]+)", text)
            if key in model.KEYS}


def _run_model_case(folder: Path, case: str) -> None:
    """Compile the Verilog-A model into folder and run one deck of tests/cases there."""
    tools = {name: shutil.which(name) for name in ("openvaf", "ngspice")}
    absent = [name for name, path in tools.items() if path is None]
    if absent:
        pytest.fail(f"{', '.join(absent)} not on PATH, so the Verilog-A model cannot be run")

    compiled = subprocess.run([tools["openvaf"], str(ROOT / "model" / "llapso_vco.va"), "-o",
                               str(folder / "llapso_vco.osdi")], capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    shutil.copy(ROOT / "model" / "llapso_model.spice", folder)
    run = subprocess.run([tools["ngspice"], "-b", str(CASES / case)], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in run.stdout.lower(), run.stdout


@pytest.fixture(scope="module")
def model_alone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_alone")
    _run_model_case(folder, "model_alone.spice")

    found = {}
    for name in ("fine", "coarse"):
        (plot,) = read_raw(folder / f"model_{name}.raw")
        found[name] = {point: frequency(plot["time"], plot["v(lo_p)"], 0.6, stop - 15e-9, stop - 0.5e-9,
                                        min_swing=0.6) / 1e6
                       for point, stop in ALONE_SETTINGS}
    return found


@pytest.fixture(scope="module")
def model_asleep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_asleep")
    _run_model_case(folder, "model_asleep.spice")
    (plot,) = read_raw(folder / "model_asleep.raw")
    return plot


def test_verilog_a_model_steps_freely_while_asleep(model_asleep):
    # a bound of 1/40 of the period in sleep too took about 35,000 steps here
    asleep = model_asleep["time"] < 0.99e-6
    assert np.count_nonzero(asleep) < 2000
    assert np.max(np.abs(model_asleep["v(lo_p)"][asleep])) < 1e-3


def test_verilog_a_model_wakes_at_its_frequency(model_asleep):
    law = _alone_law()
    f = frequency(model_asleep["time"], model_asleep["v(lo_p)"], 0.6, 1.08e-6, 1.0995e-6, min_swing=0.6) / 1e6
    assert f == pytest.approx(model.frequency_mhz(law, 4, 0.6), rel=5e-4)


def test_case_law_covers_every_frequency_key():
    assert set(_alone_law()) == set(model.KEYS)


def test_verilog_a_model_follows_the_law(model_alone):
    law = _alone_law()
    for point, f in model_alone["fine"].items():
        assert f == pytest.approx(model.frequency_mhz(law, *point), rel=5e-4), point


def test_verilog_a_model_holds_its_frequency_at_a_1ns_step(model_alone):
    for point, f in model_alone["coarse"].items():
        assert f == pytest.approx(model_alone["fine"][point], rel=5e-4), point
