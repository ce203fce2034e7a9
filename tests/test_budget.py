# ----------------------------------------------------------------------------
# test_budget.py: arithmetic of the frequency error budget
# ----------------------------------------------------------------------------

import math

import pytest

from llapso import budget, model

from test_model import MEASURED, linear_law

# ============================================================================
# Terms
# ============================================================================


def test_supply_term_against_nominal():
    term = budget.supply_term(950.0, 1000.0, 1030.0)
    assert term.low_pct == pytest.approx(-5.0)
    assert term.high_pct == pytest.approx(3.0)


def test_supply_term_keeps_its_sign_when_frequency_falls_with_supply():
    term = budget.supply_term(1030.0, 1000.0, 950.0)
    assert (term.low_pct, term.high_pct) == (pytest.approx(-5.0), pytest.approx(3.0))


def test_temperature_term_is_taken_against_27_c():
    # linear from 1070 at 0 C to 1000 at 70 C: 1043 MHz at 27 C
    term = budget.temperature_term(1070.0, 1000.0, "test")
    assert term.low_pct == pytest.approx(100.0 * (1000.0 / 1043.0 - 1.0))
    assert term.high_pct == pytest.approx(100.0 * (1070.0 / 1043.0 - 1.0))


def test_drift_keeps_its_sign():
    assert budget.drift_pct_per_degree(1070.0, 1000.0) == pytest.approx(-100.0 * 70.0 / 1035.0 / 70.0)
    assert budget.drift_pct_per_degree(1000.0, 1070.0) == pytest.approx(100.0 * 70.0 / 1035.0 / 70.0)


def test_supply_sensitivity_per_volt():
    assert budget.supply_per_volt(1000.0, 1000.0 * math.exp(0.24)) == pytest.approx(1.0)


def test_process_shift_moves_the_pair_to_27_c_and_1_2_v():
    # pair 700 and 630 MHz at 1.08 V: 673 MHz at 27 C, times e^(0.5 * 0.12) at 1.2 V
    shift = budget.process_shift(700.0, 630.0, 1.08, 870.0, 0.5)
    assert shift == pytest.approx(100.0 * (673.0 * math.exp(0.06) / 870.0 - 1.0))
    fast = budget.process_shift(1180.0, 1050.0, 1.32, 870.0, 0.5)
    assert fast == pytest.approx(100.0 * (1129.8571428 * math.exp(-0.06) / 870.0 - 1.0))


