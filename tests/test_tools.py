# ----------------------------------------------------------------------------
# test_tools.py: netlist trimming and the generated doc tables
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import netlist_cell    # noqa: E402
import characteristics  # noqa: E402
import results_table   # noqa: E402
import run_times       # noqa: E402
import stage_op_table  # noqa: E402


# ============================================================================
# netlist_cell
# ============================================================================

def test_subcircuits_are_kept():
    text = "** sch\n.subckt a X Y\nR1 X Y 1k\n.ends\n.subckt b X\nXA X 0 a\n.ends\n.end\n"
    blocks = netlist_cell.subcircuits(text)
    assert [block[0].split()[1] for block in blocks] == ["a", "b"]


def test_missing_symbol_fails():
    text = ".subckt b X\n*  XA -  llapso_trim  IS MISSING !!!!\n.ends\n"
    with pytest.raises(ValueError, match="no symbol"):
        netlist_cell.subcircuits(text)


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist_cell.subcircuits(".subckt a X\nR1 X 0 1k\n")


# ============================================================================
# stage_op_table
# ============================================================================

FIGURES = ("headroom_v{v}", "gmr_v{v}", "r_tg_kohm_v{v}", "stage_ua_v{v}",
           "loop_gain_code0_v{v}", "loop_freq_mhz_code0_v{v}",
           "loop_gain_code7_v{v}", "loop_freq_mhz_code7_v{v}",
           "nbias_v{v}", "vgn_v{v}", "vgp_v{v}", "r_sw0_kohm_v{v}")


def logs(tmp_path, corners, skip=None, garble=None):
    for number, corner in enumerate(corners):
        folder = tmp_path / "spec" / "stage_op" / corner
        folder.mkdir(parents=True)
        run = ["Circuit: llapso stage_op", "Note: Starting dynamic gmin stepping"]
        for v in ("03", "09"):
            run += [f"{name.format(v=v)} = {number + 0.5}" for name in FIGURES
                    if name.format(v=v) != skip]
        run.append("bias_ratio = 2.1" if garble is None else f"bias_ratio = {garble}")
        (folder / "run.log").write_text("\n".join(run) + "\n")
        (folder / "post.log").write_text("loop_gain_min = 1.5\n")
    return tmp_path


def test_stage_op_table_has_both_ends_of_every_corner(tmp_path):
    corners = stage_op_table.parse(logs(tmp_path, stage_op_table.CORNERS))
    text = stage_op_table.table(corners, "run")
    assert text.count("   * - ") == 1 + 2 * len(stage_op_table.CORNERS)
    assert "   * - ss_hot" in text
    assert "     - 2.10" in text
    assert "     - 4.500" in text


def test_stage_op_table_missing_corner_fails(tmp_path):
    with pytest.raises(stage_op_table.TableError, match="ff_hot"):
        stage_op_table.parse(logs(tmp_path, stage_op_table.CORNERS[:-1]))


def test_stage_op_table_missing_figure_fails(tmp_path):
    corners = stage_op_table.parse(logs(tmp_path, stage_op_table.CORNERS, skip="gmr_v09"))
    with pytest.raises(stage_op_table.TableError, match="gmr_v09"):
        stage_op_table.table(corners, "run")


def test_stage_op_table_garbled_value_fails(tmp_path):
    with pytest.raises(stage_op_table.TableError, match="bias_ratio"):
        stage_op_table.parse(logs(tmp_path, stage_op_table.CORNERS, garble="2.1x"))


# ============================================================================
# results_table
# ============================================================================

LIMITS = '''
[[spec]]
name = "duty"
figure = "carrier.duty_pct"
min = 45
max = 55
unit = "%"

[[spec]]
name = "supply"
figure = "carrier.idd_ma"
max = 2
unit = "mA"
corners = ["tt"]

[[spec]]
name = "mismatch"
figure = "carrier.phase_error_deg"
max = 6
samples = 30

[[spec]]
name = "edge"
figure = "band_edge.freq_mhz"
min = 880
unit = "MHz"
samples = 30
statistic = "3sigma"
corners = ["ss_hot"]

[[spec]]
name = "kick"
figure = "kick.release_v"
max = 0.05
unit = "V"
samples = 30
corners = ["ss_cold"]
at = {vdd = 1.32}

[[spec]]
name = "pairs"
figure = "overlap.overlap_mhz"
min = 0
corners = ["tt"]
at = {pair = [0, 1, 2, 3]}
'''

