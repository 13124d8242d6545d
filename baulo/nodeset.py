"""Starting guess for Newton: every node of the analog top at the end of a start-up transient."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

from baulo import rawdata

PREFIX = "xrig.xdut."

# drawn blocks, simulated from their extraction, whose inner nodes are x1_n for the schematic's x1.n
DRAWN = ("xcore",)
EXTRACTED_NODE = re.compile(r"^(v\(" + re.escape(PREFIX) + r"(?:" + "|".join(DRAWN) + r")\.)(x[a-z0-9]+)_(\w+\))$")
SETTINGS = ("1.8", "2.5", "3.3")
LIMITS = Path("signoff/baulo.limits.toml")


def final_values(raw):
    names = [name for name in rawdata.names(raw)
             if name.lower().startswith("v(" + PREFIX) and "#" not in name]
    if not names:
        raise rawdata.RawDataError(f"{raw}: no node of {PREFIX} in the file")
    vectors = rawdata.load(raw, names)
    return {name.lower(): vectors[name][-1] for name in names}


def setting_choice(low, middle, high):
    """Expression that picks one of three values by the deck's vset parameter."""
    return f"vset < 2 ? {low:.6g} : vset < 3 ? {middle:.6g} : {high:.6g}"


def nodeset_lines(low, middle, high):
    """One line a node, its value chosen by the deck's vset parameter."""
    nodes = sorted(set(low) & set(middle) & set(high))
    return [f".nodeset {node}={{{setting_choice(low[node], middle[node], high[node])}}}" for node in nodes]


def schematic_names(values):
    """The same guess under the schematic's node names, for runs with --schematic.

    Inner nodes of a drawn block that have a schematic name get it back; the
    extraction's own wires (net_..., x12) are left out.
    """
    renamed = {}
    for name, value in values.items():
        if not any(name.startswith(f"v({PREFIX}{block}.") for block in DRAWN):
            renamed[name] = value
        elif match := EXTRACTED_NODE.match(name):
            renamed[f"{match.group(1)}{match.group(2)}.{match.group(3)}"] = value
    return renamed


def corner_lines(corners):
    """One line a node, chosen first by the corner's logic supply and then by vset.

    corners maps each corner's vccd to its (low, middle, high) node values. The
    corners' vccd values are distinct and no bench overrides vccd, so it names the
    corner inside a deck, where the corner's name is not visible.
    """
    if not corners:
        raise rawdata.MeasurementError("no corner to make a starting guess from")
    if len(corners) == 1:
        return nodeset_lines(*next(iter(corners.values())))
    ordered = sorted(corners.items())
    nodes = sorted(set.intersection(*(set(values) for _, states in ordered for values in states)))
    lines = []
    for node in nodes:
        choices = [f"({setting_choice(*(values[node] for values in states))})" for _, states in ordered]
        expression = choices[-1]
        for (vccd, _), (next_vccd, _), choice in reversed(list(zip(ordered, ordered[1:], choices))):
            expression = f"vccd < {(vccd + next_vccd) / 2:.4g} ? {choice} : {expression}"
        lines.append(f".nodeset {node}={{{expression}}}")
    return lines


def corner_vccd(limits=LIMITS):
    corners = tomllib.loads(Path(limits).read_text())["corner"]
    return {corner["name"]: float(corner["params"]["vccd"]) for corner in corners}


def write_corner(output):
    """Post step of the start-up bench: this corner's end states, one file a corner."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise rawdata.MeasurementError("SIGNOFF_CORNER is not set")
    states = [final_values(folder / f"startup_{setting}.raw") for setting in SETTINGS]
    nodes = sorted(set.intersection(*(set(state) for state in states)))
    path = Path(output) / f"{corner}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(node + "".join(f" {state[node]:.6g}" for state in states) + "\n" for node in nodes))
    print(f"nodes = {len(nodes)}")


def read_corner(path):
    states = ({}, {}, {})
    for line in Path(path).read_text().splitlines():
        node, *values = line.split()
        if len(values) != len(SETTINGS):
            raise rawdata.MeasurementError(f"{path}: cannot read '{line}'")
        for state, value in zip(states, values):
            state[node] = float(value)
    if not states[0]:
        raise rawdata.MeasurementError(f"{path}: no node")
    return states


def merge(folder, output, limits=LIMITS, schematic=None):
    """Every corner's end states into one nodeset file, and optionally under the schematic's names."""
    vccd = corner_vccd(limits)
    corners = {}
    for name, supply in vccd.items():
        path = Path(folder) / f"{name}.txt"
        if not path.is_file():
            raise rawdata.MeasurementError(f"{path}: no start-up state for corner {name}")
        corners[supply] = read_corner(path)
    if len(set(vccd.values())) != len(vccd):
        raise rawdata.MeasurementError("two corners share a vccd value, so a deck cannot tell them apart")
    header = (f"* Generated by baulo/nodeset.py from benches/startup_state.sp at corners "
              f"{', '.join(vccd)}, do not edit\n")
    outputs = [(output, corners)]
    if schematic:
        outputs.append((schematic, {supply: tuple(schematic_names(values) for values in states)
                                    for supply, states in corners.items()}))
    for path, guess in outputs:
        lines = corner_lines(guess)
        Path(path).write_text(header + "\n".join(lines) + "\n")
        print(f"nodeset: {len(lines)} nodes at {len(guess)} corners into {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="step", required=True)
    corner = sub.add_parser("corner", help="write this corner's end states (a bench's post step)")
    corner.add_argument("folder")
    joined = sub.add_parser("merge", help="join every corner's end states into one nodeset file")
    joined.add_argument("folder")
    joined.add_argument("output")
    joined.add_argument("--schematic", help="a second file under the schematic's node names")
    args = parser.parse_args(argv)
    try:
        if args.step == "corner":
            write_corner(args.folder)
        else:
            merge(args.folder, args.output, schematic=args.schematic)
    except (rawdata.MeasurementError, KeyError, OSError) as error:
        sys.exit(f"nodeset: {error}")


if __name__ == "__main__":
    main()
