# ----------------------------------------------------------------------------
# test_kit_rules.py: latch-up and wide-metal spacing checks
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
sys.path.insert(0, str(SCRIPT.parent))

import kit_rules  # noqa: E402

FIGURES = ["lub_violations", "m1_wide_space_violations", "mx_wide_space_violations",
           "mx_wide10_space_violations", "tm2_wide_space_violations"]

# Substrate tie and an N+ area 5 um from it
TIE       = [(kit_rules.ACTIV, (0, 0, 2, 2)), (kit_rules.PSD, (-0.5, -0.5, 2.5, 2.5))]
NEAR_NFET = [(kit_rules.ACTIV, (7, 0, 9, 2))]
BASE      = TIE + NEAR_NFET


# ============================================================================
# Layout drawing
# ============================================================================

def draw(cell, shapes):
    layout = cell.layout()
    for layer, (left, bottom, right, top) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def write(tmp_path, shapes, name="chip"):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout.create_cell(name), shapes)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def pair(layer, width, space, run, x=0.0, y=20.0):
    """Two horizontal lines of one width, one space apart over one run."""
    return [(layer, (x, y, x + run, y + width)),
            (layer, (x, y + width + space, x + run, y + 2 * width + space))]


def run_rules(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=120)


def figures(path, *options):
    result = run_rules(path, *options)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(values) == FIGURES
    return {name: int(value) for name, value in values.items()}


def expect(path, **nonzero):
    wanted = {name: 0 for name in FIGURES}
    wanted.update(nonzero)
    assert figures(path) == wanted


# ============================================================================
# Layer table
# ============================================================================

def test_layers_match_the_kit_layer_table():
    table = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    kit = {}
    for entry in ElementTree.parse(table).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            kit[name] = (int(layer), int(datatype))

    ours = {"Activ.drawing": kit_rules.ACTIV, "pSD.drawing": kit_rules.PSD,
            "nSD.block": kit_rules.NSD_BLOCK, "NWell.drawing": kit_rules.NWELL}
    ours.update({f"{name}.drawing": layer for name, layer in kit_rules.METALS.items()})
    assert {name: kit.get(name) for name in ours} == ours


# ============================================================================
# Clean layout
# ============================================================================

def test_clean_layout_reports_zero(tmp_path):
    metals = kit_rules.METALS
    shapes = (BASE
              + pair(metals["Metal1"], 0.5, 0.22, 2)
              + pair(metals["Metal2"], 0.5, 0.24, 2)
              + pair(metals["Metal3"], 12, 0.6, 12)
              + pair(metals["TopMetal2"], 6, 5, 60))
    expect(write(tmp_path, shapes))


# ============================================================================
# LU.b
# ============================================================================

def test_n_active_from_19_to_25_um_is_one_violation(tmp_path):
    shapes = TIE + [(kit_rules.ACTIV, (21, 0, 27, 2))]
    path = write(tmp_path, shapes)
    expect(path, lub_violations=1)
    assert "Activ LU.b at (22.000, 0.000) to (27.000, 2.000) um" in run_rules(path).stderr


def test_n_active_19_um_away_is_clean(tmp_path):
    expect(write(tmp_path, TIE + [(kit_rules.ACTIV, (21, 0, 21.5, 2))]))


def test_n_active_inside_nwell_is_exempt(tmp_path):
    shapes = TIE + [(kit_rules.ACTIV, (21, 0, 27, 2)), (kit_rules.NWELL, (20, -1, 28, 3))]
    expect(write(tmp_path, shapes))


def test_p_tap_inside_nwell_is_no_substrate_tie(tmp_path):
    shapes = BASE + [(kit_rules.NWELL, (-1, -1, 3, 3))]
    expect(write(tmp_path, shapes), lub_violations=1)


def test_nsd_block_is_not_n_active(tmp_path):
    shapes = TIE + [(kit_rules.ACTIV, (40, 0, 42, 2)), (kit_rules.NSD_BLOCK, (39, -1, 43, 3))]
    expect(write(tmp_path, shapes))


# ============================================================================
# Metal1
# ============================================================================

def test_metal1_wide_lines_too_close(tmp_path):
    path = write(tmp_path, BASE + pair(kit_rules.METALS["Metal1"], 0.5, 0.20, 2))
    expect(path, m1_wide_space_violations=1)
    assert "Metal1 M1.e at (0.000, 20.500) to (2.000, 20.700) um" in run_rules(path).stderr


def test_metal1_wide_line_beside_narrow_line(tmp_path):
    metal1 = kit_rules.METALS["Metal1"]
    shapes = BASE + [(metal1, (0, 20, 2, 20.5)), (metal1, (0, 20.7, 2, 20.9))]
    expect(write(tmp_path, shapes), m1_wide_space_violations=1)


