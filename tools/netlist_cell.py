#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_cell.py: trims an xschem netlist to its subcircuits
# ----------------------------------------------------------------------------
import argparse
import pathlib
import sys


def subcircuits(text):
    blocks = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if "IS MISSING" in line:
            raise ValueError(f"xschem found no symbol: {line.strip('* ')}")
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]}")
            current = [line]
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            current.append(".ends " + current[0].split()[1])
            blocks.append(current)
            current = None
        elif keyword == ".end":
            continue
        elif current is None:
            raise ValueError(f"line outside a subcircuit: {line}")
        else:
            current.append(line)
    if current is not None:
        raise ValueError("netlist ends inside a subcircuit")
    return blocks


def main():
    parser = argparse.ArgumentParser(description="keep the subcircuits of an xschem netlist")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("cell")
    parser.add_argument("--top-only", action="store_true")
    parser.add_argument("-o", "--output", type=pathlib.Path, required=True)
    args = parser.parse_args()

    try:
        blocks = subcircuits(args.netlist.read_text())
    except (OSError, ValueError) as error:
        print(f"netlist_cell: {args.netlist}: {error}", file=sys.stderr)
        return 1
    names = [block[0].split()[1] for block in blocks]
    if args.cell not in names:
        print(f"netlist_cell: {args.netlist} has no .subckt {args.cell}", file=sys.stderr)
        return 1
    if args.top_only:
        blocks = [block for block in blocks if block[0].split()[1] == args.cell]

    lines = [f"* {args.cell}: netlisted by xschem from xschem/{args.cell}.sch (generated, do not edit)"]
    for block in blocks:
        lines.extend(block)
        lines.append("")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
