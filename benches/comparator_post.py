import math
import os
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from roltile import spice  # noqa: E402
from roltile.model import benches, comparator_benches  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402

BENCHES = ("offset", "decision", "kickback", "inputcap")


def figures(bench, folder, vdd):
    if bench not in BENCHES:
        raise ModelError(f"{bench}: no such bench of the comparator")
    if bench == "inputcap":
        log = (folder / "run.log").read_text()
        return comparator_benches.input_capacitance(log) | {"run_s": benches.elapsed(log)}
    text = (folder / f"{bench}.txt").read_text()
    if bench == "offset":
        found = comparator_benches.offset(text, vdd)
    elif bench == "decision":
        found = comparator_benches.decision(text, vdd)
    else:
        found = comparator_benches.kickback(text, vdd)
    found["run_s"] = benches.elapsed((folder / "run.log").read_text())
    return found


def main(argv):
    if len(argv) != 1:
        print(f"usage: python3 benches/comparator_post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        print(f"error: {argv[0]}: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        vdd = math.nan
    if not (math.isfinite(vdd) and vdd > 0):
        print(f"error: {argv[0]}: SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a positive supply", file=sys.stderr)
        return 1
    try:
        found = figures(argv[0], folder, vdd)
    except (OSError, ValueError, spice.SpiceError) as error:
        print(f"error: {argv[0]} in {folder}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
