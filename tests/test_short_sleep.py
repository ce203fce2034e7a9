# ----------------------------------------------------------------------------
# test_short_sleep.py: figures of restarts after short sleeps
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))

from test_measure import F_LO, square, uneven_time                   # noqa: E402
from test_post import (VDD, check_fails, enable, parse, record, replace,  # noqa: E402
                       ripple, run_in_process)


# ============================================================================
# Synthetic record
# ============================================================================

# EN rises at 5 ns, sleeps 85 to 87 ns and 217 to 222 ns; the record ends at
# 352 ns, as in the deck
EDGES = {"rise": (5e-9, 87e-9, 222e-9), "fall": (85e-9, 217e-9)}
STOP  = 352e-9


def gate(t, rises=EDGES["rise"], falls=EDGES["fall"]):
    return sum(enable(t, at) for at in rises) - sum(enable(t, at) for at in falls)


def spike(t, v, centre, level):
    # a 0.2 ns plateau at level, with 5 V/ns ramps
    distance = np.clip(np.abs(t - centre) - 0.1e-9, 0.0, None) * 5e9
    if level > VDD / 2:
        return np.maximum(v, level - distance)
    return np.minimum(v, level + distance)


def short_sleep_record(taus=(5e-9, 15e-9), delays=(0.0, 0.0), spikes=(), rises=EDGES["rise"],
                       falls=EDGES["fall"]):
    # taus and delays: envelope time constant and start of the outputs in the
    # bursts after the 2 and 5 ns sleeps; spikes: (node, centre, level)
    t = uneven_time(STOP, step=4e-12)
    en = gate(t, rises, falls)
    awake = en > VDD / 2
    starts = np.array(rises) + 0.05e-9 + np.array((0.0,) + tuple(delays))[:len(rises)]
    index = np.clip(np.searchsorted(starts, t, side="right") - 1, 0, len(starts) - 1)
    since = t - starts[index]
    tau = np.array((5e-9,) + tuple(taus))[index]
    envelope = np.where(awake, 1.0 - np.exp(-np.clip(since, 0.0, None) / tau), 0.0)
    cycles = since * F_LO
    lo_p = VDD / 2 * (1.0 + envelope * (2 * square(cycles, 0.5) - 1))
    lo_n = VDD / 2 * (1.0 + envelope * (2 * square(cycles - 0.5, 0.5) - 1))
    inputs = {
        "v(xdut.xbuf.ia)": VDD / 2 + 0.3 * np.sin(2 * np.pi * F_LO * t),
        "v(xdut.xbuf.ib)": VDD / 2 - 0.3 * np.sin(2 * np.pi * F_LO * t),
    }
    for node, centre, level in spikes:
        inputs[node] = spike(t, inputs[node], centre, level)
    return record(t, {
        "v(en)":   en,
        "v(lo_p)": np.where(awake, lo_p, 0.0),
        "v(lo_n)": np.where(awake, lo_n, 0.0),
        "v(vdd)":  np.full_like(t, VDD),
        **inputs,
    })


# IB 0.12 V over VDD just after the 2 ns sleep, IA 0.21 V below VSS in the
# burst after the 5 ns sleep, and IB 0.5 V over VDD in the first burst,
# which no window holds
OVER  = ("v(xdut.xbuf.ib)", 88e-9, VDD + 0.12)
UNDER = ("v(xdut.xbuf.ia)", 240e-9, -0.21)
EARLY = ("v(xdut.xbuf.ib)", 50e-9, VDD + 0.5)


def run(tmp_path, data):
    return run_in_process("short_sleep", [data], tmp_path)


# ============================================================================
# Figures
# ============================================================================

def test_short_sleep(tmp_path):
    # The 90 % point, tau ln 10, falls 0.02 (5 ns) and 0.05 (15 ns) periods
    # after the start of a whole cycle, which is what the figure reads.
    figures = dict(parse(run(tmp_path, short_sleep_record(spikes=(OVER, UNDER, EARLY)))))
    assert figures["freq_first_mhz"] == pytest.approx(F_LO / 1e6, rel=1e-4)
    assert figures["settle_sleep2_ns"] == pytest.approx(5 * np.log(10), rel=0.02)
    assert figures["settle_sleep5_ns"] == pytest.approx(15 * np.log(10), rel=0.02)
    assert figures["buffer_excursion_sleep2_v"] == pytest.approx(0.12, abs=2e-3)
    assert figures["buffer_excursion_sleep5_v"] == pytest.approx(0.21, abs=2e-3)


