# ----------------------------------------------------------------------------
# test_tools.py: netlist trimming and the generated doc tables
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import netlist_cell    # noqa: E402
import results_table   # noqa: E402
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
           "loop_gain_code7_v{v}", "loop_freq_mhz_code7_v{v}")


def printout(corners, skip=None):
    lines = []
    for number, corner in enumerate(corners):
        items = []
        for v in ("03", "09"):
            items += [f"{name.format(v=v)}={number + 0.5}" for name in FIGURES
                      if name.format(v=v) != skip]
        items.append("bias_ratio=2.1")
        lines.append(f"stage_op {corner}: " + ", ".join(items))
    return "\n".join(["row x, met", *lines, "Not a sign-off."])


def test_stage_op_table_has_both_ends_of_every_corner():
    text = stage_op_table.table(stage_op_table.parse(printout(stage_op_table.CORNERS)), "run")
    assert text.count("   * - ") == 1 + 2 * len(stage_op_table.CORNERS)
    assert "   * - ss_hot" in text
    assert "     - 2.10" in text


def test_stage_op_table_missing_corner_fails():
    with pytest.raises(stage_op_table.TableError, match="ff_hot"):
        stage_op_table.parse(printout(stage_op_table.CORNERS[:-1]))


def test_stage_op_table_missing_figure_fails():
    corners = stage_op_table.parse(printout(stage_op_table.CORNERS, skip="gmr_v09"))
    with pytest.raises(stage_op_table.TableError, match="gmr_v09"):
        stage_op_table.table(corners, "run")


def test_stage_op_table_garbled_value_fails():
    with pytest.raises(stage_op_table.TableError):
        stage_op_table.parse("stage_op tt: gmr_v03=abc")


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
    assert "| duty | 45 to 55 % | 49.1 to 50.2 | 51.5 | not run | not run | not run |" in text
    assert "| supply | <= 2 mA | 0.74 |  |  |  |  |" in text
    assert "| mismatch (30 samples) | <= 6 | 0.2 to 1.5 |  |  |  |  |" in text


def test_results_table_rejects_extracted_values(tmp_path):
    limits, csv, readme = write(tmp_path, VALUES.replace("0.74,mA,schematic", "0.74,mA,extracted"))
    assert results_table.main([str(csv), "--limits", str(limits), "--readme", str(readme),
                               "--run", "a run"]) == 1
    assert "stale table" in readme.read_text()


def test_results_table_rejects_a_garbled_value(tmp_path):
    limits, csv, readme = write(tmp_path, VALUES.replace("50.2", "fifty"))
    assert results_table.main([str(csv), "--limits", str(limits), "--readme", str(readme),
                               "--run", "a run"]) == 1
