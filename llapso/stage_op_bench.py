# ----------------------------------------------------------------------------
# stage_op_bench.py: stage operating point on the extracted loads
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from llapso.model_bench import NGSPICE_ERRORS
from llapso.post import PostError, stage_op_figures
from llapso.rawfile import RawFileError, read_raw


class LoadError(Exception):
    pass


# ============================================================================
# Settings
# ============================================================================

CORE     = "llapso_core"
DECK     = "benches/stage_op.spice"
STAGE    = "build/spice/llapso_stage.spice"
TOP      = "build/spice/llapso.spice"
LOADS    = "stage_loads.spice"
RAW      = "stage_op.raw"

# Loop nodes of the extracted core and the ports of the stage pair that stand
# for them. Every other net of the core is taken as AC ground.
LOOP_NODES = {
    "ina":           "INA",
    "inb":           "INB",
    "xa":            "XA",
    "xb":            "XB",
    "xsta_gn":       "GNA",
    "xstb_gn":       "GNB",
    "xsta_xtrim_m0": "MA0",
    "xsta_xtrim_m1": "MA1",
    "xsta_xtrim_m2": "MA2",
    "xstb_xtrim_m0": "MB0",
    "xstb_xtrim_m1": "MB1",
    "xstb_xtrim_m2": "MB2",
}
STAGE_B = {"XB", "GNB", "MB0", "MB1", "MB2"}

# Internal nodes of the schematic cells brought out as ports of their copies
STAGE_PORTS = ("GN", "M0", "M1", "M2")
TRIM_PORTS  = ("M0", "M1", "M2")
COPY        = "_loop"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER   = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(meg|[tgkmunpfa])f?)?$", re.I)


# ============================================================================
# Capacitors of the extracted core
# ============================================================================

