"""Writes the datasheet pictures of cdac8 from a sign-off run's outputs; needs the studies extra.

    python3 doc/cdac8_figures.py [--run build/signoff/cdac8] [--markdown]
"""
import argparse
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from roltile import spice  # noqa: E402
from roltile.model import benches, datasheet  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402

CONFIG = root / "signoff/cdac8.toml"
HEADROOM = ["headroom_linearity", "headroom_transfer", "headroom_reset", "headroom_settling", "headroom_linearity_nominal"]

# (label, rows, format); a row list of more than one takes the worst of them
TABLE = [
    ("DNL, worst of 40 draws (LSB)", ["dnl"], "{:.3f}"),
    ("INL, worst of 40 draws (LSB)", ["inl"], "{:.3f}"),
    ("DNL, nominal sample (LSB)", ["dnl_nominal"], "{:.3f}"),
    ("INL, nominal sample (LSB)", ["inl_nominal"], "{:.3f}"),
    ("Gain error (%)", ["gain_error"], "{:.3f}"),
    ("Settling, worst step (ns)", ["settling"], "{:.2f}"),
    ("Sampling, slowest level (ns)", ["reset_time"], "{:.1f}"),
    ("Top plate below vdd + 0.3 V, least (V)", HEADROOM, "{:.3f}"),
    ("MSB switch NMOS (Ohm)", ["switch_r_nmos"], "{:.0f}"),
    ("MSB switch PMOS (Ohm)", ["switch_r_pmos"], "{:.0f}"),
    ("Switch skew (ns)", ["switch_skew"], "{:.3f}"),
    ("Reset gate off capacitance (fF)", ["reset_c_off"], "{:.1f}"),
]


