# ----------------------------------------------------------------------------
# test_cir2sch.py: schematic generator, junctions and source checks
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cir2sch  # noqa: E402

BANNER = "* " + "-" * 40 + "\n* {name}.cir: test cell\n* " + "-" * 40 + "\n"


def cell(tmp_path, name, body):
    path = tmp_path / f"{name}.cir"
    path.write_text(BANNER.format(name=name) + body)
    return path


def test_junctions_of_two_fingers():
    source_area, drain_area, source_perimeter, drain_perimeter = cir2sch.junctions(2e-6, 2)
    assert source_area == pytest.approx(0.68e-12)
    assert drain_area == pytest.approx(0.38e-12)
    assert source_perimeter == pytest.approx(5.36e-6)
    assert drain_perimeter == pytest.approx(2.76e-6)


def test_junctions_of_one_finger():
    source_area, drain_area, source_perimeter, drain_perimeter = cir2sch.junctions(1e-6, 1)
    assert source_area == drain_area == pytest.approx(0.34e-12)
    assert source_perimeter == drain_perimeter == pytest.approx(2.68e-6)


def test_schematic_carries_sizes_junctions_and_reasons(tmp_path):
    path = cell(tmp_path, "tcell", ".subckt tcell A Y VDD VSS\n"
                "* pull-down\n"
                "XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; short channel for speed\n"
                "XC Y VSS cap_cmim w=5u l=5u ; load\n"
                ".ends tcell\n")
    assert cir2sch.main([str(path), "--out", str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "tcell.sch").read_text()
    assert "as=0.68p ad=0.38p ps=5.36u pd=2.76u" in text
    assert "short channel for speed" in text
    assert "lab=VDD" in text
    assert cir2sch.main([str(path), "--out", str(tmp_path / "out"), "--check"]) == 0


@pytest.mark.parametrize("body, words", [
    ("XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2\n", "no reason"),
    ("XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; ok\n+ extra\n", "continuation"),
    ("XMN Y A VSS VSS sg13_lv_nmos w={2u} l=0.13u ng=2 ; ok\n", "expressions"),
    ("XMN Y A VSS VSS sg13_lv_nmos l=0.13u ng=2 ; ok\n", "lacks w="),
    ("RX Y VSS 1k ; ideal\n", "only X instances"),
    ("XQ Y A VSS nokit_fet w=1u ; ok\n", "unknown device"),
    ("XC Y VSS cap_cmim w=5u l=5u m=2 ; ok\n", "repeat the instance"),
])
def test_bad_sources_fail(tmp_path, capsys, body, words):
    path = cell(tmp_path, "tcell", ".subckt tcell A Y VDD VSS\n" + body + ".ends tcell\n")
    assert cir2sch.main([str(path), "--out", str(tmp_path / "out")]) == 2
    assert words in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_stale_schematic_is_reported(tmp_path):
    path = cell(tmp_path, "tcell", ".subckt tcell A Y VDD VSS\n"
                "XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; ok\n.ends tcell\n")
    out = tmp_path / "out"
    assert cir2sch.main([str(path), "--out", str(out)]) == 0
    path.write_text(path.read_text().replace("w=2u", "w=4u"))
    assert cir2sch.main([str(path), "--out", str(out), "--check"]) == 1