def spice_value(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


def _lines(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_capacitors(text: str, cell: str = CORE) -> dict[tuple[str, str], float]:
    """Capacitors of one subcircuit, summed by node pair (nodes in lower case)."""
    inside, closed, capacitors = False, False, defaultdict(float)
    for number, line in enumerate(_lines(text), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif inside and keyword == ".ends":
            closed = True
            break
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise LoadError(f"line {number}: capacitor without two nodes and a value: {line.strip()}")
            try:
                farads = spice_value(words[3])
            except ValueError as error:
                raise LoadError(f"line {number}: {error}") from None
            if farads < 0:
                raise LoadError(f"line {number}: negative capacitance: {line.strip()}")
            first, second = words[1].lower(), words[2].lower()
            if first != second:
                capacitors[tuple(sorted((first, second)))] += farads
    if not inside:
        raise LoadError(f"no subcircuit {cell}")
    if not closed:
        raise LoadError(f"subcircuit {cell} has no .ends")
    if not capacitors:
        raise LoadError(f"subcircuit {cell} holds no capacitors")
    return dict(capacitors)


@dataclass
class Loads:
    ground:    dict[str, float]
    couplings: dict[tuple[str, str], float]


def stage_loads(capacitors: dict[tuple[str, str], float]) -> Loads:
    """Loads of the stage pair: each loop node to AC ground, and between loop nodes.

    The pair breaks the loop at stage A's input. A capacitor from ina to a
    node of stage B bridges stage B's series C, so it ends on RET, where that
    C ends; every other capacitor at ina stays on INA.
    """
    seen = {node for pair in capacitors for node in pair}
    missing = [node for node in LOOP_NODES if node not in seen]
    if missing:
        raise LoadError(f"loop nodes {', '.join(missing)} are not in the extracted core")

    ground, couplings = defaultdict(float), defaultdict(float)
    for (first, second), farads in capacitors.items():
        ports = [LOOP_NODES.get(first), LOOP_NODES.get(second)]
        if ports[0] is None and ports[1] is None:
            continue
        if None in ports:
            ground[ports[0] or ports[1]] += farads
            continue
        if "INA" in ports and (set(ports) & STAGE_B):
            ports[ports.index("INA")] = "RET"
        couplings[tuple(sorted(ports))] += farads
    return Loads(dict(ground), dict(couplings))


def wire_loads(text: str, nodes=("XA", "XB")) -> dict[str, float]:
    """Wire loads that the top level places on the given nodes (cparasitic)."""
    loads = {}
    for line in _lines(text):
        words = line.split()
        if len(words) < 5 or words[3].lower() != "cparasitic" or words[1].upper() not in nodes:
            continue
        values = [word.split("=", 1)[1] for word in words[4:] if word.lower().startswith("c=")]
        if len(values) != 1:
            raise LoadError(f"wire load without one value: {line.strip()}")
        try:
            loads[words[1].upper()] = loads.get(words[1].upper(), 0.0) + spice_value(values[0])
        except ValueError as error:
            raise LoadError(str(error)) from None
    missing = [node for node in nodes if node not in loads]
    if missing:
        raise LoadError(f"no wire load on {', '.join(missing)} at the top level")
    return loads


# ============================================================================
# Stage pair netlist
# ============================================================================

def _copies(text: str) -> list[str]:
    """llapso_stage and llapso_trim with their loop nodes brought out as ports."""
    lines, current, seen = [], None, set()
    for line in _lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            seen.add(current)
            ports = {"llapso_stage": STAGE_PORTS, "llapso_trim": TRIM_PORTS}.get(current, ())
            words = words[:2] + words[2:] + list(ports)
            words[1] += COPY
        elif keyword == ".ends":
            words = [".ends", current + COPY]
            current = None
        elif "cparasitic" in (word.lower() for word in words):
            continue
        elif current == "llapso_stage" and words[-1] == "llapso_trim":
            words = words[:-1] + list(TRIM_PORTS) + ["llapso_trim" + COPY]
        lines.append(" ".join(words))
    missing = sorted({"llapso_stage", "llapso_trim"} - seen)
    if missing:
        raise LoadError(f"no subcircuit {', '.join(missing)} in the stage netlist")
    return lines


def _femto(farads: float) -> str:
    return f"{farads * 1e15:.5g}f"


def pair_netlist(stage_text: str, loads: Loads, wires: dict[str, float]) -> str:
    common = "VDD VDDC VSS NBIAS VGN VGP TRIM0 TRIM1 TRIM2"
    lines = _copies(stage_text) + [
        "",
        f".subckt llapso_pair{COPY} {common} INA XA INB XB RET",
        f"XSTA {common} INA XA INB GNA MA0 MA1 MA2 llapso_stage{COPY}",
        f"XSTB {common} INB XB RET GNB MB0 MB1 MB2 llapso_stage{COPY}",
    ]
    for port, farads in sorted(loads.ground.items()):
        lines.append(f"XG{port} {port} VSS cparasitic c={_femto(farads)}")
    for (first, second), farads in sorted(loads.couplings.items()):
        lines.append(f"XC{first}_{second} {first} {second} cparasitic c={_femto(farads)}")
    for node, farads in sorted(wires.items()):
        lines.append(f"XW{node} {node} VSS cparasitic c={_femto(farads)}")
    lines.append(f".ends llapso_pair{COPY}")
    return "\n".join(lines) + "\n"


def load_figures(loads: Loads) -> list[tuple[str, float]]:
    figures = [(f"c_{port.lower()}_ff", loads.ground.get(port, 0.0) * 1e15)
               for port in sorted(set(LOOP_NODES.values()))]
    figures += [(f"c_{first.lower()}_{second.lower()}_ff", farads * 1e15)
                for (first, second), farads in sorted(loads.couplings.items())
                if not ({first, second} & {"MA0", "MA1", "MA2", "MB0", "MB1", "MB2"})]
    return figures


# ============================================================================
# Bench
# ============================================================================

@dataclass(frozen=True)
class Setting:
    folder:  Path
    header:  Path
    netlist: Path
    root:    Path


def setting_from(environment: dict[str, str], root: Path) -> Setting:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise LoadError(f"{', '.join(missing)} not set; signoff runs this bench")
    paths = [Path(environment[name]) for name in names]
    for path in paths + [root / DECK, root / STAGE, root / TOP]:
        if not path.exists():
            raise LoadError(f"{path} does not exist")
    return Setting(*paths, root)


def deck(setting: Setting) -> str:
    """The stage_op deck with the signoff header and cells, and paths made absolute."""
    template = (setting.root / DECK).read_text().splitlines()
    lines = [template[0], f".include {setting.header}", f".include {setting.netlist}"]
    for line in template[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            if words[1] == LOADS:
                line = f".include {setting.folder / LOADS}"
            elif (setting.root / words[1]).is_file():
                line = f".include {setting.root / words[1]}"
            else:
                raise LoadError(f"{DECK} includes {words[1]}, which is neither a project file nor {LOADS}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(setting: Setting, text: str) -> Path:
    """Run the deck; its log is run.log, as the stage-op table expects."""
    path, log, raw = setting.folder / "stage_op.sp", setting.folder / "run.log", setting.folder / RAW
    path.write_text(text)
    raw.unlink(missing_ok=True)
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    found = NGSPICE_ERRORS.search(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise LoadError(f"ngspice failed on {path.name} ({reason}); see {log}")
    if not raw.is_file():
        raise LoadError(f"ngspice wrote no {RAW}; see {log}")
    return raw


def printed_figures(log: Path) -> list[tuple[str, float]]:
    figures = []
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise LoadError(f"{log.name}: {match.group(1)} is not a finite number ({match.group(2)!r})")
            figures.append((match.group(1), value))
    if not figures:
        raise LoadError(f"{log.name} holds no figures")
    return figures


def bench(setting: Setting) -> list[tuple[str, float]]:
    capacitors = read_capacitors(setting.netlist.read_text())
    loads = stage_loads(capacitors)
    wires = wire_loads((setting.root / TOP).read_text())
    (setting.folder / LOADS).write_text(
        f"* stage pair with the loads of {CORE} from {setting.netlist}, written by llapso.stage_op_bench\n"
        + pair_netlist((setting.root / STAGE).read_text(), loads, wires))

    raw = simulate(setting, deck(setting))
    operating = printed_figures(setting.folder / "run.log")
    loop = stage_op_figures(read_raw(raw))

    # post.log holds the loop figures, beside run.log, for the stage-op table
    (setting.folder / "post.log").write_text("".join(f"{name} = {value:.9g}\n" for name, value in loop))
    return operating + loop + load_figures(loads)


def main() -> int:
    try:
        setting = setting_from(dict(os.environ), Path.cwd())
        figures = bench(setting)
    except (LoadError, PostError, RawFileError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"llapso.stage_op_bench: {message}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