VALUES = """row,where,value,unit,netlist
duty,tt,50.2,%,schematic
duty,tt,49.1,%,schematic
duty,ss_cold pair=0,51.5,%,schematic
supply,tt,0.74,mA,schematic
mismatch,tt sample 1,1.5,deg,schematic
mismatch,tt sample 2,0.2,deg,schematic
"""


def write(tmp_path, values=VALUES):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    csv = tmp_path / "values.csv"
    csv.write_text(values)
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{results_table.BEGIN}\nstale table\n{results_table.END}\n\ntail\n")
    return limits, csv, readme


def test_results_table_takes_the_range_in_both_orders(tmp_path):
    limits, csv, readme = write(tmp_path)
    assert results_table.main([str(csv), "--limits", str(limits), "--readme", str(readme),
                               "--run", "a run"]) == 0
    text = readme.read_text()
    assert "stale table" not in text and text.endswith("tail\n")
    assert "| duty | 45 to 55 % | schematic | 49.1 to 50.2 | 51.5 | not run | not run | not run |" in text
    assert "| supply | <= 2 mA | schematic | 0.74 |  |  |  |  |" in text
    assert "| mismatch (30 samples) | <= 6 | schematic | 0.2 to 1.5 |  |  |  |  |" in text
    assert "| edge (30 samples, 3sigma) | >= 880 MHz | not run |  |  | not run |  |  |" in text


def test_results_table_names_each_netlist(tmp_path):
    extracted = VALUES.replace("0.74,mA,schematic", "0.74,mA,extracted")
    extracted = extracted.replace("49.1,%,schematic", "49.1,%,extracted")
    extracted += 'edge,"ss_hot, 3sigma of 30 samples",884.25,MHz,extracted\n'
    extracted += 'edge,"ss_hot, 3sigma of 30 samples",890.5,MHz,extracted\n'
    extracted += "kick,ss_cold vdd=1.32 sample 1,0.002,V,extracted\n"
    limits, csv, readme = write(tmp_path, extracted)
    assert results_table.main([str(csv), "--limits", str(limits), "--readme", str(readme),
                               "--run", "a run"]) == 0
    text = readme.read_text()
    assert "| supply | <= 2 mA | extracted | 0.74 |" in text
    assert "| duty | 45 to 55 % | schematic, extracted | 49.1 to 50.2 |" in text
    assert "| edge (30 samples, 3sigma) | >= 880 MHz | extracted |  |  | 884.2 to 890.5 |  |  |" in text
    assert "| kick (30 samples) at vdd 1.32 | <= 0.05 V | extracted |  | 0.002 |  |  |  |" in text
    assert "| pairs at pair 0 to 3 | >= 0 | not run | not run |  |  |  |  |" in text


def test_results_table_names_the_netlist_of_a_bench(tmp_path):
    limits, csv, readme = write(tmp_path)
    assert results_table.main([str(csv), "--limits", str(limits), "--readme", str(readme),
                               "--run", "a run", "--netlist", "core extracted",
                               "--netlist-of", "carrier=stage copies"]) == 0
    text = readme.read_text()
    assert "| duty | 45 to 55 % | stage copies | 49.1 to 50.2 |" in text
    assert "| edge (30 samples, 3sigma) | >= 880 MHz | not run |" in text
    assert results_table.main([str(csv), "--limits", str(limits), "--readme", str(readme),
                               "--run", "a run", "--netlist-of", "carrier"]) == 1


def test_results_table_rejects_an_unknown_netlist(tmp_path):
    limits, csv, readme = write(tmp_path, VALUES.replace("0.74,mA,schematic", "0.74,mA,layout"))
    assert results_table.main([str(csv), "--limits", str(limits), "--readme", str(readme),
                               "--run", "a run"]) == 1
    assert "stale table" in readme.read_text()


def test_results_table_rejects_a_garbled_value(tmp_path):
    limits, csv, readme = write(tmp_path, VALUES.replace("50.2", "fifty"))
    assert results_table.main([str(csv), "--limits", str(limits), "--readme", str(readme),
                               "--run", "a run"]) == 1


# ============================================================================
# characteristics
# ============================================================================

def characteristics_values(tmp_path, order=1):
    lines = ["row,where,value,unit,netlist"]
    for row, *_ in [(rows[0],) for _, _, rows, _, _ in characteristics.PARAMETERS]:
        lines += [f"{row},tt,10,x,schematic", f"{row},ss_cold,{10 - 3 * order},x,schematic",
                  f"{row},ff_hot,{10 + 5 * order},x,schematic", f"{row},tt sample 2,12,x,schematic"]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_characteristics_take_min_and_max_over_corners_and_typ_at_tt(tmp_path, order):
    out = tmp_path / "table"
    assert characteristics.main([str(characteristics_values(tmp_path, order)), "--out", str(out),
                                 "--run", "run X"]) == 0
    text = out.read_text()
    assert text.startswith(".. generated by tools/characteristics.py from run X")
    first = text.split("   * - Carrier frequency\n")[1].split("   * - ")[0].splitlines()
    low, high = sorted((10 - 3 * order, 10 + 5 * order))
    assert [line.strip("- ").strip() for line in first[0:5]] == [
        "code 4, VCNT 0.6 V, tt", f"{low}", "11", f"{high}", "MHz"]


