# ----------------------------------------------------------------------------
# test_post.py: end-to-end tests of the bench figure command
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))

from test_measure import F_LO, square, uneven_time  # noqa: E402
from test_rawfile import raw_text, write_raw        # noqa: E402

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


def carrier_record(f=F_LO, skew=10e-12, tau=5e-9, drop=()):
    t = uneven_time(150e-9, step=4e-12)
    t_enable = 5.05e-9
    envelope = 1.0 - np.exp(-np.clip(t - t_enable, 0.0, None) / tau)
    cycles = (t - t_enable) * f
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


def segment_record(settings):
    # settings: (code, vcnt, f) for each 40 ns segment, with 0.5 ns ramps
    t = uneven_time(40e-9 * len(settings), step=4e-12)
    edges = 40e-9 * np.arange(len(settings) + 1)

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


def powerdown_record():
    t = uneven_time(100e-9, step=20e-12)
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
    assert run.returncode != 0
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

    # envelope time constant 5 ns, so 90 % after 5 ns times ln 10
    assert figures["settle_ns"] == pytest.approx(5 * np.log(10), abs=1.2)
    assert figures["phase_error_deg"] == pytest.approx(3.132, abs=0.01)
    assert figures["phase_centres_deg"] == pytest.approx(3.132, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(1.5, rel=0.01)


def test_carrier_prints_magnitude_for_a_leading_output(tmp_path):
    path = write_raw(tmp_path / "carrier.raw", [carrier_record(skew=-20e-12)])
    figures = dict(parse(run_post("carrier", path, cwd=tmp_path)))
    assert figures["phase_error_deg"] == pytest.approx(6.264, abs=0.01)
    assert figures["phase_centres_deg"] == pytest.approx(6.264, abs=0.01)


def test_carrier_stopped_loop_reads_zero(tmp_path):
    data = carrier_record()
    t = data["table"][:, 0]
    # LO_P stops high at 60 ns, as with an output clamped by its kick switch
    column = 1 + [name for name, _ in data["variables"][1:]].index("v(lo_p)")
    data["table"][t > 60e-9, column] = VDD
    path = write_raw(tmp_path / "carrier.raw", [data])
    run = run_post("carrier", path, cwd=tmp_path)
    assert run.returncode == 0
    assert "holds still" in run.stderr
    lines = [line.partition(" = ") for line in run.stdout.splitlines()]
    assert [name for name, _, _ in lines] == ["freq_mhz", "swing_pct", "swing_pct", "idd_ma"]
    assert float(lines[0][2]) == 0.0
    assert float(lines[1][2]) == pytest.approx(0.0, abs=1e-6)


def test_carrier_one_late_edge_fails(tmp_path):
    data = carrier_record()
    t = data["table"][:, 0]
    # one edge inside the window is neither a frequency nor a stopped loop
    column = 1 + [name for name, _ in data["variables"][1:]].index("v(lo_p)")
    data["table"][t > 60e-9, column] = np.where(t[t > 60e-9] > 130e-9, VDD, 0.0)
    path = write_raw(tmp_path / "carrier.raw", [data])
    check_fails(run_post("carrier", path, cwd=tmp_path), "cycles")


def test_range_with_frequency_falling_with_vcnt(tmp_path):
    settings = [(0, 0.9, 990e6), (7, 0.3, 850e6), (0, 0.3, 1010e6), (7, 0.9, 830e6)]
    path = write_raw(tmp_path / "range.raw", [segment_record(settings)])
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
# Failures
# ============================================================================

def test_truncated_file_fails(tmp_path):
    blob = raw_text([carrier_record()])
    path = tmp_path / "carrier.raw"
    path.write_bytes(blob[:len(blob) // 2 + 3])
    check_fails(run_post("carrier", path, cwd=tmp_path), str(path), "cut short")


def test_missing_vector_fails(tmp_path):
    path = write_raw(tmp_path / "carrier.raw", [carrier_record(drop=("i(vsup)",))])
    check_fails(run_post("carrier", path, cwd=tmp_path), "i(vsup)")


def test_enable_that_never_rises_fails(tmp_path):
    plot = carrier_record()
    plot["table"][:, 1] = 0.0
    path = write_raw(tmp_path / "carrier.raw", [plot])
    check_fails(run_post("carrier", path, cwd=tmp_path), "v(en)")


def test_stuck_output_fails(tmp_path):
    plot = carrier_record()
    plot["table"][:, 3] = 0.0
    path = write_raw(tmp_path / "carrier.raw", [plot])
    check_fails(run_post("carrier", path, cwd=tmp_path), str(path))


def test_range_with_a_missing_segment_fails(tmp_path):
    settings = [(0, 0.9, 990e6), (7, 0.3, 850e6), (0, 0.3, 1010e6)]
    path = write_raw(tmp_path / "range.raw", [segment_record(settings)])
    check_fails(run_post("range", path, cwd=tmp_path), "3 control segments")


def test_tempco_with_one_plot_fails(tmp_path):
    path = write_raw(tmp_path / "tempco.raw", [carrier_record()])
    check_fails(run_post("tempco", path, cwd=tmp_path), "1 transient plots")


def test_unknown_bench_and_absent_file_fail(tmp_path):
    check_fails(run_post("jitter", tmp_path / "jitter.raw", cwd=tmp_path), "unknown bench")
    check_fails(run_post("carrier", cwd=tmp_path), "carrier.raw")


# ============================================================================
# Restart and noise
# ============================================================================

def restart_record(sleep_current=0.3e-6, tau=5e-9):
    t = uneven_time(330e-9, step=4e-12)
    gate = (enable(t, 5e-9) - enable(t, 85e-9) + enable(t, 185e-9))
    awake = gate > VDD / 2
    second = t >= 185e-9
    since = np.where(second, t - 185.05e-9, t - 5.05e-9)
    envelope = np.where(awake, 1.0 - np.exp(-np.clip(since, 0.0, None) / tau), 0.0)
    cycles = since * F_LO
    lo_p = VDD / 2 * (1.0 + envelope * (2 * square(cycles, 0.5) - 1))
    lo_n = VDD / 2 * (1.0 + envelope * (2 * square(cycles - 0.5, 0.5) - 1))
    current = np.where(awake, -1.5e-3, -sleep_current)
    return record(t, {
        "v(en)":   gate,
        "v(lo_p)": np.where(awake, lo_p, 0.0),
        "v(lo_n)": np.where(awake, lo_n, 0.0),
        "v(vdd)":  np.full_like(t, VDD),
        "i(vsup)": current,
    })


def test_restart(tmp_path):
    path = write_raw(tmp_path / "restart.raw", [restart_record()])
    figures = dict(parse(run_post("restart", path, cwd=tmp_path)))
    assert figures["idd_sleep_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["freq2_mhz"] == pytest.approx(F_LO / 1e6, rel=1e-4)
    assert 5 < figures["settle2_ns"] < 40


def test_restart_with_one_burst_fails(tmp_path):
    path = write_raw(tmp_path / "restart.raw", [carrier_record()])
    check_fails(run_post("restart", path, cwd=tmp_path), "rise, fall and rise")


def noise_records(gamma=0.8, charge=1e-15, q_max=50e-15, density=4e-12):
    t = uneven_time(168e-9, step=2e-12)
    times = 80e-9 + 5.37e-9 * np.arange(16)
    shape = np.zeros_like(t)
    for moment in times:
        shape = np.maximum(shape, 1.0 - np.abs(t - moment) / 10e-12)
    # the disturbed record jumps in phase by gamma * dq / q_max * (-sin theta)
    phase_quiet = 2 * np.pi * F_LO * t
    jumps = np.zeros_like(t)
    for moment in times:
        theta = (2 * np.pi * F_LO * moment) % (2 * np.pi)
        jumps += np.where(t > moment, -gamma * charge / q_max * np.sin(theta), 0.0)
    quiet = {"v(en)": enable(t, 5e-9), "v(xdut.xa)": 0.6 + 0.3 * np.sin(phase_quiet),
             "v(xdut.xb)": 0.6 - 0.3 * np.sin(phase_quiet), "v(impulse_shape)": np.zeros_like(t),
             "v(vdd)": np.full_like(t, VDD)}
    disturbed = dict(quiet, **{"v(xdut.xa)": 0.6 + 0.3 * np.sin(phase_quiet + jumps),
                               "v(xdut.xb)": 0.6 - 0.3 * np.sin(phase_quiet + jumps),
                               "v(impulse_shape)": shape})
    f = np.linspace(700e6, 1100e6, 41)
    spectrum = {"plotname": "Noise Spectral Density Curves",
                "variables": [("frequency", "frequency"), ("inoise_spectrum", "current"),
                              ("onoise_spectrum", "voltage")],
                "table": np.column_stack([f, np.full_like(f, density), np.full_like(f, 1e-8)])}
    return [record(t, quiet), record(t, disturbed), spectrum]


def test_noise(tmp_path):
    gamma, q_max, density = 0.8, 50e-15, 4e-12
    path = write_raw(tmp_path / "noise.raw", noise_records(gamma, 1e-15, q_max, density))
    figures = dict(parse(run_post("noise", path, cwd=tmp_path)))
    expected = 10 * np.log10(2 * (gamma / np.sqrt(2) / q_max) ** 2 * density ** 2
                             / (2 * (2 * np.pi * 1e6) ** 2))
    assert figures["pn_1mhz_dbc"] == pytest.approx(expected, abs=0.3)
    assert figures["gamma_per_fc"] == pytest.approx(gamma / np.sqrt(2) / q_max * 1e-15, rel=0.05)


def test_noise_without_spectrum_fails(tmp_path):
    path = write_raw(tmp_path / "noise.raw", noise_records()[:2])
    check_fails(run_post("noise", path, cwd=tmp_path), "3 expected")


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
    with pytest.raises(PostError):
        loop_gain(f, 3.0 / (1 + 1j * f / 1e8))


def test_loop_with_garbage_fails():
    f = np.logspace(8, 10, 11)
    transfer = np.exp(-2j * np.pi * f * 1e-9)
    transfer[4] = np.nan
    with pytest.raises(PostError):
        loop_gain(f, transfer)