def test_mismatch_sigma_relative_to_the_mean():
    assert budget.mismatch_sigma_pct([99.0, 100.0, 101.0]) == pytest.approx(1.0)
    assert budget.mismatch_sigma_pct([198.0, 200.0, 202.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("samples", [[100.0, 101.0], [100.0, 100.0, 100.0], [100.0, math.nan, 101.0],
                                     [100.0, -3.0, 101.0]])
def test_mismatch_sigma_refuses_too_few_equal_or_garbled_samples(samples):
    with pytest.raises(budget.BudgetError):
        budget.mismatch_sigma_pct(samples)


def test_trim_step_and_span_of_a_known_law():
    law = linear_law()
    # at 0.6 V the law is the geometric mean of the linear-period ends
    frequencies = {code: math.sqrt(1.0 / (1 / 1200 + code / 2400) / (1 / 1600 + code / 3200)) for code in (3, 4, 5)}
    step = 100.0 * (frequencies[3] - frequencies[5]) / 2.0 / frequencies[4]
    assert budget.trim_step_pct(law) == pytest.approx(step, rel=1e-9)
    assert budget.vcnt_span_pct(law) == pytest.approx(100.0 * (1600 / 3 - 400.0) / frequencies[4], rel=1e-9)


# ============================================================================
# Coverage picks, each in both orders
# ============================================================================

def _figures(top_cold, top_hot, bottom_cold, bottom_hot):
    return {
        "ss_cold": {"f_mid_mhz": 680.0, "f_top_mhz": top_cold},
        "ss_hot":  {"f_mid_mhz": 600.0, "f_top_mhz": top_hot},
        "ff_cold": {"f_mid_mhz": 1170.0, "f_bottom_mhz": bottom_cold},
        "ff_hot":  {"f_mid_mhz": 1050.0, "f_bottom_mhz": bottom_hot},
    }


@pytest.mark.parametrize("cold, hot, corner", [(1180.0, 1090.0, "ss_hot"), (1090.0, 1180.0, "ss_cold")])
def test_upward_takes_the_slow_corner_with_the_lowest_top(cold, hot, corner):
    coverage = budget.upward(_figures(cold, hot, 790.0, 740.0), 1.0)
    mid = 600.0 if corner == "ss_hot" else 680.0
    assert coverage.corner == corner
    assert coverage.ratio == pytest.approx(1090.0 / mid)
    assert coverage.needed == pytest.approx(880.0 / mid)
    assert coverage.margin == pytest.approx(1090.0 / 880.0)
    assert coverage.margin_3sigma == pytest.approx(1090.0 * 0.97 / 880.0)


@pytest.mark.parametrize("cold, hot, corner", [(790.0, 740.0, "ff_cold"), (740.0, 790.0, "ff_hot")])
def test_downward_takes_the_fast_corner_with_the_highest_bottom(cold, hot, corner):
    coverage = budget.downward(_figures(1180.0, 1090.0, cold, hot), 1.0)
    mid = 1170.0 if corner == "ff_cold" else 1050.0
    assert coverage.corner == corner
    assert coverage.ratio == pytest.approx(mid / 790.0)
    assert coverage.needed == pytest.approx(mid / 860.0)
    assert coverage.margin == pytest.approx(860.0 / 790.0)
    assert coverage.margin_3sigma == pytest.approx(860.0 / (790.0 * 1.03))


def test_coverage_refuses_a_missing_corner():
    figures = _figures(1180.0, 1090.0, 790.0, 740.0)
    del figures["ss_hot"]
    with pytest.raises(budget.BudgetError, match="ss_hot"):
        budget.upward(figures, 1.0)


# ============================================================================
# Calibration interval
# ============================================================================

def test_recalibration_degrees():
    # 0.1 %/C is 0.87 MHz/C at 870 MHz; 10 - 2 MHz of room
    assert budget.recalibration_degrees(-0.1, 2.0) == pytest.approx(8.0 / 0.87)
    assert budget.recalibration_degrees(0.1, 2.0) == pytest.approx(8.0 / 0.87)


def test_recalibration_refuses_a_residual_beyond_the_band():
    with pytest.raises(budget.BudgetError, match="no room"):
        budget.recalibration_degrees(0.1, 10.5)


def test_residual_is_half_a_step_and_the_counter():
    assert budget.calibration_residual_mhz(3.0) == pytest.approx(1.5 + 0.522)


def test_largest_band_step_of_a_law_that_crosses_the_band():
    # code 4 spans 400 to 533 MHz over Vcnt, so 720 to 960 MHz once scaled
    law = linear_law()
    for key in model.FREQUENCY_KEYS:
        law[key] *= 1.8
    step = budget.largest_band_step_mhz({"tt": law})
    assert 2.0 < step < 8.0


def test_largest_band_step_refuses_a_law_outside_the_band():
    # 800 MHz at most, at code 0 and 0.9 V
    law = linear_law()
    for key in model.FREQUENCY_KEYS:
        law[key] *= 0.5
    with pytest.raises(budget.BudgetError, match="no VCNT"):
        budget.largest_band_step_mhz({"tt": law})


# ============================================================================
# Whole budget
# ============================================================================

def _inputs():
    laws = {corner: linear_law() for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")}
    for key in model.FREQUENCY_KEYS:
        laws["tt"][key] *= 1.8
    figures = {"tt": {"f_mid_mhz": 870.0}, **_figures(1180.0, 1090.0, 790.0, 740.0)}
    figures["ss_cold"]["f_mid_mhz"], figures["ss_hot"]["f_mid_mhz"] = 680.0, 610.0
    figures["ff_cold"]["f_mid_mhz"], figures["ff_hot"]["f_mid_mhz"] = 1175.0, 1050.0
    return figures, laws, {1.08: 850.0, 1.32: 885.0}, (900.0, 810.0), [860.0, 870.0, 880.0, 875.0]


def test_budget_end_to_end():
    result = budget.build(*_inputs())
    terms = {term.name: term for term in result.terms}
    assert terms["supply"].low_pct == pytest.approx(100.0 * (850.0 / 870.0 - 1.0))
    assert terms["mismatch"].high_pct == pytest.approx(3.0 * budget.mismatch_sigma_pct([860.0, 870.0, 880.0, 875.0]))
    assert terms["process"].low_pct < 0 < terms["process"].high_pct
    assert result.drifts["ss"] == pytest.approx(budget.drift_pct_per_degree(680.0, 610.0))
    assert [coverage.corner for coverage in result.coverages] == ["ss_hot", "ff_cold"]
    names = dict(budget.figures_of(result))
    assert names["supply_per_trim_step"] == pytest.approx(terms["supply"].width_pct / result.trim_step_pct)
    text = budget.table_text(result, "make budget", "Runs of a test.")
    assert text.startswith(".. generated by llapso/budget.py (`make budget`)")


def test_budget_refuses_a_missing_supply_run():
    figures, laws, supply, tempco, mismatch = _inputs()
    del supply[1.32]
    with pytest.raises(budget.BudgetError, match="1.32"):
        budget.build(figures, laws, supply, tempco, mismatch)


def test_budget_refuses_a_missing_law():
    figures, laws, supply, tempco, mismatch = _inputs()
    del laws["ff_hot"]
    with pytest.raises(budget.BudgetError, match="ff_hot"):
        budget.build(figures, laws, supply, tempco, mismatch)


# ============================================================================
# Run folders
# ============================================================================

def test_printed_figures_refuse_garbled_repeated_or_missing_lines(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("freq_mhz = 870.5\nswing_pct = 105\nswing_pct = 104\n")
    assert budget.printed_figures(path) == {"freq_mhz": [870.5], "swing_pct": [105.0, 104.0]}
    assert budget.single_figures(path, ["freq_mhz"]) == {"freq_mhz": 870.5}
    with pytest.raises(budget.BudgetError, match="2 times"):
        budget.single_figures(path, ["swing_pct"])
    with pytest.raises(budget.BudgetError, match="0 times"):
        budget.single_figures(path, ["settle_ns"])
    path.write_text("freq_mhz = lots\n")
    with pytest.raises(budget.BudgetError, match="no number"):
        budget.printed_figures(path)
    with pytest.raises(budget.BudgetError, match="cannot be read"):
        budget.printed_figures(tmp_path / "absent.log")


def test_runs_are_read_from_their_folders(tmp_path):
    for vdd, f in ((1.08, 850.0), (1.32, 885.0)):
        folder = tmp_path / "supply" / f"tt_vdd_{vdd:g}"
        folder.mkdir(parents=True)
        model.write_fit(folder / "fit.toml", {"tt": linear_law()}, ["test"], {"tt": dict(MEASURED, f_transistor_mhz=f)})
    assert budget.supply_runs(tmp_path / "supply") == {1.08: 850.0, 1.32: 885.0}

    (tmp_path / "tempco" / "tt").mkdir(parents=True)
    (tmp_path / "tempco" / "tt" / "post.log").write_text("f_0c_mhz = 900\nf_70c_mhz = 810\ndrift_pct = 10.5\n")
    assert budget.tempco_run(tmp_path / "tempco") == (900.0, 810.0)

    for sample, f in ((1, 860.0), (2, 871.0), (3, 880.0)):
        folder = tmp_path / "mismatch" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"freq_mhz = {f}\nswing_pct = 105\nswing_pct = 104\n")
    (tmp_path / "mismatch" / "tt").mkdir()
    assert sorted(budget.mismatch_runs(tmp_path / "mismatch")) == [860.0, 871.0, 880.0]


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no such run folder"):
        budget.supply_runs(tmp_path / "absent")
    (tmp_path / "tempco").mkdir()
    with pytest.raises(budget.BudgetError, match="cannot be read"):
        budget.tempco_run(tmp_path / "tempco")
