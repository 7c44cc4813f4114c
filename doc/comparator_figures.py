"""Prints the comparator's datasheet tables as markdown from a sign-off run's outputs.

    python3 doc/comparator_figures.py [--run build/signoff/comparator]
"""
import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from roltile import spice  # noqa: E402
from roltile.model import comparator_benches, datasheet, sampling  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402

CONFIG = root / "signoff/comparator.toml"

# (label, row, how a corner's values become one, format)
TABLE = [
    ("Offset sigma, 40 draws (mV)", "offset", "sigma", "{:.2f}"),
    ("Offset mean, 40 draws (mV)", "offset", "mean", "{:+.2f}"),
    ("Offset, largest of 40 draws (mV)", "offset", "largest", "{:+.2f}"),
    ("Decision time at 5.9 mV after 0.75 V (ns)", "decision_time", "one", "{:.2f}"),
    ("Least wait after a code change (ns)", "least_wait", "one", "{:.2f}"),
    ("Kickback at 5.9 mV onto 256 grounded MIM units (LSB)", "kickback", "one", "{:.4f}"),
    ("Preamplifier gain", "preamp_gain", "one", "{:.2f}"),
    ("Input capacitance, largest level (fF)", "input_cap", "one", "{:.1f}"),
]
SIGMA = re.compile(r"^([a-z][a-z0-9_]*), (?:sigma|sigma/mean) of ([0-9]+) samples$")
CORNER = re.compile(r"^[a-z][a-z0-9_]*$")


def configuration():
    """(corners of the specification, {row: its entry}) of the configuration."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((root / config["include"]).read_text())
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = {row["name"]: row for row in limits.get("spec", []) + config.get("spec", [])}
    return corners, rows


def values(text):
    """{(row, corner): value} of a sign-off run's spec/values.csv; a sampled row gives its statistic."""
    reader = csv.reader(io.StringIO(text))
    if next(reader, None) != datasheet.COLUMNS:
        raise ModelError(f"values: the header is not {','.join(datasheet.COLUMNS)}")
    found = {}
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(datasheet.COLUMNS):
            raise ModelError(f"values: line {number} holds {len(fields)} fields")
        row, where, value, _, netlist = fields
        match = SIGMA.match(where)
        corner = match[1] if match else where
        if not (match or CORNER.match(where)):
            raise ModelError(f"values: line {number}: {where!r} is no corner")
        if netlist != "layout":
            raise ModelError(f"values: line {number}: {row} was measured on the {netlist!r} netlist")
        found[row, corner] = float(value)
        if not math.isfinite(found[row, corner]):
            raise ModelError(f"values: line {number}: {value!r} is not a finite number")
    return found


def draws(spec, corner, samples):
    """offset_mv of every draw at a corner, from each run's post log."""
    found = []
    for sample in range(1, samples + 1):
        log = spec / "offset" / datasheet.folder(corner, sample) / "post.log"
        found.append(spice.figures(log.read_text(), ["offset_mv"])["offset_mv"])
    return found


def cell(found, spec, name, row, corner, how):
    if how == "one":
        return found[name, corner]
    offsets = draws(spec, corner, row["samples"])
    if how == "sigma":
        sigma = sampling.sigma(offsets, "offset_mv")
        if not math.isclose(sigma, found[name, corner], rel_tol=1e-6):
            raise ModelError(f"offset at {corner}: sigma {sigma:g} of the logs is not {found[name, corner]:g} of values.csv")
        return sigma
    if how == "mean":
        return sum(offsets) / len(offsets)
    return max(offsets, key=abs)


def limit(row, how):
    if how in ("mean", "largest"):
        return "–"
    if "min" in row:
        return f"≥ {row['min']:g}"
    return f"≤ {row['max']:g}" + (" (target)" if row.get("stretch") else "")


def table(found, spec, corners, rows):
    lines = ["| Figure | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for label, name, how, style in TABLE:
        row = rows[name]
        held = row.get("corners", corners)
        cells = [style.format(cell(found, spec, name, row, corner, how)).replace("-", "−") if corner in held else "–"
                 for corner in corners]
        lines.append(f"| {label} | {limit(row, how)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def capacitance(spec, corners):
    """Input capacitance at every level of the inputcap bench, one line a corner."""
    names = [f"cin_{level}_ff" for level in comparator_benches.LEVELS]
    lines = ["| Input capacitance (fF) | " + " | ".join(f"{volts:g} V" for volts in comparator_benches.LEVELS.values()) + " |",
             "|---|" + "---|" * len(names)]
    for corner in corners:
        found = spice.figures((spec / "inputcap" / corner / "run.log").read_text(), names)
        lines.append(f"| {corner} | " + " | ".join(f"{found[name]:.1f}" for name in names) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/comparator_figures.py")
    parser.add_argument("--run", default="build/signoff/comparator", help="a sign-off run's folder")
    args = parser.parse_args(argv)
    spec = Path(args.run) / "spec"
    try:
        found = values((spec / "values.csv").read_text())
        corners, rows = configuration()
        print(table(found, spec, corners, rows))
        print()
        print(capacitance(spec, rows["input_cap"]["corners"]))
    except (OSError, KeyError, ValueError, ModelError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
