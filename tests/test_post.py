# ----------------------------------------------------------------------------
# test_post.py: end-to-end tests of the bench figure command
# ----------------------------------------------------------------------------

import io
import os
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))

from test_measure import F_LO, notched, spiked, square, uneven_time  # noqa: E402
from test_rawfile import raw_text, write_raw        # noqa: E402

from llapso import post                             # noqa: E402
from llapso.measure import crossings                # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.2


# ============================================================================
# Synthetic bench records
# ============================================================================

def record(t, vectors, plotname="Transient Analysis"):
    names = list(vectors)
    variables = [("time", "time")] + [
        (name, "current" if name.startswith("i(") else "voltage") for name in names]
    table = np.column_stack([t] + [vectors[name] for name in names])
    return {"plotname": plotname, "variables": variables, "table": table}


def enable(t, at):
    return VDD * np.clip((t - at) / 100e-12, 0.0, 1.0)


def column(data, name):
    return 1 + [variable for variable, _ in data["variables"][1:]].index(name)


def replace(data, name, shape):
    # shape maps the time axis and the old vector to the new vector
    t = data["table"][:, 0]
    index = column(data, name)
    data["table"][:, index] = shape(t, data["table"][:, index].copy())
    return data


def scaled(data, factor):
    # every voltage scaled, as for a record at another supply
    for index, (_, kind) in enumerate(data["variables"][1:], start=1):
        if kind == "voltage":
            data["table"][:, index] *= factor
    return data


def ripple(t, level=VDD / 2, amplitude=1e-3, f=F_LO):
    return level + amplitude * np.sin(2 * np.pi * f * t)


def resample(data, t):
    table = data["table"]
    columns = [np.interp(t, table[:, 0], table[:, index]) for index in range(1, table.shape[1])]
    return dict(data, table=np.column_stack([t] + columns))


def carrier_record(f=F_LO, skew=10e-12, tau=5e-9, drop=(), wander=0.0):
    # wander: peak frequency deviation, as a share of f, over a 25 ns period
    t = uneven_time(150e-9, step=4e-12)
    t_enable = 5.05e-9
    envelope = 1.0 - np.exp(-np.clip(t - t_enable, 0.0, None) / tau)
    cycles = (t - t_enable) * f + wander * f * 25e-9 / (2 * np.pi) * np.sin(2 * np.pi * t / 25e-9)
    lo_p = VDD / 2 * (1.0 + envelope * (2 * square(cycles, 0.5) - 1))
    lo_n = VDD / 2 * (1.0 + envelope * (2 * square(cycles - 0.5 - skew * f, 0.5) - 1))
    vectors = {
        "v(en)":   enable(t, 5e-9),
        "v(lo_p)": lo_p,
        "v(lo_n)": lo_n,
        "v(vdd)":  np.full_like(t, VDD),
        "i(vsup)": -1.5e-3 - 0.3e-3 * np.sin(2 * np.pi * f * t),
    }
    return record(t, {name: vector for name, vector in vectors.items() if name not in drop})


def segment_record(settings, length=40e-9):
    # settings: (code, vcnt, f) for each segment, with 0.5 ns ramps
    t = uneven_time(length * len(settings), step=4e-12)
    edges = length * np.arange(len(settings) + 1)

    def pwl(levels):
        times, values = [0.0], [levels[0]]
        for k in range(1, len(levels)):
            times += [edges[k], edges[k] + 0.5e-9]
            values += [levels[k - 1], levels[k]]
        return np.interp(t, times + [edges[-1]], values + [levels[-1]])

    slot = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(settings) - 1)
    f = np.array([setting[2] for setting in settings])[slot]
    cycles = np.concatenate(([0.0], np.cumsum(f[1:] * np.diff(t))))
    vectors = {
        "v(en)":       enable(t, 1e-9),
        "v(lo_p)":     VDD * square(cycles, 0.5),
        "v(lo_n)":     VDD * square(cycles - 0.5, 0.5),
        "v(vdd)":      np.full_like(t, VDD),
        "i(vsup)":     np.full_like(t, -1.5e-3),
        "v(vcnt_set)": pwl([setting[1] for setting in settings]),
    }
    for bit in range(3):
        vectors[f"v(trim{bit}_set)"] = pwl([VDD * (code >> bit & 1) for code, _, _ in settings])
    return record(t, vectors)


RANGE_SETTINGS = [(0, 0.9, 990e6), (7, 0.3, 850e6), (0, 0.3, 1010e6), (7, 0.9, 830e6)]


def powerdown_record(t=None):
    t = uneven_time(100e-9, step=20e-12) if t is None else t
    zero = np.zeros_like(t)
    return record(t, {
        "v(en)":   zero,
        "v(lo_p)": zero,
        "v(lo_n)": zero,
        "v(vdd)":  np.full_like(t, VDD),
        "i(vsup)": -0.4e-6 - 0.05e-6 * np.cos(2 * np.pi * t / 7e-9),
    })


# ============================================================================
# Running the command
# ============================================================================

def run_post(*arguments, cwd, signoff_dir=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "llapso.post", *map(str, arguments)],
                          cwd=cwd, env=env, capture_output=True, text=True, timeout=60)


class Run(NamedTuple):
    returncode: int
    stdout:     str
    stderr:     str


def run_in_process(bench, plots, tmp_path):
    path = write_raw(tmp_path / f"{bench}.raw", plots)
    stdout, stderr = io.StringIO(), io.StringIO()
    with redirect_stdout(stdout), redirect_stderr(stderr):
        code = post.main([bench, str(path)])
    return Run(code, stdout.getvalue(), stderr.getvalue())


def parse(run):
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    lines = []
    for line in run.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name and " " not in name, line
        lines.append((name, float(value)))
    return lines


def check_fails(run, *words):
    assert run.returncode == 1
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1
    for word in words:
        assert word in run.stderr


# ============================================================================
# Figures
# ============================================================================

