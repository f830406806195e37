#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py  Results tables from a whole sign-off run
# ==============================================================================

"""Writes the electrical-characteristics and carrier-power tables of
doc/datasheet.md, and the results table of README.md, from the folders that
`signoff run` leaves in build/signoff. Each table sits between a pair of
marker comments that name this script, and the rest of each file is kept.

The worst figure of every row is the sign-off command's own; this script only
names the source of each row and reads the extra figures of the heavy and
light benches from their run logs.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONFIGS = ["signoff/gratwin.toml", "signoff/doubler.toml"]
CORNERS = ["tt", "ss_cold", "ff_hot"]

# An echoed figure ("name = 83.659") or an ngspice measure
# ("pin  =  1.524100e-03 from=  3.5e-06 to=  5e-06").
FIGURE_LINE = re.compile(r"^(\w+)\s+=\s+(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s+(?:at|from)=.*)?\s*$")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_config(path):
    """A configuration with its included file merged in, tables appended."""
    config = tomllib.loads(Path(path).read_text())
    include = config.pop("include", None)
    if include:
        base = load_config(ROOT / include)
        for key, value in config.items():
            if isinstance(value, list) and isinstance(base.get(key), list):
                base[key] = base[key] + value
            else:
                base[key] = value
        config = base
    return config


def deck_text(path, root=ROOT, seen=()):
    """A deck with the project's fragments that it includes (benches/*.inc)
    put in place, so that a body shared by several decks is read as theirs.
    A fragment that is missing or includes itself is an error."""
    if path in seen:
        raise ValueError(f"{path} includes itself")
    text = path.read_text()

    def fragment(match):
        return deck_text(root / match.group(1), root, seen + (path,))

    return re.sub(r"^\.include\s+(benches/\S+\.inc)\s*$", fragment, text, flags=re.M)


def row_sources(config, root=ROOT):
    """Maps each row's description to the source of its figure.

    A deck that includes the top cell or places the doubler simulates the
    extracted core; every other deck runs schematics only. A command bench is
    the model against the transistors."""
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    sources = {}
    for row in config.get("spec", []):
        bench_name = row["figure"].split(".")[0]
        if bench_name not in benches:
            raise ValueError(f"row {row['name']} names bench {bench_name}, which is not configured")
        bench = benches[bench_name]
        if "command" in bench:
            source = "model and extracted core"
        else:
            deck = deck_text(root / bench["deck"], root)
            if "circuits/gratwin.spice" in deck:
                source = "extracted core, other blocks schematic"
            elif re.search(r"^x\w*\s.*\sdoubler\s*$", deck, re.M | re.I):
                source = "extracted core"
            else:
                source = "schematic"
        sources[row["about"]] = (row["name"], source)
    return sources


# ------------------------------------------------------------------------------
# Sign-off output
# ------------------------------------------------------------------------------

def read_table(path):
    """Rows of a spec/table.md as dictionaries keyed by the header."""
    lines = Path(path).read_text().splitlines()
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.strip()]
    if len(cells) < 3 or cells[0] != TABLE_HEADER or set(cells[1][0]) != {"-"}:
        raise ValueError(f"{path}: not a sign-off results table")
    rows = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise ValueError(f"{path}: line {number} has {len(row)} cells")
        rows.append(dict(zip(TABLE_HEADER, row)))
    return rows


def read_figures(log_path):
    """The 'name = number' figures that a bench printed in its run log."""
    figures = {}
    for line in Path(log_path).read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def status_word(status):
    """The sign-off status without its netlist phrase."""
    for word in ("met", "missed", "not measured", "pending"):
        if status.startswith(word):
            return word + (" (stretch)" if "stretch" in status else "")
    raise ValueError(f"unknown status: {status}")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def characteristics(rows, sources):
    """Markdown rows: description, limit, worst, unit, corner, source, status."""
    out = ["| Characteristic | Limit | Worst | Unit | Where | Source | Status |",
           "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["Row"] not in sources:
            raise ValueError(f"no configured row reads '{row['Row']}'")
        _, source = sources[row["Row"]]
        worst = row["Worst"] or "none"
        out.append(f"| {row['Row']} | {row['Limit']} | {worst} | {row['Unit']} | {row['Where'] or 'none'} "
                   f"| {source} | {status_word(row['Status'])} |")
    return out


def carrier_table(spec_folder):
    """Total-real-power and carrier-only efficiency of the heavy and light
    benches at each corner, from their run logs."""
    out = ["| Range | Corner | Input, total real (uW) | Input at the carrier (uW) | Third harmonic (uW) "
           "| Efficiency, total real (%) | Efficiency, carrier alone (%) |",
           "|---|---|---|---|---|---|---|"]
    for bench, range_name in (("heavy", "heavy, 1 mA"), ("light", "light, 50 uA")):
        for corner in CORNERS:
            # the nominal run, not the mismatch samples of the same point
            found = sorted(path for path in Path(spec_folder, bench).glob(f"{corner}_amp_*")
                           if "_sample_" not in path.name)
            if len(found) != 1:
                raise ValueError(f"{bench} at {corner}: {len(found)} run folders")
            figures = read_figures(found[0] / "run.log")
            needed = ["efficiency_pct", "efficiency_carrier_pct", "carrier_power_uw", "third_power_uw", "pin"]
            missing = [name for name in needed if name not in figures]
            if missing:
                raise ValueError(f"{bench} at {corner}: no {', '.join(missing)} in its run log")
            out.append(f"| {range_name} | {corner} | {1e6 * figures['pin']:.1f} | {figures['carrier_power_uw']:.1f} "
                       f"| {figures['third_power_uw']:.1f} | {figures['efficiency_pct']:.2f} "
                       f"| {figures['efficiency_carrier_pct']:.2f} |")
    return out


def replace_block(text, name, lines, origin):
    """Puts lines between the markers of block name, which must exist once."""
    begin = f"<!-- begin {name}: generated by scripts/datasheet_tables.py from {origin} -->"
    end = f"<!-- end {name} -->"
    pattern = re.compile(re.escape(begin.split(" from ")[0]) + r".*?-->\n.*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"block {name} is not marked exactly once")
    return pattern.sub(lambda _: "\n".join([begin, *lines, end]), text)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=str(ROOT / "build/signoff"), help="sign-off output folder")
    parser.add_argument("--run", required=True, help="name of the run, e.g. a commit, for the tables' origin")
    args = parser.parse_args(argv)

    rows, sources = [], {}
    for config in CONFIGS:
        name = Path(config).stem
        sources.update(row_sources(load_config(ROOT / config)))
        rows += read_table(Path(args.build, name, "spec", "table.md"))

    origin = f"the whole run on {args.run}"
    table = characteristics(rows, sources)
    carrier = carrier_table(Path(args.build, "gratwin", "spec"))

    for document in ("doc/datasheet.md", "README.md"):
        path = ROOT / document
        text = replace_block(path.read_text(), "characteristics", table, origin)
        if document == "doc/datasheet.md":
            text = replace_block(text, "carrier", carrier, origin)
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