def test_short_sleep_figures_follow_their_sleeps(tmp_path):
    # the same faults, each after the other sleep
    over = ("v(xdut.xbuf.ib)", 223e-9, VDD + 0.12)
    under = ("v(xdut.xbuf.ia)", 100e-9, -0.21)
    data = short_sleep_record(taus=(15e-9, 5e-9), spikes=(over, under))
    figures = dict(parse(run(tmp_path, data)))
    assert figures["settle_sleep2_ns"] == pytest.approx(15 * np.log(10), rel=0.02)
    assert figures["settle_sleep5_ns"] == pytest.approx(5 * np.log(10), rel=0.02)
    assert figures["buffer_excursion_sleep2_v"] == pytest.approx(0.21, abs=2e-3)
    assert figures["buffer_excursion_sleep5_v"] == pytest.approx(0.12, abs=2e-3)


def test_spike_in_sleep_counts(tmp_path):
    inside = ("v(xdut.xbuf.ia)", 86e-9, -0.15)
    figures = dict(parse(run(tmp_path, short_sleep_record(spikes=(inside,)))))
    assert figures["buffer_excursion_sleep2_v"] == pytest.approx(0.15, abs=2e-3)
    assert figures["buffer_excursion_sleep5_v"] == 0.0


# ============================================================================
# Failures
# ============================================================================

def test_one_sleep_fails(tmp_path):
    data = short_sleep_record(rises=EDGES["rise"][:2], falls=EDGES["fall"][:1])
    check_fails(run(tmp_path, data), "v(en) must rise, then fall and rise again 2 times")


def test_sleep_of_the_wrong_length_fails(tmp_path):
    data = short_sleep_record(rises=(5e-9, 88e-9, 222e-9))
    check_fails(run(tmp_path, data), "sleep 1 lasts 3 ns, 2 ns expected")


def test_sleeps_in_the_wrong_order_fail(tmp_path):
    data = short_sleep_record(rises=(5e-9, 90e-9, 219e-9))
    check_fails(run(tmp_path, data), "sleep 1 lasts 5 ns, 2 ns expected")


def test_enable_that_never_falls_fails(tmp_path):
    data = replace(short_sleep_record(), "v(en)", lambda t, v: enable(t, 5e-9))
    check_fails(run(tmp_path, data), "v(en) must rise, then fall and rise again")


def test_dead_start_after_the_long_sleep_fails(tmp_path):
    data = short_sleep_record()
    for name, sign in (("v(lo_p)", 1), ("v(lo_n)", -1)):
        replace(data, name, lambda t, v: np.where(t > 222e-9, ripple(t, amplitude=sign * 1e-3), v))
    check_fails(run(tmp_path, data), "start after 5 ns of sleep",
                "the smallest cycle swings", "below the floor of 1200 mV")


def test_start_that_settles_too_late_fails(tmp_path):
    # outputs that start 115 ns after EN leave no settled final 20 ns
    check_fails(run(tmp_path, short_sleep_record(delays=(115e-9, 0.0))), "start after 2 ns of sleep")


def test_dead_first_burst_fails(tmp_path):
    data = replace(short_sleep_record(), "v(lo_p)",
                   lambda t, v: np.where(t < 86e-9, ripple(t), v))
    check_fails(run(tmp_path, data), "first burst, v(lo_p) frequency")


def test_missing_buffer_input_fails(tmp_path):
    data = short_sleep_record()
    keep = [index for index, (name, _) in enumerate(data["variables"]) if name != "v(xdut.xbuf.ib)"]
    data["variables"] = [data["variables"][index] for index in keep]
    data["table"] = data["table"][:, keep]
    check_fails(run(tmp_path, data), "v(xdut.xbuf.ib)")