def test_carrier(tmp_path):
    path = write_raw(tmp_path / "carrier.raw", [carrier_record()])
    lines = parse(run_post("carrier", path, cwd=tmp_path))
    figures = dict(lines)

    assert [name for name, _ in lines] == [
        "freq_mhz", "swing_pct", "swing_pct", "duty_pct", "duty_pct",
        "settle_ns", "phase_error_deg", "phase_centres_deg", "idd_ma"]
    assert figures["freq_mhz"] == pytest.approx(870.0, abs=0.01)
    for name, value in lines:
        if name == "swing_pct":
            assert value == pytest.approx(100.0, abs=0.1)
        if name == "duty_pct":
            assert value == pytest.approx(50.0, abs=0.05)

    # Envelope time constant 5 ns, so 90 % after 5 ns times ln 10. The
    # figure is the start of a whole cycle, and this record puts that point
    # 0.02 periods after one.
    assert figures["settle_ns"] == pytest.approx(5 * np.log(10), rel=0.02)
    assert figures["phase_error_deg"] == pytest.approx(3.132, abs=0.01)
    assert figures["phase_centres_deg"] == pytest.approx(3.132, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(1.5, rel=0.01)


def test_carrier_prints_magnitude_for_a_leading_output(tmp_path):
    path = write_raw(tmp_path / "carrier.raw", [carrier_record(skew=-20e-12)])
    figures = dict(parse(run_post("carrier", path, cwd=tmp_path)))
    assert figures["phase_error_deg"] == pytest.approx(6.264, abs=0.01)
    assert figures["phase_centres_deg"] == pytest.approx(6.264, abs=0.01)


def test_carrier_stopped_loop_fails(tmp_path):
    # LO_P stops high at 60 ns, as with an output clamped by its kick switch
    data = replace(carrier_record(), "v(lo_p)", lambda t, v: np.where(t > 60e-9, VDD, v))
    path = write_raw(tmp_path / "carrier.raw", [data])
    check_fails(run_post("carrier", path, cwd=tmp_path),
                "v(lo_p) frequency: 110 to 150 ns: 0 whole cycles, at least 5 are needed")


def test_carrier_one_late_edge_fails(tmp_path):
    data = carrier_record()
    t = data["table"][:, 0]
    # one edge inside the window is neither a frequency nor a stopped loop
    column = 1 + [name for name, _ in data["variables"][1:]].index("v(lo_p)")
    data["table"][t > 60e-9, column] = np.where(t[t > 60e-9] > 130e-9, VDD, 0.0)
    path = write_raw(tmp_path / "carrier.raw", [data])
    check_fails(run_post("carrier", path, cwd=tmp_path),
                "v(lo_p) frequency: 110 to 150 ns: 0 whole cycles, at least 5 are needed")


def test_range_with_frequency_falling_with_vcnt(tmp_path):
    path = write_raw(tmp_path / "range.raw", [segment_record(RANGE_SETTINGS)])
    lines = parse(run_post("range", path, cwd=tmp_path))
    figures = dict(lines)

    assert figures["f_low_mhz"] == pytest.approx(830.0, abs=0.02)
    assert figures["f_high_mhz"] == pytest.approx(1010.0, abs=0.02)
    assert figures["slope_code7"] == -1
    assert figures["slope_code0"] == -1
    assert figures["f_code7_vcnt0p3_mhz"] == pytest.approx(850.0, abs=0.02)
    assert figures["f_code0_vcnt0p9_mhz"] == pytest.approx(990.0, abs=0.02)
    assert len(lines) == 8


def test_overlap(tmp_path):
    settings = [(4, 0.3, 850e6), (3, 0.9, 960e6), (3, 0.3, 900e6), (4, 0.9, 910e6)]
    path = write_raw(tmp_path / "overlap.raw", [segment_record(settings)])
    figures = dict(parse(run_post("overlap", path, cwd=tmp_path)))

    assert figures["overlap_mhz"] == pytest.approx(10.0, abs=0.02)
    assert figures["slope_code_low"] == 1
    assert figures["slope_code_high"] == 1
    assert figures["f_code3_vcnt0p9_mhz"] == pytest.approx(960.0, abs=0.02)
    assert figures["f_code4_vcnt0p3_mhz"] == pytest.approx(850.0, abs=0.02)


def test_powerdown_from_signoff_dir(tmp_path):
    write_raw(tmp_path / "powerdown.raw", [powerdown_record()])
    figures = dict(parse(run_post("powerdown", cwd=ROOT, signoff_dir=tmp_path)))
    assert figures == {"idd_ua": pytest.approx(0.4, abs=0.01)}


def test_tempco(tmp_path):
    plots = [carrier_record(f=870e6), carrier_record(f=850e6)]
    write_raw(tmp_path / "tempco.raw", plots)
    figures = dict(parse(run_post("tempco", cwd=tmp_path)))

    assert figures["f_0c_mhz"] == pytest.approx(870.0, abs=0.01)
    assert figures["f_70c_mhz"] == pytest.approx(850.0, abs=0.01)
    assert figures["drift_pct"] == pytest.approx(100 * 20 / 860, abs=0.005)


# ============================================================================
# Dead, decaying, flat and short carriers
# ============================================================================

def test_carrier_at_55_percent_swing_reads_its_figures(tmp_path):
    # The floor is half of VDD, so a carrier this small still has figures,
    # and the swing row judges it.
    data = carrier_record()
    for name in ("v(lo_p)", "v(lo_n)"):
        replace(data, name, lambda t, v: VDD / 2 + 0.55 * (v - VDD / 2))
    figures = parse(run_in_process("carrier", [data], tmp_path))
    assert figures[:5] == [("freq_mhz", pytest.approx(870.0, abs=0.01)),
                           ("swing_pct", pytest.approx(55.0, abs=0.1)),
                           ("swing_pct", pytest.approx(55.0, abs=0.1)),
                           ("duty_pct", pytest.approx(50.0, abs=0.05)),
                           ("duty_pct", pytest.approx(50.0, abs=0.05))]
    assert dict(figures)["settle_ns"] == pytest.approx(5 * np.log(10), rel=0.02)


def test_dead_carrier_at_mid_rail_fails(tmp_path):
    # both outputs at mid-rail with 1 mV of ripple at 870 MHz
    data = carrier_record()
    for name in ("v(lo_p)", "v(lo_n)"):
        replace(data, name, lambda t, v: ripple(t))
    check_fails(run_in_process("carrier", [data], tmp_path),
                "v(lo_p) frequency: 110 to 150 ns: the smallest cycle swings",
                "mV peak to peak, below the floor of 600 mV")


def test_flat_carrier_fails(tmp_path):
    data = carrier_record()
    for name in ("v(lo_p)", "v(lo_n)"):
        replace(data, name, lambda t, v: np.full_like(t, VDD / 2))
    check_fails(run_in_process("carrier", [data], tmp_path),
                "v(lo_p) frequency: no rising crossing of 0.6")


def test_decaying_carrier_fails(tmp_path):
    # Every cycle stays above the floor, but the swing falls from 1.2 to
    # 0.66 V, so the first and last 8 of the 34 cycles average 1.13 and 0.73 V.
    def fade(t, v):
        return VDD / 2 + np.interp(t, [110e-9, 150e-9], [1.0, 0.55]) * (v - VDD / 2)

    data = carrier_record()
    for name in ("v(lo_p)", "v(lo_n)"):
        replace(data, name, fade)
    check_fails(run_in_process("carrier", [data], tmp_path),
                "v(lo_p) frequency: 110 to 150 ns: the swing decays from 113", " to 72")


def test_two_point_carrier_fails(tmp_path):
    t = np.array([0.0, 150e-9])
    data = record(t, {"v(en)": np.array([0.0, VDD]), "v(lo_p)": np.zeros(2),
                      "v(lo_n)": np.full(2, VDD), "v(vdd)": np.full(2, VDD),
                      "i(vsup)": np.full(2, -0.32e-3)})
    check_fails(run_in_process("carrier", [data], tmp_path),
                "v(vdd) has too few points for an average from 110 to 150 ns (1, at least 20)")


def test_carrier_with_four_cycles_fails(tmp_path):
    check_fails(run_in_process("carrier", [carrier_record(f=120e6)], tmp_path),
                "v(lo_p) frequency: 110 to 150 ns: 4 whole cycles, at least 5 are needed")


def test_coarse_carrier_fails(tmp_path):
    # 100 ps steps leave 11 or 12 points in each 1.15 ns cycle
    data = resample(carrier_record(), np.arange(0.0, 150.01e-9, 100e-12))
    check_fails(run_in_process("carrier", [data], tmp_path),
                "v(lo_p) frequency: 110 to 150 ns: a cycle holds 1",
                "points, at least 20 are needed")


def test_dead_lo_n_fails_its_duty_cycle(tmp_path):
    data = replace(carrier_record(), "v(lo_n)", lambda t, v: ripple(t))
    check_fails(run_in_process("carrier", [data], tmp_path),
                "v(lo_n) duty cycle: 110 to 150 ns: the smallest cycle swings",
                "below the floor of 600 mV")


def test_stuck_output_fails(tmp_path):
    plot = carrier_record()
    plot["table"][:, 3] = 0.0
    path = write_raw(tmp_path / "carrier.raw", [plot])
    check_fails(run_post("carrier", path, cwd=tmp_path), str(path),
                "v(lo_n) duty cycle: no rising crossing of 0.6")


def test_outputs_in_phase_fail_the_settling_time(tmp_path):
    data = carrier_record()
    data["table"][:, column(data, "v(lo_n)")] = data["table"][:, column(data, "v(lo_p)")]
    check_fails(run_in_process("carrier", [data], tmp_path),
                "settling time: the output pair does not oscillate after enable")


def test_wandering_carrier_fails_the_settling_time(tmp_path):
    check_fails(run_in_process("carrier", [carrier_record(wander=0.03)], tmp_path),
                "settling time: the output pair does not settle before the final window")


# ============================================================================
# Glitches, slow start-ups and a dead LO_N
# ============================================================================

def in_low_half(data, name, after, share=0.5):
    # a time inside the first low half-cycle of a vector after a given time
    t = data["table"][:, 0]
    v = data["table"][:, column(data, name)]
    falling = crossings(t, v, VDD / 2, "falling")
    rising = crossings(t, v, VDD / 2, "rising")
    start = falling[falling > after][0]
    return start + share * (rising[rising > start][0] - start)


@pytest.mark.parametrize("name, words", [
    ("v(lo_p)", "v(lo_p) frequency: 110 to 150 ns: the cycle from"),
    ("v(lo_n)", "v(lo_n) duty cycle: 110 to 150 ns: the cycle from")])
def test_carrier_with_a_spike_fails(tmp_path, name, words):
    data = carrier_record()
    at = in_low_half(data, name, 130e-9)
    replace(data, name, lambda t, v: spiked(t, v, at, high=VDD))
    check_fails(run_in_process("carrier", [data], tmp_path), words, "from the median period of 1149 ps")


@pytest.mark.parametrize("name, words", [
    ("v(lo_p)", "v(lo_p) frequency: 110 to 150 ns: the cycle from"),
    ("v(lo_n)", "v(lo_n) duty cycle: 110 to 150 ns: the cycle from")])
def test_carrier_with_a_notch_after_each_rising_edge_fails(tmp_path, name, words):
    data = carrier_record()
    delay = 5.05e-9 + (0.5 + 10e-12 * F_LO) / F_LO * (name == "v(lo_n)")
    replace(data, name, lambda t, v: notched(t, v, delay=delay))
    check_fails(run_in_process("carrier", [data], tmp_path), words, "% from the median period of")


@pytest.mark.parametrize("tau", [30e-9, 35e-9, 40e-9, 45e-9, 50e-9, 60e-9])
def test_carrier_refuses_a_start_up_still_growing(tmp_path, tau):
    # From 40 ns on these read 81.6, 86.2, 90.8 and 97.7 ns before the
    # growth limit, against 92.1 to 138.2 ns. The bounds are those of the
    # settling time's own test: the mean over the final 20 ns lies a share d
    # short of the asymptote, so the figure reads tau ln(1 + 9 d) early,
    # within a period.
    run = run_in_process("carrier", [carrier_record(tau=tau)], tmp_path)
    if tau >= 40e-9:
        check_fails(run, "settling time: the output pair in the final 20 ns: the swing still grows from")
        return
    true = tau * np.log(10)
    short = tau * np.log(1 + 9 * np.exp(-(140e-9 - 5.05e-9) / tau))
    settle = dict(parse(run))["settle_ns"] * 1e-9
    assert settle == pytest.approx(true - short, abs=1.0 / F_LO)
    assert settle < true


def test_carrier_with_lo_n_at_mid_rail_fails(tmp_path, monkeypatch):
    # LO_P swings 5 % beyond the rails, so the pair alone passes its floor
    def record(dead):
        data = replace(carrier_record(), "v(lo_p)", lambda t, v: VDD / 2 + 1.05 * (v - VDD / 2))
        return replace(data, "v(lo_n)", lambda t, v: dead(t))

    flat = record(lambda t: np.full_like(t, VDD / 2))
    check_fails(run_in_process("carrier", [flat], tmp_path), "v(lo_n) duty cycle: no rising crossing of 0.6")

    # the settling time holds LO_N to its floor by itself
    monkeypatch.setattr(post, "duty_cycle", lambda *arguments, **keywords: 50.0)
    check_fails(run_in_process("carrier", [flat], tmp_path),
                "settling time: v_n in the final 20 ns: no rising crossing of 0.6")
    check_fails(run_in_process("carrier", [record(ripple)], tmp_path),
                "settling time: v_n in the final 20 ns: the smallest cycle swings",
                "below the floor of 600 mV")


# ============================================================================
# Common failures
# ============================================================================

def test_truncated_file_fails(tmp_path):
    blob = raw_text([carrier_record()])
    path = tmp_path / "carrier.raw"
    path.write_bytes(blob[:len(blob) // 2 + 3])
    check_fails(run_post("carrier", path, cwd=tmp_path), str(path), "cut short")


def test_missing_vector_fails(tmp_path):
    path = write_raw(tmp_path / "carrier.raw", [carrier_record(drop=("i(vsup)",))])
    check_fails(run_post("carrier", path, cwd=tmp_path), "i(vsup)")


def test_two_transients_for_one_bench_fail(tmp_path):
    check_fails(run_in_process("carrier", [carrier_record(), carrier_record()], tmp_path),
                "holds 2 transient plots, 1 expected")


def test_supply_that_is_not_up_fails(tmp_path):
    data = replace(carrier_record(), "v(vdd)", lambda t, v: np.full_like(t, 0.3))
    check_fails(run_in_process("carrier", [data], tmp_path),
                "v(vdd) averages 0.3 V, the supply is not up")

    # the whole record at 0.55 V still reads, at 0.45 V it does not
    figures = dict(parse(run_in_process("carrier", [scaled(carrier_record(), 0.55 / VDD)],
                                        tmp_path)))
    assert figures["freq_mhz"] == pytest.approx(870.0, abs=0.01)
    check_fails(run_in_process("carrier", [scaled(carrier_record(), 0.45 / VDD)], tmp_path),
                "v(vdd) averages 0.45 V, the supply is not up")


def test_enable_that_never_rises_fails(tmp_path):
    plot = carrier_record()
    plot["table"][:, 1] = 0.0
    path = write_raw(tmp_path / "carrier.raw", [plot])
    check_fails(run_post("carrier", path, cwd=tmp_path), "v(en) never rises")


def test_enable_that_rises_twice_fails(tmp_path):
    data = replace(carrier_record(), "v(en)",
                   lambda t, v: enable(t, 5e-9) - enable(t, 20e-9) + enable(t, 30e-9))
    check_fails(run_in_process("carrier", [data], tmp_path), "v(en) rises 2 times, once expected")


def test_enable_inside_the_window_fails(tmp_path):
    data = replace(carrier_record(), "v(en)", lambda t, v: enable(t, 120e-9))
    check_fails(run_in_process("carrier", [data], tmp_path), "v(en) rises inside the last 40 ns")


def test_record_shorter_than_the_window_fails(tmp_path):
    data = carrier_record()
    data["table"] = data["table"][data["table"][:, 0] <= 30e-9]
    check_fails(run_in_process("carrier", [data], tmp_path), "record is shorter than 40 ns")


def test_unknown_bench_and_absent_file_fail(tmp_path):
    check_fails(run_post("jitter", tmp_path / "jitter.raw", cwd=tmp_path),
                "unknown bench 'jitter' (known: carrier, carrier_inband, carrier_calen, band_edge, startup_code0, stage_op,")
    check_fails(run_post("carrier", cwd=tmp_path), "carrier.raw: cannot be read")


def test_figure_that_is_not_finite_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(post.BENCHES, "carrier", lambda plots: [("freq_mhz", float("nan"))])
    check_fails(run_in_process("carrier", [carrier_record()], tmp_path),
                "freq_mhz is not a finite number")


def test_usage():
    stderr = io.StringIO()
    with redirect_stderr(stderr):
        assert post.main([]) == 2
        assert post.main(["carrier", "a.raw", "b.raw"]) == 2
    assert stderr.getvalue() == "usage: python -m llapso.post BENCH [RAWFILE]\n" * 2


# ============================================================================
# Range and overlap failures
# ============================================================================

def test_range_with_a_missing_segment_fails(tmp_path):
    path = write_raw(tmp_path / "range.raw", [segment_record(RANGE_SETTINGS[:3])])
    check_fails(run_post("range", path, cwd=tmp_path), "holds 3 control segments, 4 expected")


def test_controls_that_never_hold_fail(tmp_path):
    data = replace(segment_record(RANGE_SETTINGS), "v(vcnt_set)",
                   lambda t, v: 0.6 + 0.3 * np.sin(2 * np.pi * t / 10e-9))
    check_fails(run_in_process("range", [data], tmp_path),
                "the controls are never constant for a whole segment")


@pytest.mark.parametrize("level", [0.0, 0.45])
def test_segment_with_enable_low_fails(tmp_path, level):
    data = replace(segment_record(RANGE_SETTINGS), "v(en)", lambda t, v: np.full_like(t, level))
    check_fails(run_in_process("range", [data], tmp_path), "segment at 0.0 ns: EN is low")


@pytest.mark.parametrize("vcnt", [0.6, 0.87])
def test_segment_at_mid_vcnt_fails(tmp_path, vcnt):
    settings = [(0, vcnt, 990e6)] + RANGE_SETTINGS[1:]
    check_fails(run_in_process("range", [segment_record(settings)], tmp_path),
                f"segment at 0.0 ns: Vcnt {vcnt:.3f} V is at neither end of 0.3 to 0.9 V")


def test_segment_within_25_mv_of_an_end_reads(tmp_path):
    settings = [(0, 0.88, 990e6)] + RANGE_SETTINGS[1:]
    figures = dict(parse(run_in_process("range", [segment_record(settings)], tmp_path)))
    assert figures["f_code0_vcnt0p9_mhz"] == pytest.approx(990.0, abs=0.02)


@pytest.mark.parametrize("level", [0.35, 0.6, 0.85])
def test_segment_with_a_trim_bit_off_its_levels_fails(tmp_path, level):
    data = replace(segment_record(RANGE_SETTINGS), "v(trim1_set)",
                   lambda t, v: np.full_like(t, level))
    check_fails(run_in_process("range", [data], tmp_path),
                f"segment at 0.0 ns: trim bit 1 sits at {level:.3f} V, no logic level")


def test_setting_given_twice_fails(tmp_path):
    settings = [(0, 0.9, 990e6), (7, 0.3, 850e6), (0, 0.9, 990e6), (7, 0.9, 830e6)]
    check_fails(run_in_process("range", [segment_record(settings)], tmp_path),
                "segment at 80.5 ns: code 0 at Vcnt 0.9 V is set twice")


def test_dead_segment_fails(tmp_path):
    data = replace(segment_record(RANGE_SETTINGS), "v(lo_p)",
                   lambda t, v: np.where((t > 40e-9) & (t < 80e-9), ripple(t), v))
    check_fails(run_in_process("range", [data], tmp_path),
                "segment at 40.5 ns, v(lo_p) frequency: ",
                "the smallest cycle swings", "below the floor of 600 mV")


def test_spike_in_one_segment_fails(tmp_path):
    # one spike in the code 7, 0.3 V segment, which read 920.8 MHz against 850
    data = segment_record(RANGE_SETTINGS)
    at = in_low_half(data, "v(lo_p)", 70e-9)
    replace(data, "v(lo_p)", lambda t, v: spiked(t, v, at, high=VDD))
    check_fails(run_in_process("range", [data], tmp_path),
                "segment at 40.5 ns, v(lo_p) frequency: 65 to 80 ns: the cycle from",
                "from the median period of 1176 ps")


def test_segment_read_over_its_last_15_ns_only(tmp_path):
    # code 7 at 0.3 V runs 5 % fast for its first 40 ns, as while settling
    settings = [RANGE_SETTINGS[0], (7, 0.3, 892.5e6), (7, 0.3, 850e6)] + RANGE_SETTINGS[2:]
    figures = dict(parse(run_in_process("range", [segment_record(settings)], tmp_path)))
    assert figures["f_code7_vcnt0p3_mhz"] == pytest.approx(850.0, abs=0.02)
    assert figures["f_low_mhz"] == pytest.approx(830.0, abs=0.02)


def test_segment_shorter_than_its_window_and_settling_fails(tmp_path):
    data = segment_record(RANGE_SETTINGS, length=20e-9)
    check_fails(run_in_process("range", [data], tmp_path),
                "segment at 0.0 ns: segment of 20.0 ns leaves no time to settle before its 15 ns window")


def test_spike_in_one_overlap_segment_fails(tmp_path):
    settings = [(4, 0.3, 850e6), (3, 0.9, 960e6), (3, 0.3, 900e6), (4, 0.9, 910e6)]
    data = segment_record(settings)
    at = in_low_half(data, "v(lo_p)", 150e-9, share=0.8)
    replace(data, "v(lo_p)", lambda t, v: spiked(t, v, at, high=VDD))
    check_fails(run_in_process("overlap", [data], tmp_path),
                "segment at 120.5 ns, v(lo_p) frequency: 145 to 160 ns: the cycle from",
                "from the median period of 1099 ps")


def test_range_without_code_0_at_0p9_fails(tmp_path):
    settings = [(7, 0.3, 850e6), (7, 0.9, 830e6), (0, 0.3, 1010e6), (1, 0.9, 990e6)]
    check_fails(run_in_process("range", [segment_record(settings)], tmp_path),
                "no segment at code 0 and Vcnt 0.9 V")


def test_overlap_of_codes_two_apart_fails(tmp_path):
    settings = [(3, 0.3, 900e6), (3, 0.9, 960e6), (5, 0.3, 850e6), (5, 0.9, 910e6)]
    check_fails(run_in_process("overlap", [segment_record(settings)], tmp_path),
                "codes [3, 5] are not one adjacent pair")


# ============================================================================
# Power-down and temperature failures
# ============================================================================

def test_powerdown_needs_points_in_its_window(tmp_path):
    # 1 ns steps leave 31 points in the last 30 ns, 2 ns steps leave 16
    def steps(step):
        return np.concatenate(([0.0], np.arange(0.5e-9, 100e-9, step), [100e-9]))

    fine = powerdown_record(steps(1e-9))
    assert dict(parse(run_in_process("powerdown", [fine], tmp_path))) == {
        "idd_ua": pytest.approx(0.4, abs=0.02)}
    coarse = powerdown_record(steps(2e-9))
    check_fails(run_in_process("powerdown", [coarse], tmp_path),
                "v(vdd) has too few points for an average from 70 to 100 ns (16, at least 20)")


@pytest.mark.parametrize("points", [19, 20])
def test_powerdown_needs_20_points(tmp_path, points):
    t = np.concatenate(([0.0, 50e-9], np.linspace(71e-9, 100e-9, points)))
    run = run_in_process("powerdown", [powerdown_record(t)], tmp_path)
    if points < 20:
        check_fails(run, "v(vdd) has too few points for an average from 70 to 100 ns (19, at least 20)")
    else:
        assert dict(parse(run)) == {"idd_ua": pytest.approx(0.4, abs=0.05)}


def test_two_point_powerdown_fails(tmp_path):
    check_fails(run_in_process("powerdown", [powerdown_record(np.array([0.0, 100e-9]))], tmp_path),
                "v(vdd) has too few points for an average from 70 to 100 ns (1, at least 20)")


def test_short_powerdown_fails(tmp_path):
    check_fails(run_in_process("powerdown", [powerdown_record(uneven_time(20e-9))], tmp_path),
                "record is shorter than 30 ns")


def test_tempco_with_one_plot_fails(tmp_path):
    path = write_raw(tmp_path / "tempco.raw", [carrier_record()])
    check_fails(run_post("tempco", path, cwd=tmp_path), "holds 1 transient plots, 2 expected")


@pytest.mark.parametrize("dead, label", [(0, "0 C record"), (1, "70 C record")])
def test_tempco_with_a_dead_record_fails(tmp_path, dead, label):
    plots = [carrier_record(f=870e6), carrier_record(f=850e6)]
    replace(plots[dead], "v(lo_p)", lambda t, v: ripple(t))
    check_fails(run_in_process("tempco", plots, tmp_path),
                f"{label}: v(lo_p) frequency: 110 to 150 ns: the smallest cycle swings")


# ============================================================================
# Restart
# ============================================================================

def restart_record(sleep_current=0.3e-6, tau=5e-9, second=185e-9):
    # In sleep, 5 uA of discharge dies away in 5 ns after EN falls, and the
    # 20 uA reference is back 20 ns before the second burst.
    t = uneven_time(330e-9, step=4e-12)
    gate = (enable(t, 5e-9) - enable(t, 85e-9) + enable(t, second))
    awake = gate > VDD / 2
    later = t >= second
    since = np.where(later, t - second - 0.05e-9, t - 5.05e-9)
    envelope = np.where(awake, 1.0 - np.exp(-np.clip(since, 0.0, None) / tau), 0.0)
    cycles = since * F_LO
    lo_p = VDD / 2 * (1.0 + envelope * (2 * square(cycles, 0.5) - 1))
    lo_n = VDD / 2 * (1.0 + envelope * (2 * square(cycles - 0.5, 0.5) - 1))
    asleep = (sleep_current + 5e-6 * np.exp(-np.clip(t - 85.05e-9, 0.0, None) / 5e-9)
              + np.where(t > second - 20e-9, 20e-6, 0.0))
    current = np.where(awake, -1.5e-3, -asleep)
    return record(t, {
        "v(en)":   gate,
        "v(lo_p)": np.where(awake, lo_p, 0.0),
        "v(lo_n)": np.where(awake, lo_n, 0.0),
        "v(vdd)":  np.full_like(t, VDD),
        "i(vsup)": current,
    })


@pytest.mark.parametrize("tau", [5e-9, 20e-9])
def test_restart(tmp_path, tau):
    # The 90 % point, tau ln 10, falls 0.02 (5 ns) and 0.07 (20 ns) periods
    # after the start of a whole cycle, which is what the figure reads.
    path = write_raw(tmp_path / "restart.raw", [restart_record(tau=tau)])
    figures = dict(parse(run_post("restart", path, cwd=tmp_path)))
    assert figures["idd_sleep_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["freq2_mhz"] == pytest.approx(F_LO / 1e6, rel=1e-4)
    assert figures["settle2_ns"] == pytest.approx(tau * np.log(10) * 1e9, rel=0.02)


def test_restart_with_one_burst_fails(tmp_path):
    path = write_raw(tmp_path / "restart.raw", [carrier_record()])
    check_fails(run_post("restart", path, cwd=tmp_path), "v(en) must rise, fall and rise again")


@pytest.mark.parametrize("gate", [
    lambda t: enable(t, 5e-9) - enable(t, 85e-9),
    lambda t: enable(t, 5e-9) - enable(t, 85e-9) + enable(t, 185e-9) - enable(t, 200e-9)
    + enable(t, 210e-9),
])
def test_restart_with_a_wrong_enable_sequence_fails(tmp_path, gate):
    data = replace(restart_record(), "v(en)", lambda t, v: gate(t))
    check_fails(run_in_process("restart", [data], tmp_path), "v(en) must rise, fall and rise again")


def test_restart_without_enable_fails(tmp_path):
    data = replace(restart_record(), "v(en)", lambda t, v: np.zeros_like(t))
    check_fails(run_in_process("restart", [data], tmp_path), "v(en) must rise, fall and rise again")


def test_restart_with_a_short_sleep_fails(tmp_path):
    check_fails(run_in_process("restart", [restart_record(second=120e-9)], tmp_path),
                "sleep between the bursts is too short to measure")


def test_dead_second_start_fails(tmp_path):
    data = restart_record()
    for name, sign in (("v(lo_p)", 1), ("v(lo_n)", -1)):
        replace(data, name, lambda t, v: np.where(t > 185e-9, ripple(t, amplitude=sign * 1e-3), v))
    check_fails(run_in_process("restart", [data], tmp_path),
                "second start: the output pair in the final 20 ns: the smallest cycle swings",
                "below the floor of 1200 mV")


def test_weak_lo_p_after_restart_fails(tmp_path):
    # the pair still swings 1.6 V, but LO_P alone only 0.4 V
    data = replace(restart_record(), "v(lo_p)",
                   lambda t, v: np.where(t > 185e-9, VDD / 2 + (v - VDD / 2) / 3, v))
    check_fails(run_in_process("restart", [data], tmp_path),
                "second start: v_p in the final 20 ns: the smallest cycle swings 400 mV")


@pytest.mark.parametrize("name, label", [("v(lo_n)", "v_n"), ("v(lo_p)", "v_p")])
def test_restart_with_one_output_at_mid_rail_fails(tmp_path, name, label):
    # With LO_N at VDD / 2 after the second EN this read 11.49 ns and 870 MHz.
    # The live output swings 5 % beyond the rails, as the real outputs do,
    # so the pair alone passes its floor.
    live = "v(lo_p)" if name == "v(lo_n)" else "v(lo_n)"

    def record(dead):
        data = replace(restart_record(), live, lambda t, v: VDD / 2 + 1.05 * (v - VDD / 2))
        return replace(data, name, lambda t, v: np.where(t > 185e-9, dead(t), v))

    check_fails(run_in_process("restart", [record(lambda t: np.full_like(t, VDD / 2))], tmp_path),
                f"second start: {label} in the final 20 ns: no rising crossing of 0.6")
    check_fails(run_in_process("restart", [record(ripple)], tmp_path),
                f"second start: {label} in the final 20 ns: the smallest cycle swings 2",
                "mV peak to peak, below the floor of 600 mV")


def test_restart_with_a_spike_on_lo_n_fails(tmp_path):
    # the spike stops short of LO_P, so the pair does not cross
    data = restart_record()
    at = in_low_half(data, "v(lo_n)", 320e-9)
    replace(data, "v(lo_n)", lambda t, v: spiked(t, v, at, high=0.9 * VDD))
    check_fails(run_in_process("restart", [data], tmp_path),
                "second start: v_n in the final 20 ns: the cycle from 32",
                "-75 % from the median period of 1149 ps")


# ============================================================================
# Noise
# ============================================================================

LINE_STEPS  = np.array([[10e-3, 2e-3, -1e-3], [1e-3, 8e-3, 0.5e-3], [0.5e-3, 1e-3, 9e-3]])
LINE_GAINS  = np.array([1400e6, 1100e6, -660e6])
LINE_NOISE  = np.array([25e-9, 50e-9, 60e-9])
LINE_CORREL = {(0, 1): 0.5, (0, 2): -0.3, (1, 2): 0.2}
NODE_Z      = 1000.0
# device: output noise at XA and at XB, V/rtHz
DEVICES     = {"m.xa1": (4e-9, 1e-9), "m.xb1": (1e-9, 4e-9), "m.xa2": (3e-9, 2e-9)}


def line_covariance_matrix():
    matrix = np.diag(LINE_NOISE ** 2)
    for (a, b), rho in LINE_CORREL.items():
        matrix[a, b] = matrix[b, a] = rho * LINE_NOISE[a] * LINE_NOISE[b]
    return matrix


def noise_spectrum(f, vectors):
    names = list(vectors)
    return {"plotname": "Noise Spectral Density Curves",
            "variables": [("frequency", "frequency")] + [(name, "voltage-density") for name in names],
            "table": np.column_stack([f] + [np.full_like(f, vectors[name]) for name in names])}


def noise_records(gamma=0.8, charge=1e-15, q_max=50e-15, times=None, amplitude=0.3,
                  sweep=(700e6, 1100e6), devices=DEVICES, steps=LINE_STEPS):
    # quiet: 164 ns with the three line pushes after 95 ns; disturbed: 92 ns
    t = uneven_time(164e-9, step=2e-12)
    times = 45e-9 + 5.37e-9 * np.arange(8) if times is None else times
    shifts = steps @ LINE_GAINS
    bounds = [95e-9, 118e-9, 141e-9, 164e-9]
    push = np.clip(np.searchsorted(bounds, t, side="right"), 0, 3)
    f = F_LO + np.concatenate(([0.0], shifts))[push]
    phase_quiet = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[1:] * np.diff(t))))
    lines = 0.5 + np.vstack([np.zeros(3), steps])[push]
    quiet = {"v(en)": enable(t, 5e-9), "v(xdut.xa)": 0.6 + amplitude * np.sin(phase_quiet),
             "v(xdut.xb)": 0.6 - amplitude * np.sin(phase_quiet),
             "v(impulse_shape)": np.zeros_like(t), "v(vdd)": np.full_like(t, VDD),
             "v(xdut.nbias)": lines[:, 0], "v(xdut.vgn)": lines[:, 1], "v(xdut.vgp)": lines[:, 2]}

    # the disturbed record jumps in phase by gamma * dq / q_max * (-sin theta)
    early = t <= 92e-9
    td = t[early]
    shape = np.zeros_like(td)
    jumps = np.zeros_like(td)
    for moment in times:
        shape = np.maximum(shape, 1.0 - np.abs(td - moment) / 10e-12)
        theta = (2 * np.pi * F_LO * moment) % (2 * np.pi)
        jumps += np.where(td > moment, -gamma * charge / q_max * np.sin(theta), 0.0)
    disturbed = {"v(en)": enable(td, 5e-9), "v(xdut.xa)": 0.6 + amplitude * np.sin(phase_quiet[early] + jumps),
                 "v(xdut.xb)": 0.6 - amplitude * np.sin(phase_quiet[early] + jumps),
                 "v(impulse_shape)": shape, "v(vdd)": np.full_like(td, VDD)}

    # node runs: a unit current at the node gives NODE_Z; one part listed per device
    high = np.linspace(*sweep, 41)
    node_runs = []
    for side in (0, 1):
        vectors = {"inoise_spectrum": 1e-12, "onoise_spectrum": 1e-12 * NODE_Z}
        for device, levels in devices.items():
            vectors[f"onoise_{device}"] = levels[side]
            vectors[f"onoise_{device}_flicker"] = levels[side] / 3
        node_runs.append(noise_spectrum(high, vectors))

    # line runs: each line, then each difference of two
    low = np.logspace(np.log10(3e5), np.log10(3e6), 11)
    covariance = line_covariance_matrix()
    line_runs = [noise_spectrum(low, {"onoise_spectrum": LINE_NOISE[k]}) for k in range(3)]
    for a, b in ((0, 1), (0, 2), (1, 2)):
        square = covariance[a, a] + covariance[b, b] - 2 * covariance[a, b]
        line_runs.append(noise_spectrum(low, {"onoise_spectrum": np.sqrt(square)}))
    return [record(t, quiet), record(td, disturbed)] + node_runs + line_runs


def white_level(gamma, q_max, devices=DEVICES):
    squares = sum((max(levels) / NODE_Z) ** 2 for levels in devices.values())
    return 10 * np.log10((gamma / np.sqrt(2) / q_max) ** 2 * squares / (2 * (2 * np.pi * 1e6) ** 2))


def line_level():
    return 10 * np.log10(LINE_GAINS @ line_covariance_matrix() @ LINE_GAINS / (2 * 1e6 ** 2))


def test_noise(tmp_path):
    gamma, q_max = 0.8, 50e-15
    path = write_raw(tmp_path / "noise.raw", noise_records(gamma, 1e-15, q_max))
    figures = dict(parse(run_post("noise", path, cwd=tmp_path)))
    white, lines = white_level(gamma, q_max), line_level()
    assert figures["pn_white_dbc"] == pytest.approx(white, abs=0.3)
    assert figures["pn_lines_dbc"] == pytest.approx(lines, abs=0.05)
    assert figures["pn_1mhz_dbc"] == pytest.approx(10 * np.log10(10 ** (white / 10) + 10 ** (lines / 10)), abs=0.3)
    assert figures["gamma_per_fc"] == pytest.approx(gamma / np.sqrt(2) / q_max * 1e-15, rel=0.05)
    assert figures["noise_freq_mhz"] == pytest.approx(F_LO / 1e6, rel=1e-4)
    assert figures["node_a_noise_pa_rthz"] == pytest.approx(5.0, rel=1e-6)
    assert figures["node_b_noise_pa_rthz"] == pytest.approx(4.0, rel=1e-6)
    assert (figures["node_a_devices"], figures["node_b_devices"]) == (2, 1)
    for name, gain, level in zip(("nbias", "vgn", "vgp"), LINE_GAINS, LINE_NOISE):
        assert figures[f"k_{name}_mhz_per_v"] == pytest.approx(gain / 1e6, rel=0.01)
        assert figures[f"{name}_noise_nv_rthz"] == pytest.approx(level * 1e9, rel=1e-6)


def test_noise_node_of_each_device_follows_its_larger_current(tmp_path):
    # the same devices with XA and XB exchanged give the same figures, swapped
    swapped = {device: levels[::-1] for device, levels in DEVICES.items()}
    figures = dict(parse(run_in_process("noise", noise_records(devices=swapped), tmp_path)))
    assert figures["node_a_noise_pa_rthz"] == pytest.approx(4.0, rel=1e-6)
    assert figures["node_b_noise_pa_rthz"] == pytest.approx(5.0, rel=1e-6)
    assert (figures["node_a_devices"], figures["node_b_devices"]) == (1, 2)


def test_noise_core_floor_sits_at_a_quarter_of_vdd(tmp_path):
    # XA - XB swings four times the amplitude of each node; the floor is 300 mV
    above = noise_records(amplitude=1.1 * 0.075)
    figures = dict(parse(run_in_process("noise", above, tmp_path)))
    assert figures["pn_white_dbc"] == pytest.approx(white_level(0.8, 50e-15), abs=0.3)
    check_fails(run_in_process("noise", noise_records(amplitude=0.9 * 0.075), tmp_path),
                "impulse sensitivity: undisturbed record: the smallest cycle swings 270 mV",
                "below the floor of 300 mV")


def test_noise_without_spectra_fails(tmp_path):
    path = write_raw(tmp_path / "noise.raw", noise_records()[:3])
    check_fails(run_post("noise", path, cwd=tmp_path),
                "holds 3 plots, 10 expected (two transients and eight .noise runs)")


def test_noise_with_a_transient_spectrum_fails(tmp_path):
    plots = noise_records()
    check_fails(run_in_process("noise", plots[:2] + [plots[0]] + plots[3:], tmp_path),
                "'Transient Analysis' is not a .noise spectrum")


def test_noise_without_impulses_fails(tmp_path):
    plots = noise_records()
    replace(plots[1], "v(impulse_shape)", lambda t, v: np.zeros_like(t))
    check_fails(run_in_process("noise", plots, tmp_path), "no complete impulse in the record")


def test_noise_with_a_decaying_disturbed_record_fails(tmp_path):
    plots = noise_records()
    for name in ("v(xdut.xa)", "v(xdut.xb)"):
        replace(plots[1], name,
                lambda t, v: 0.6 + np.interp(t, [50e-9, 92e-9], [1.0, 0.5]) * (v - 0.6))
    check_fails(run_in_process("noise", plots, tmp_path),
                "impulse sensitivity: disturbed record: the swing decays from 1195 to")


def test_noise_with_impulses_at_one_phase_fails(tmp_path):
    plots = noise_records(times=45e-9 + 6 / F_LO * np.arange(8))
    check_fails(run_in_process("noise", plots, tmp_path),
                "impulse sensitivity: impulse phases do not cover the cycle")


def test_noise_sweep_that_misses_the_carrier_fails(tmp_path):
    check_fails(run_in_process("noise", noise_records(sweep=(1e9, 2e9)), tmp_path),
                "node noise: 870 MHz is outside the .noise sweep")


def test_noise_without_device_noise_fails(tmp_path):
    silent = {device: (0.0, 0.0) for device in DEVICES}
    check_fails(run_in_process("noise", noise_records(devices=silent), tmp_path),
                "node noise: phase-noise inputs must be positive")


def test_noise_without_device_parts_fails(tmp_path):
    check_fails(run_in_process("noise", noise_records(devices={}), tmp_path),
                "node noise:", "the noise plot lists no device contributions")


def test_noise_with_pushes_that_move_one_line_fails(tmp_path):
    steps = np.array([[10e-3, 0, 0], [10e-3, 0, 0], [0, 0, 9e-3]])
    check_fails(run_in_process("noise", noise_records(steps=steps), tmp_path),
                "line noise: the line pushes do not separate the lines")


def test_noise_record_that_ends_before_the_pushes_fails(tmp_path):
    plots = noise_records()
    plots[0] = resample(plots[0], uneven_time(140e-9, step=2e-12))
    check_fails(run_in_process("noise", plots, tmp_path),
                "line noise: record ends at 140.0 ns, before the last line push")


# ============================================================================
# Broken-loop gain of the stage operating-point bench
# ============================================================================

from llapso.post import PostError, loop_gain  # noqa: E402


def test_loop_gain_of_a_delay_line():
    f = np.logspace(8, 10, 161)
    gain, crossing = loop_gain(f, 2.5 * np.exp(-2j * np.pi * f * 1e-9))
    assert crossing == pytest.approx(1e9, rel=1e-3)
    assert gain == pytest.approx(2.5, rel=1e-6)


def test_loop_gain_takes_the_stronger_turn_in_both_orders():
    f = np.logspace(8, 10, 321)
    delay = np.exp(-2j * np.pi * f * 1e-9)
    rising = np.interp(np.log(f), np.log([1e8, 1e10]), [0.5, 4.0])
    falling = rising[::-1]
    gain, crossing = loop_gain(f, rising * delay)
    assert crossing > 5e9 and gain > 3.0
    gain, crossing = loop_gain(f, falling * delay)
    assert crossing == pytest.approx(1e9, rel=1e-2) and gain > 2.0


def test_loop_gain_reads_magnitude_not_its_square():
    f = np.logspace(8, 10, 161)
    gain, _ = loop_gain(f, 0.8 * np.exp(-2j * np.pi * f * 1e-9))
    assert gain == pytest.approx(0.8, rel=1e-6)


def test_loop_without_a_whole_turn_fails():
    f = np.logspace(8, 9, 41)
    with pytest.raises(PostError, match="^loop phase never passes a whole turn in the sweep$"):
        loop_gain(f, 3.0 / (1 + 1j * f / 1e8))


def test_loop_with_garbage_fails():
    f = np.logspace(8, 10, 11)
    transfer = np.exp(-2j * np.pi * f * 1e-9)
    transfer[4] = np.nan
    with pytest.raises(PostError, match="^loop transfer holds zero or non-finite points$"):
        loop_gain(f, transfer)
    transfer[4] = 0.0
    with pytest.raises(PostError, match="^loop transfer holds zero or non-finite points$"):
        loop_gain(f, transfer)


def test_loop_gain_of_two_points():
    # the phase passes 0 deg halfway, at 1 GHz on a log scale
    f = np.array([1e8, 1e10])
    gain, crossing = loop_gain(f, 2.0 * np.exp(2j * np.pi * np.array([0.1, -0.1])))
    assert gain == pytest.approx(2.0, rel=1e-9)
    assert crossing == pytest.approx(1e9, rel=1e-9)


def test_loop_of_one_point_fails():
    with pytest.raises(PostError, match="^loop transfer needs two or more points$"):
        loop_gain([1e9], [1.0 + 0j])
    with pytest.raises(PostError, match="^loop transfer needs two or more points$"):
        loop_gain([1e9, 2e9], [1.0 + 0j])


def loop_sweep(gain, delay):
    f = np.logspace(8, 10, 161)
    ret = gain * np.exp(-2j * np.pi * f * delay)
    return {"plotname": "AC Analysis",
            "variables": [("frequency", "frequency"), ("v(lg_ret)", "voltage"),
                          ("v(lg_ina)", "voltage")],
            "table": np.column_stack([f + 0j, ret, np.full_like(ret, 2.0)])}


@pytest.mark.parametrize("gains", [(1.3, 2.2, 2.7, 4.1), (4.1, 2.7, 2.2, 1.3), (2.7, 4.1, 1.3, 2.2)])
def test_stage_op_picks_the_weakest_loop(tmp_path, gains):
    # v(lg_ina) is 2 V, so each return is twice its loop gain
    delays = (1.0e-9, 1.25e-9, 1.5e-9, 2.0e-9)
    plots = [loop_sweep(2 * gain, delay) for gain, delay in zip(gains, delays)]
    lines = parse(run_in_process("stage_op", plots, tmp_path))
    names = [name for name, _ in lines]
    figures = dict(lines)

    suffixes = ("code0_v03", "code7_v03", "code0_v09", "code7_v09")
    assert names == [f"loop_{kind}_{suffix}" for suffix in suffixes
                     for kind in ("gain", "freq_mhz")] + ["loop_gain_min"]
    for suffix, gain, delay in zip(suffixes, gains, delays):
        assert figures[f"loop_gain_{suffix}"] == pytest.approx(gain, rel=1e-6)
        assert figures[f"loop_freq_mhz_{suffix}"] == pytest.approx(1e-6 / delay, rel=1e-3)
    assert figures["loop_gain_min"] == pytest.approx(1.3, rel=1e-6)


def test_stage_op_with_three_sweeps_fails(tmp_path):
    plots = [loop_sweep(4.0, 1e-9)] * 3 + [carrier_record()]
    check_fails(run_in_process("stage_op", plots, tmp_path), "holds 3 AC plots of 4, 4 expected")


def test_stage_op_without_a_whole_turn_fails(tmp_path):
    plots = [loop_sweep(4.0, 1e-9) for _ in range(4)]
    f = plots[1]["table"][:, 0].real
    plots[1]["table"][:, 1] = 6.0 / (1 + 1j * f / 1e8)
    check_fails(run_in_process("stage_op", plots, tmp_path),
                "code 7, Vcnt 0.3 V: loop phase never passes a whole turn in the sweep")


# ============================================================================
# Stage nodes
# ============================================================================

def stage_record(peak=0.0, dip=0.0, drop=()):
    data = carrier_record()
    t = data["table"][:, 0]
    swing_a = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * F_LO * t)
    nodes = {
        "v(xdut.xcore.ina)": swing_a,
        "v(xdut.xcore.inb)": VDD - swing_a,
        "v(xdut.xa)":        swing_a + peak * (t > 20e-9) * (t < 21e-9),
        "v(xdut.xb)":        VDD - swing_a - dip * (t > 40e-9) * (t < 41e-9),
    }
    table = np.column_stack([data["table"]] + [nodes[name] for name in nodes if name not in drop])
    variables = data["variables"] + [(name, "voltage") for name in nodes if name not in drop]
    return dict(data, table=table, variables=variables)


@pytest.mark.parametrize("peak, dip, expected", [
    (0.0, 0.0, 0.0), (0.25, 0.1, 0.25), (0.1, 0.4, 0.4), (0.4, 0.1, 0.4)])
def test_carrier_prints_the_stage_excursion(tmp_path, peak, dip, expected):
    figures = dict(parse(run_in_process("carrier", [stage_record(peak, dip)], tmp_path)))
    assert figures["stage_excursion_v"] == pytest.approx(expected, abs=0.005)


def test_carrier_with_some_stage_nodes_fails(tmp_path):
    run = run_in_process("carrier", [stage_record(drop=("v(xdut.xb)",))], tmp_path)
    check_fails(run, "stage nodes are saved in part", "v(xdut.xb)")


def test_band_edge_and_code0_start_read_like_the_carrier(tmp_path):
    for bench in ("band_edge", "startup_code0"):
        figures = dict(parse(run_in_process(bench, [carrier_record()], tmp_path)))
        assert figures["freq_mhz"] == pytest.approx(870.0, abs=0.01)
        assert "stage_excursion_v" not in figures
