import argparse
import sys
from pathlib import Path

from roltile.model.benches import elapsed
from roltile.model.transfer import ModelError


def collect(folder):
    """Seconds of every ngspice run under a sign-off spec folder, by bench: {bench: [(run, seconds)]}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ModelError(f"{folder}: no such folder")
    found = {}
    for log in sorted(folder.glob("*/*/run.log")):
        bench, run = log.parent.parent.name, log.parent.name
        try:
            seconds = elapsed(log.read_text())
        except ModelError as error:
            raise ModelError(f"{log}: {error}") from None
        found.setdefault(bench, []).append((run, seconds))
    if not found:
        raise ModelError(f"{folder}: no run.log of any bench")
    return found


def table(found):
    lines = [f"{'bench':<12} {'runs':>5} {'mean s':>8} {'longest s':>10} {'longest run':<18} {'total s':>8}"]
    for bench, runs in sorted(found.items()):
        longest = max(runs, key=lambda item: item[1])
        total = sum(seconds for _, seconds in runs)
        lines.append(f"{bench:<12} {len(runs):>5} {total / len(runs):>8.2f} {longest[1]:>10.2f} {longest[0]:<18} {total:>8.1f}")
    everything = sum(seconds for runs in found.values() for _, seconds in runs)
    lines.append(f"{'all':<12} {sum(len(runs) for runs in found.values()):>5} {'':>8} {'':>10} {'':<18} {everything:>8.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m roltile.runtimes",
                                     description="seconds of every bench run in a sign-off run's spec folder")
    parser.add_argument("folder", help="such as build/signoff/cdac8/spec")
    args = parser.parse_args(argv)
    try:
        print(table(collect(args.folder)))
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
