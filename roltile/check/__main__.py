import argparse
import sys

from roltile.check import CheckError, run
from roltile.design import DesignError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m roltile.check",
                                     description="check a layout against its design table")
    parser.add_argument("design", help="design table, such as designs/cdac8.toml or designs/comparator.toml")
    parser.add_argument("gds", help="GDS of the block")
    args = parser.parse_args(argv)

    try:
        name, results = run(args.design, args.gds)
    except (CheckError, DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a fault in the checker itself is never a pass or a plain fail
        print(f"error: checker fault on {args.gds}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(result.line())
    passed = all(result.passed for result in results)
    print(f"{name} layout check: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
