import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from roltile import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def figures(text, names):
    """The named `name = value` lines of an ngspice log; a missing or unreadable one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise SpiceError(f"{match[1]}: {match[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise SpiceError(f"{match[1]}: {match[2]!r} is not a finite number")
            # meas prints its result and an echo may print it again, at another precision
            if match[1] in found and not math.isclose(found[match[1]], value, rel_tol=1e-5, abs_tol=1e-30):
                raise SpiceError(f"{match[1]}: printed twice, as {found[match[1]]} and {value}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{', '.join(missing)}: not printed by the run")
    return found


def run(deck, folder, name="run"):
    """Runs one deck in batch mode, one thread, in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice: not installed") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        raise SpiceError(f"{name}: ngspice failed ({errors[0] if errors else f'exit {result.returncode}'}); see {folder / name}.log")
    return log


def generator(argv, prog, path, deck):
    """Command line of a deck generator: writes the deck, or with --check compares it and writes nothing."""
    return generators(argv, prog, {path: deck})


def generators(argv, prog, decks):
    """The same for several decks, given as {path: function that returns the deck's text}."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--check", action="store_true", help="compare with the committed decks and write nothing")
    args = parser.parse_args(argv)
    try:
        texts = {Path(path): deck() for path, deck in decks.items()}
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    status = 0
    for path, text in texts.items():
        if args.check:
            if not path.is_file() or path.read_text() != text:
                print(f"error: {path.name} differs from what {prog} gives", file=sys.stderr)
                status = 1
        else:
            path.write_text(text)
    return status