def test_metal1_narrow_lines_at_tight_space(tmp_path):
    expect(write(tmp_path, BASE + pair(kit_rules.METALS["Metal1"], 0.3, 0.20, 2)))


def test_metal1_run_of_one_micron(tmp_path):
    expect(write(tmp_path, BASE + pair(kit_rules.METALS["Metal1"], 0.5, 0.20, 1)))


def test_violations_in_placed_cells_count_per_placement(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    chip = layout.create_cell("chip")
    wires = layout.create_cell("wires")
    draw(chip, BASE)
    draw(wires, pair(kit_rules.METALS["Metal1"], 0.5, 0.20, 2))
    for offset in (0, 10):
        chip.insert(db.DCellInstArray(wires.cell_index(), db.DTrans(db.DVector(offset, 0))))
    path = tmp_path / "chip.gds"
    layout.write(str(path))
    expect(path, m1_wide_space_violations=2)


# ============================================================================
# Metal2 to Metal5
# ============================================================================

@pytest.mark.parametrize("name", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_metal_wide_lines_too_close(tmp_path, name):
    path = write(tmp_path, BASE + pair(kit_rules.METALS[name], 0.5, 0.22, 2))
    expect(path, mx_wide_space_violations=1)
    assert f"{name} Mn.e at" in run_rules(path).stderr


def test_metal2_narrow_lines_at_tight_space(tmp_path):
    expect(write(tmp_path, BASE + pair(kit_rules.METALS["Metal2"], 0.39, 0.22, 2)))


def test_metal2_short_run(tmp_path):
    expect(write(tmp_path, BASE + pair(kit_rules.METALS["Metal2"], 0.5, 0.22, 0.9)))


def test_metal2_very_wide_lines_too_close(tmp_path):
    path = write(tmp_path, BASE + pair(kit_rules.METALS["Metal2"], 12, 0.5, 12))
    expect(path, mx_wide10_space_violations=1)
    assert "Metal2 Mn.f at" in run_rules(path).stderr


def test_metal2_ten_micron_lines_at_tight_space(tmp_path):
    expect(write(tmp_path, BASE + pair(kit_rules.METALS["Metal2"], 10, 0.5, 12)))


def test_metal2_very_wide_lines_short_run(tmp_path):
    expect(write(tmp_path, BASE + pair(kit_rules.METALS["Metal2"], 12, 0.5, 9)))


# ============================================================================
# TopMetal2
# ============================================================================

def test_topmetal2_wide_lines_too_close(tmp_path):
    path = write(tmp_path, BASE + pair(kit_rules.METALS["TopMetal2"], 6, 4, 60))
    expect(path, tm2_wide_space_violations=1)
    assert "TopMetal2 TM2.bR at" in run_rules(path).stderr


def test_topmetal2_five_micron_lines_at_tight_space(tmp_path):
    expect(write(tmp_path, BASE + pair(kit_rules.METALS["TopMetal2"], 5, 4, 60)))


def test_topmetal2_short_run(tmp_path):
    expect(write(tmp_path, BASE + pair(kit_rules.METALS["TopMetal2"], 6, 4, 40)))


# ============================================================================
# Top cell choice
# ============================================================================

def two_tops(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout.create_cell("chip"), BASE + pair(kit_rules.METALS["Metal1"], 0.5, 0.20, 2))
    draw(layout.create_cell("spare"), BASE)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    return path


def test_named_top_cell_among_several(tmp_path):
    path = two_tops(tmp_path)
    assert figures(path, "--top", "chip")["m1_wide_space_violations"] == 1
    assert figures(path, "--top", "spare")["m1_wide_space_violations"] == 0


# ============================================================================
# Inputs that cannot be checked
# ============================================================================

def empty_layout(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    return path


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a layout stream")
    return path


def absent(tmp_path):
    return tmp_path / "absent.gds"


def metal_only(tmp_path):
    return write(tmp_path, pair(kit_rules.METALS["Metal1"], 0.5, 0.20, 2))


@pytest.mark.parametrize("make, options, message", [
    (absent,       [],                  "no such file"),
    (garbled,      [],                  "cannot read"),
    (empty_layout, [],                  "no top cell"),
    (two_tops,     [],                  "several top cells"),
    (two_tops,     ["--top", "absent"], "no cell named absent"),
    (metal_only,   [],                  "no Activ"),
])
def test_unusable_input_fails(tmp_path, make, options, message):
    result = run_rules(make(tmp_path), *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
