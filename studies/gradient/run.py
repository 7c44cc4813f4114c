import argparse
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPOSITORY))

from roltile.model import gradient, transfer  # noqa: E402

PLACEMENTS = {
    "library": ("build/gds/cdac8.gds", "build/extracted/cdac8.spice"),
    "row order": ("build/gds/cdac8_rows.gds", "build/extracted/cdac8_rows.spice"),
}
CASES = ("wiring", "ideal units")


def sweeps(placement):
    """Figures at every angle with the extracted wiring on top, and with the wiring set to zero."""
    zero = [0.0] * len(placement.couplings)
    return {
        "wiring": gradient.sweep(placement.units, placement.centre, placement.couplings, placement.c_par),
        "ideal units": gradient.sweep(placement.units, placement.centre, zero, placement.c_par),
    }


def signed(value):
    return f"{value:+.3f}" if abs(value) >= 5e-4 else f"{value:+.1e}"


def where(placement, couplings, found):
    """Transition of the worst DNL and code of the worst INL, each at its own angle."""
    dnl = transfer.dnl(gradient.codes(placement.units, placement.centre, couplings, placement.c_par, angle=found.dnl_angle))
    inl = transfer.inl(gradient.codes(placement.units, placement.centre, couplings, placement.c_par, angle=found.inl_angle))
    step = max(range(len(dnl)), key=lambda index: abs(dnl[index]))
    code = max(range(len(inl)), key=lambda index: abs(inl[index]))
    return f"DNL {signed(dnl[step])} LSB from code {step} to {step + 1}, INL {signed(inl[code])} LSB at code {code}"


def table(results, case):
    lines = [f"{case}:", "",
             "| θ (deg) | Library DNL (LSB) | Library INL (LSB) | Row order DNL (LSB) | Row order INL (LSB) |",
             "|---|---|---|---|---|"]
    library, rows = results["library"][case], results["row order"][case]
    for first, second in zip(library, rows):
        lines.append(f"| {first.angle} | {first.dnl:.3f} | {first.inl:.3f} | {second.dnl:.3f} | {second.inl:.3f} |")
    return "\n".join(lines)


def plot(results, name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharex=True)
    colours = {"library": "tab:blue", "row order": "tab:orange"}
    styles = {"wiring": "-", "ideal units": "--"}
    for axis, quantity in zip(axes, ("dnl", "inl")):
        for label, cases in results.items():
            for case, figures in cases.items():
                axis.plot([entry.angle for entry in figures], [getattr(entry, quantity) for entry in figures],
                          styles[case], marker="o", markersize=3, color=colours[label], label=f"{label}, {case}")
        axis.axhline(gradient.LIMIT, color="grey", linewidth=0.8, linestyle=":")
        axis.set_xlabel("gradient angle θ (deg)")
        axis.set_ylabel(f"worst {quantity.upper()} (LSB)")
        axis.set_xticks(gradient.ANGLES[::2])
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"{name} under a {gradient.GRADIENT * 1e4:g} % per 100 um linear gradient")
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/gradient/run.py",
                                     description="worst DNL and INL of cdac8 and its row-order baseline against the gradient angle")
    parser.add_argument("--design", default=str(REPOSITORY / "designs/cdac8.toml"))
    parser.add_argument("--library", nargs=2, metavar=("GDS", "NETLIST"),
                        default=[str(REPOSITORY / path) for path in PLACEMENTS["library"]])
    parser.add_argument("--baseline", nargs=2, metavar=("GDS", "NETLIST"),
                        default=[str(REPOSITORY / path) for path in PLACEMENTS["row order"]])
    parser.add_argument("--plot", help="PNG of the worst figures against θ")
    args = parser.parse_args(argv)

    try:
        placements = {"library": gradient.load(args.design, *args.library),
                      "row order": gradient.load(args.design, *args.baseline)}
        results = {label: sweeps(placement) for label, placement in placements.items()}
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for label, placement in placements.items():
        wiring = sum(placement.couplings) * 1e15
        print(f"{label} {placement.name}: {len(placement.units)} bit and termination units, "
              f"{wiring:.2f} fF of wiring from top to the bits, C_par {placement.c_par * 1e15:.2f} fF")
    print()
    for case in CASES:
        print(table(results, case))
        print()
    for case in CASES:
        for label, placement in placements.items():
            found = gradient.worst(results[label][case])
            couplings = placement.couplings if case == "wiring" else [0.0] * len(placement.couplings)
            print(f"{label}, {case}: worst DNL {found.dnl:.3f} LSB at {found.dnl_angle} deg, "
                  f"worst INL {found.inl:.3f} LSB at {found.inl_angle} deg ({where(placement, couplings, found)})")

    if args.plot:
        plot(results, placements["library"].name, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