def test_characteristics_without_a_row_fail(tmp_path, capsys):
    path = characteristics_values(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("tempco,")) + "\n")
    assert characteristics.main([str(path), "--out", str(tmp_path / "table"), "--run", "x"]) == 1
    assert "no value of tempco in the run" in capsys.readouterr().err


# ============================================================================
# run_times
# ============================================================================

def run_folder(folder, start, end, name="run.log", start_file="run.log.cmd"):
    folder.mkdir(parents=True)
    (folder / start_file).write_text("ngspice\n")
    (folder / name).write_text("done\n")
    os.utime(folder / start_file, (start, start))
    os.utime(folder / name, (end, end))


def fault_folder(folder, build_start, build_end):
    folder.mkdir(parents=True)
    for name, at in (("build.log.cmd", build_start), ("build.log", build_end),
                     ("run.log.cmd", build_end), ("run.log", build_end + 500)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (at, at))


def test_run_times_sums_each_bench_and_fault(tmp_path):
    top = tmp_path / "llapso"
    run_folder(top / "spec" / "carrier" / "tt", 1000, 1050)
    run_folder(top / "spec" / "carrier" / "tt_sample_1", 1000, 1030)
    run_folder(top / "spec" / "overlap" / "tt_pair_0", 2000, 2090, "overlap.raw")
    fault_folder(top / "faults" / "tg_off", 3000, 3012)
    run_folder(top / "faults" / "tg_off" / "run" / "spec" / "carrier" / "tt", 3012, 3060)
    # a fault with no build step
    run_folder(top / "faults" / "cal_swap", 4000, 4001)
    run_folder(top / "faults" / "cal_swap" / "run" / "spec" / "cal" / "tt", 4001, 4031,
               "command.log", "command.log.cmd")

    totals = run_times.times(top)
    assert totals == {"carrier": [2, 80.0], "overlap": [1, 90.0], "fault tg_off": [1, 60.0],
                      "fault cal_swap": [1, 30.0]}

    block = run_times.table([("llapso", totals)], "the run")
    rows = [line for line in block.splitlines() if line.startswith("| llapso")]
    assert rows[0] == "| llapso | overlap | 1 | 1.5 | 35 % |"
    assert rows[-1] == "| llapso | fault cal_swap | 1 | 0.5 | 12 % |"
    assert "| all | | 5 | 4.3 | 100 % |" in block


def test_run_times_refuses_a_missing_or_empty_folder(tmp_path):
    with pytest.raises(run_times.TimesError, match="is not a folder"):
        run_times.times(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(run_times.TimesError, match="holds no run"):
        run_times.times(tmp_path / "empty")


def test_run_times_refuses_a_run_that_ends_before_it_starts(tmp_path):
    run_folder(tmp_path / "spec" / "carrier" / "tt", 1000, 900)
    with pytest.raises(run_times.TimesError, match="older than run.log.cmd"):
        run_times.times(tmp_path)
    (tmp_path / "spec" / "carrier" / "tt" / "run.log").unlink()
    with pytest.raises(run_times.TimesError, match="holds no file but run.log.cmd"):
        run_times.times(tmp_path)


def test_run_times_refuses_a_stray_run_folder(tmp_path):
    run_folder(tmp_path / "cells" / "llapso_core", 1000, 1010)
    with pytest.raises(run_times.TimesError, match="outside spec/BENCH/RUN"):
        run_times.times(tmp_path)


def test_run_times_needs_one_pair_of_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# llapso\n")
    run_folder(tmp_path / "llapso" / "spec" / "carrier" / "tt", 1000, 1060)
    assert run_times.main([str(tmp_path / "llapso"), "--readme", str(readme), "--run", "x"]) == 1
    readme.write_text(f"# llapso\n{run_times.BEGIN}\nold\n{run_times.END}\ntail\n")
    assert run_times.main([str(tmp_path / "llapso"), "--readme", str(readme), "--run", "x"]) == 0
    text = readme.read_text()
    assert "old" not in text and "| llapso | carrier | 1 | 1.0 | 100 % |" in text and text.endswith("tail\n")
