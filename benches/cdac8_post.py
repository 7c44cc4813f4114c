import os
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from roltile import spice  # noqa: E402
from roltile.model import benches  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402


def figures(bench, folder):
    log = (folder / "run.log").read_text()
    if bench == "linearity":
        found = benches.linearity(log)
    elif bench == "transfer":
        found = benches.gain(log)
    elif bench == "reset":
        found = benches.reset(log)
    elif bench == "settling":
        found = benches.settling((folder / "top.txt").read_text()) | benches.charge(log) | benches.headroom(log)
    elif bench == "switching":
        found = benches.switching(log)
    else:
        raise ModelError(f"{bench}: no such bench of cdac8")
    found["run_s"] = benches.elapsed(log)
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: python3 benches/cdac8_post.py linearity|transfer|settling|reset|switching", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(argv[0], folder)
    except (OSError, ValueError, spice.SpiceError) as error:
        print(f"error: {argv[0]} in {folder}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
