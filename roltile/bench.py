import argparse
import subprocess
import sys
import time
from pathlib import Path

from roltile import build, design
from roltile.netlist import cells


def _timed(step):
    start = time.perf_counter()
    result = step()
    return result, time.perf_counter() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m roltile.bench")
    parser.add_argument("--design", default="designs/cdac8.toml")
    parser.add_argument("--config", default="signoff/cdac8.toml")
    parser.add_argument("--out", default="build/bench")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        table = design.cdac8(args.design)
    except design.DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (layout, _), seconds = _timed(lambda: build.build("cdac8", table))
    layout.write(str(out / "cdac8.gds"))
    print(f"cdac8.gds_ms = {seconds * 1e3:.1f}")
    text, seconds = _timed(lambda: cells.cdac8(table))
    (out / "cdac8.spice").write_text(text)
    print(f"cdac8.schematic_ms = {seconds * 1e3:.2f}")

    result, seconds = _timed(lambda: subprocess.run(["signoff", "run", args.config], capture_output=True, text=True))
    verdict = (result.stdout.strip().splitlines() or ["(no output)"])[-1]
    print(f"signoff_run_s = {seconds:.1f}")
    print(f"signoff verdict: {verdict}")
    return 0 if result.returncode == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