def configuration():
    """(corners of the specification, the project's own corners, {row: its entry}) of the configuration."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((root / config["include"]).read_text())
    specified = [corner["name"] for corner in limits.get("corner", [])]
    own = [corner["name"] for corner in config.get("corner", [])]
    rows = {row["name"]: row for row in limits.get("spec", []) + config.get("spec", [])}
    return specified, own, rows


def table(found, corners, rows):
    """Lines of (label, limit, {corner: text}); every row must hold a full set of values where it is held."""
    lines = []
    for label, names, style in TABLE:
        least = "min" in rows[names[0]]
        cells = {}
        for name in names:
            row = rows[name]
            held = datasheet.held(found, name, row.get("corners", corners), row.get("samples"), row.get("unit"))
            for corner, values in held.items():
                value = min(values) if least else max(values)
                if corner not in cells or (value < cells[corner] if least else value > cells[corner]):
                    cells[corner] = value
        row = rows[names[0]]
        limit = ("≥ " if least else "≤ ") + f"{row['min'] if least else row['max']:g}" + (" (target)" if row.get("stretch") else "")
        lines.append((label, limit, {corner: style.format(value) for corner, value in cells.items()}))
    return lines


def markdown(lines, corners):
    text = ["| Figure | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for label, limit, cells in lines:
        text.append(f"| {label} | {limit} | " + " | ".join(cells.get(corner, "–") for corner in corners) + " |")
    return "\n".join(text)


def draw_table(lines, corners, own, run, path):
    figure, axes = plt.subplots(figsize=(11.0, 3.6))
    axes.axis("off")
    cells = [[label, limit] + [values.get(corner, "–") for corner in corners] for label, limit, values in lines]
    grid = axes.table(cellText=cells, colLabels=["Figure", "Limit"] + corners, loc="center", cellLoc="center")
    grid.auto_set_font_size(False)
    grid.set_fontsize(8)
    grid.auto_set_column_width(list(range(len(corners) + 2)))
    for (row, column), cell in grid.get_celld().items():
        if column >= 2 and corners[column - 2] in own:
            cell.set_facecolor("#eef3fb")
    axes.set_title(f"cdac8 at every corner, from {run}; shaded: crossed corners (project's own)", fontsize=9)
    figure.savefig(path, dpi=120, bbox_inches="tight", metadata={"Software": None})
    plt.close(figure)


def draw_linearity(found, spec, draws, path):
    nominal = datasheet.code_errors((spec / "linearity/tt/run.log").read_text())
    picks = {name: datasheet.worst(found, name, draws) for name in ("dnl", "inl")}
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8.0, 6.0), sharex=True)
    for axes, index, name, label in ((top, 0, "dnl", "DNL (LSB)"), (bottom, 1, "inl", "INL (LSB)")):
        corner, sample, value = picks[name]
        run = datasheet.folder(corner, sample)
        log = (spec / "linearity" / run / "run.log").read_text()
        worst = datasheet.code_errors(log)
        codes = range(1, 256) if index == 0 else range(256)
        axes.plot(codes, nominal[index], lw=0.8, color="tab:blue", label="tt, nominal sample")
        axes.plot(codes, worst[index], lw=0.8, color="tab:red", label=f"{corner} draw {sample}, worst {name.upper()} of 40 draws ({value:.3f})")
        if index == 0:
            steps = benches.linearity(log)
            axes.plot([64, 128], [steps["dnl_63_64_lsb"], steps["dnl_127_128_lsb"]], "o", ms=4, mfc="none",
                      color="tab:red", label="same draw, transistor-level steps 63/64 and 127/128")
        for level in (-0.5, 0.5):
            axes.axhline(level, color="black", lw=0.8, ls="--")
        axes.set_ylim(-0.6, 0.6)
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="lower right")
    bottom.set_xlabel("code (DNL at the transition into the code)")
    bottom.set_xlim(0, 255)
    top.set_title("cdac8 endpoint DNL and INL from the bit weights; dashed: the 0.5 LSB limits", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120, metadata={"Software": None})
    plt.close(figure)


def draw_trials(spec, corner, path):
    folder = spec / "settling" / corner
    runs = datasheet.trials((folder / "top.txt").read_text())
    figures = benches.settling((folder / "top.txt").read_text())
    titles = {"high": "3.0 V sampled: 128 → 64 → 32", "low": "0 V sampled: 128 → 192 → 224"}
    figure, axes = plt.subplots(2, 2, figsize=(10.0, 6.4))
    for column, name in enumerate(("high", "low")):
        times, volts, bands = runs[name]
        whole = axes[0][column]
        shown = [(time, volt) for time, volt in zip(times, volts) if 30 <= time <= 100]
        whole.plot([time for time, _ in shown], [volt for _, volt in shown], lw=0.8, color="tab:blue")
        for begin, end, level, band in bands:
            whole.fill_between([begin, end], level - band, level + band, color="tab:green", alpha=0.6)
        whole.set_title(f"{titles[name]}, top plate at {corner}", fontsize=9)
        whole.set_ylabel("v(top) (V)")
        whole.set_xlabel("time (ns)")
        whole.grid(alpha=0.3)

        zoom = axes[1][column]
        for index, (begin, end, level, band) in enumerate(bands, 1):
            edge = begin + benches.EDGE / 2
            pairs = [(time - edge, (volt - level) / (2 * band)) for time, volt in zip(times, volts) if edge - 1 <= time <= end]
            settle = figures[f"settle_{name}_{index}_ns"]
            zoom.plot([time for time, _ in pairs], [error for _, error in pairs], lw=0.8, color=("tab:blue", "tab:red")[index - 1],
                      label=f"trial {index}: settles in {settle:.2f} ns")
        zoom.axhspan(-0.5, 0.5, color="tab:green", alpha=0.25)
        zoom.set_ylim(-4, 4)
        zoom.set_xlim(-1, 15)
        zoom.set_xlabel("time from the code edge (ns)")
        zoom.set_ylabel("v(top) less its settled value (LSB)")
        zoom.grid(alpha=0.3)
        zoom.legend(fontsize=7)
    figure.suptitle("the SAR's first two trials; green: 0.5 LSB about each settled value", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/cdac8_figures.py")
    parser.add_argument("--run", default="build/signoff/cdac8", help="a sign-off run's folder")
    parser.add_argument("--out", default=str(root / "doc"))
    parser.add_argument("--markdown", action="store_true", help="also print the corner table as markdown")
    args = parser.parse_args(argv)
    run = Path(args.run)
    spec = run / "spec"
    out = Path(args.out)
    try:
        found = datasheet.values((spec / "values.csv").read_text())
        specified, own, rows = configuration()
        corners = specified + own
        lines = table(found, corners, rows)
        # every picture is drawn before any is put in place, so that a failure leaves none from another run
        with tempfile.TemporaryDirectory() as scratch:
            drawn = Path(scratch)
            draw_table(lines, corners, own, "signoff run signoff/cdac8.toml", drawn / "cdac8_corners.png")
            draw_linearity(found, spec, rows["dnl"]["corners"], drawn / "cdac8_linearity.png")
            draw_trials(spec, "ss_hot", drawn / "cdac8_trials.png")
            for picture in sorted(drawn.iterdir()):
                shutil.move(str(picture), out / picture.name)
    except (OSError, KeyError, ModelError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.markdown:
        print(markdown(lines, corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
