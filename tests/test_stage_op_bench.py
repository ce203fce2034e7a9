# ----------------------------------------------------------------------------
# test_stage_op_bench.py: extracted loads of the broken-loop stage copies
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from llapso import stage_op_bench as bench

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).resolve().parents[1]

STAGE = """* llapso_stage
.subckt llapso_stage VDD VDDC VSS NBIAS VGN VGP TRIM0 TRIM1 TRIM2 IN OUT NEXT
XMN OUT GN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XC OUT NEXT cap_cmim w=6.1u l=6.1u m=1
XTRIM VDD VSS TRIM0 TRIM1 TRIM2 OUT NEXT llapso_trim
XWOUT OUT VSS cparasitic C=3f
.ends llapso_stage

.subckt llapso_trim VDD VSS TRIM0 TRIM1 TRIM2 A B
XC0 B M0 cap_cmim w=3.7u l=3.7u m=1
.ends llapso_trim
"""

TOP = """.subckt llapso VDD VSS EN
XWNBIAS NBIAS VSS cparasitic C=8f
XWXA XA VSS cparasitic C=4f
XWXB XB VSS cparasitic C=3.5f
.ends llapso
"""


def femto(values):
    return {key: pytest.approx(value * 1e-15, rel=1e-9) for key, value in values.items()}


# ============================================================================
# Capacitor reading
# ============================================================================

def test_known_core():
    capacitors = bench.read_capacitors((CASES / "core_caps.spice").read_text())
    assert capacitors[("inb", "xa")] == pytest.approx(0.9e-15)
    assert ("ina", "vss") in capacitors and capacitors[("ina", "vss")] == pytest.approx(3e-15)

    loads = bench.stage_loads(capacitors)
    assert loads.ground == femto({
        "INA": 6.0, "INB": 4.0, "XA": 5.0, "XB": 6.0, "GNA": 2.3, "GNB": 2.2,
        "MA0": 1.0, "MA1": 1.4, "MA2": 1.8, "MB0": 1.1, "MB1": 1.5, "MB2": 1.9,
    })
    # ina to stage B's nodes ends on RET, the rest of ina stays on INA
    assert loads.couplings == femto({
        ("INA", "INB"): 0.4, ("INA", "XA"): 0.43, ("RET", "XB"): 0.9,
        ("GNB", "RET"): 0.08, ("INB", "XA"): 0.9,
    })


def test_values_with_suffixes():
    assert bench.spice_value("0.43f") == pytest.approx(0.43e-15)
    assert bench.spice_value("2fF") == pytest.approx(2e-15)
    assert bench.spice_value("1.5e-15") == pytest.approx(1.5e-15)
    assert bench.spice_value("3Meg") == pytest.approx(3e6)
    assert bench.spice_value("7m") == pytest.approx(7e-3)
    for text in ("1.4e-1x5", "f", "0.43q", "1pq"):
        with pytest.raises(ValueError):
            bench.spice_value(text)


def test_garbled_core_fails():
    with pytest.raises(bench.LoadError, match="line 20: '1.4e-1x5' is not a SPICE number"):
        bench.read_capacitors((CASES / "core_caps_garbled.spice").read_text())


def test_core_with_a_missing_node_fails():
    capacitors = bench.read_capacitors((CASES / "core_caps_missing_node.spice").read_text())
    with pytest.raises(bench.LoadError, match="loop nodes xstb_gn are not in the extracted core"):
        bench.stage_loads(capacitors)


@pytest.mark.parametrize("text, words", [
    (".subckt llapso_other A\nC1 A 0 1f\n.ends\n", "no subcircuit llapso_core"),
    (".subckt llapso_core A\nC1 A 0 1f\n", "has no .ends"),
    (".subckt llapso_core A\nX1 A 0 cap_cmim w=1u l=1u\n.ends\n", "holds no capacitors"),
    (".subckt llapso_core A\nC1 A 0\n.ends\n", "line 2: capacitor without two nodes and a value"),
    (".subckt llapso_core A\nC1 A 0 -1f\n.ends\n", "line 2: negative capacitance"),
])
def test_broken_core_fails(text, words):
    with pytest.raises(bench.LoadError, match=words):
        bench.read_capacitors(text)


# ============================================================================
# Stage pair
# ============================================================================

def test_wire_loads_of_the_top_level():
    assert bench.wire_loads(TOP) == femto({"XA": 4.0, "XB": 3.5})
    with pytest.raises(bench.LoadError, match="no wire load on XB"):
        bench.wire_loads(TOP.replace("XWXB XB", "XWXB XC"))


def test_pair_netlist():
    loads = bench.stage_loads(bench.read_capacitors((CASES / "core_caps.spice").read_text()))
    lines = bench.pair_netlist(STAGE, loads, {"XA": 4e-15, "XB": 4e-15}).splitlines()
    assert ".subckt llapso_stage_loop VDD VDDC VSS NBIAS VGN VGP TRIM0 TRIM1 TRIM2 IN OUT NEXT GN M0 M1 M2" in lines
    assert ".subckt llapso_trim_loop VDD VSS TRIM0 TRIM1 TRIM2 A B M0 M1 M2" in lines
    assert "XTRIM VDD VSS TRIM0 TRIM1 TRIM2 OUT NEXT M0 M1 M2 llapso_trim_loop" in lines
    assert not any(line.startswith("XWOUT") for line in lines)
    assert "XSTB VDD VDDC VSS NBIAS VGN VGP TRIM0 TRIM1 TRIM2 INB XB RET GNB MB0 MB1 MB2 llapso_stage_loop" in lines
    assert "XGINA INA VSS cparasitic c=6f" in lines
    assert "XCRET_XB RET XB cparasitic c=0.9f" in lines
    assert "XWXA XA VSS cparasitic c=4f" in lines
    assert lines[-1] == ".ends llapso_pair_loop"


def test_pair_needs_both_cells():
    loads = bench.Loads({}, {})
    with pytest.raises(bench.LoadError, match="llapso_trim"):
        bench.pair_netlist(STAGE.split(".subckt llapso_trim")[0], loads, {})


# ============================================================================
# Bench
# ============================================================================

def test_bench_needs_signoff(tmp_path):
    with pytest.raises(bench.LoadError, match="SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set"):
        bench.setting_from({}, ROOT)


def test_deck_includes_the_cells_and_the_pair(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    lines = bench.deck(bench.setting_from(environment, ROOT)).splitlines()
    assert lines[0].startswith("llapso stage_op")
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert str(tmp_path / bench.LOADS) in includes
    assert str(ROOT / "benches/fixture.spice") in includes


def test_figures_of_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nheadroom_v03 = 0.25\nNote: a = b\ngmr_v03 = 13.2\n")
    assert bench.printed_figures(log) == [("headroom_v03", 0.25), ("gmr_v03", 13.2)]
    log.write_text("headroom_v03 = nan\n")
    with pytest.raises(bench.LoadError, match="headroom_v03 is not a finite number"):
        bench.printed_figures(log)
    log.write_text("Circuit: x\n")
    with pytest.raises(bench.LoadError, match="holds no figures"):
        bench.printed_figures(log)
