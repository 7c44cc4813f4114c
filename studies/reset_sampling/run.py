import contextlib
import io
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPOSITORY))

from roltile import kit, spice

RUN_DIRECTORY = REPOSITORY / "build" / "studies" / "reset_sampling" / "run"
LIMITS = REPOSITORY / "signoff" / "cdac8.limits.toml"

LSB = 3.0 / 256
TOLERANCE = 0.5 * LSB
LENGTH = 0.5
SD_EXTENSION = 0.29

# top plate capacitance (F) of the whole array, by corner
LOAD = {
    "tt": 8.8e-12,
    "ss_cold": 10.3e-12,
    "ss_hot": 10.3e-12,
    "ff_cold": 7.5e-12,
    "ff_hot": 7.5e-12,
}

# nmos W, pmos W (um), nmos fingers, pmos fingers
SIZES = [
    (2, 4, 1, 1),
    (5, 10, 1, 2),
    (10, 20, 2, 4),
    (20, 40, 4, 8),
    (40, 80, 8, 16),
]

R_VOLTS = [0.0, 0.75, 1.5, 2.25, 3.0]
SETTLE = [("0to15", 0.0, 1.5), ("3to15", 3.0, 1.5), ("3to0", 3.0, 0.0)]
COFF_VOLTS = [("15", 1.5), ("0", 0.0)]
R_OPERATING = 1.5

EDGE_START = 1e-9
EDGE_TIME = 100e-12
TIME_ZERO = EDGE_START + EDGE_TIME / 2
STOP = 2e-6
FREQUENCY = 1e6


def size_tag(size):
    return f"n{size[0]}p{size[1]}"


def volt_tag(volts):
    return f"{volts:.2f}".replace(".", "p")


def diffusion(width, fingers):
    # ad, as, pd, ps as the kit's xschem symbols compute them
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (drains * finger * SD_EXTENSION, sources * finger * SD_EXTENSION,
            2 * drains * (finger + SD_EXTENSION), 2 * sources * (finger + SD_EXTENSION))


def gate(name, top, vrst, rst, rst_n, size):
    # top goes on the drains, which are the inner shared strips for an even finger count
    nwidth, pwidth, nfingers, pfingers = size
    nad, nas, npd, nps = diffusion(nwidth, nfingers)
    pad, pas, ppd, pps = diffusion(pwidth, pfingers)
    return [
        f"XN{name} {top} {rst} {vrst} 0 sky130_fd_pr__nfet_g5v0d10v5 L={LENGTH} W={nwidth} nf={nfingers}"
        f" ad={nad:.4g} as={nas:.4g} pd={npd:.4g} ps={nps:.4g}",
        f"XP{name} {top} {rst_n} {vrst} vdd sky130_fd_pr__pfet_g5v0d10v5 L={LENGTH} W={pwidth} nf={pfingers}"
        f" ad={pad:.4g} as={pas:.4g} pd={ppd:.4g} ps={pps:.4g}",
    ]


def deck(corner, table):
    vdd = table[corner][2]
    load = LOAD[corner]
    lines = [f"* reset_sampling {corner}", kit.header(corner, table).rstrip("\n")]
    lines += [
        ".options reltol=1e-4 abstol=1e-13 vntol=1e-7",
        f"Vdd vdd 0 {vdd}",
    ]

    # on-resistance, 1 mV across the gate around a swept common voltage
    lines.append("Vc c 0 0")
    for size in SIZES:
        tag = size_tag(size)
        lines += [f"Vp_{tag} rv_{tag} c 0.5m", f"Vn_{tag} c rt_{tag} 0.5m"]
        lines += gate(f"r_{tag}", f"rt_{tag}", f"rv_{tag}", "vdd", "0", size)

    # settling
    lines += [
        f"Vrst rsttr 0 PULSE(0 {vdd} {EDGE_START} {EDGE_TIME} {EDGE_TIME} 1 2)",
        f"Vrstn rsttrn 0 PULSE({vdd} 0 {EDGE_START} {EDGE_TIME} {EDGE_TIME} 1 2)",
    ]
    initial = []
    for case, start, target in SETTLE:
        lines.append(f"Vvr_{case} vr_{case} 0 {target}")
        for size in SIZES:
            tag = size_tag(size)
            node = f"tp_{case}_{tag}"
            lines.append(f"C_{case}_{tag} {node} 0 {load}")
            lines += gate(f"s_{case}_{tag}", node, f"vr_{case}", "rsttr", "rsttrn", size)
            initial.append(f"v({node})={start}")
    lines.append(".ic " + " ".join(initial))

    # off capacitance, with an nmos-only copy for its share
    for case, volts in COFF_VOLTS:
        lines.append(f"Vcr_{case} cr_{case} 0 {volts}")
        for size in SIZES:
            tag = size_tag(size)
            lines.append(f"Vac_{case}_{tag} ac_{case}_{tag} 0 DC {volts} AC 1")
            lines += gate(f"c_{case}_{tag}", f"ac_{case}_{tag}", f"cr_{case}", "0", "vdd", size)
            lines.append(f"Vacn_{case}_{tag} acn_{case}_{tag} 0 DC {volts} AC 1")
            lines.append(gate(f"cn_{case}_{tag}", f"acn_{case}_{tag}", f"cr_{case}", "0", "vdd", size)[0])

    control = [".control", f"dc Vc {R_VOLTS[0]} {R_VOLTS[-1]} {R_VOLTS[1] - R_VOLTS[0]}"]
    for size in SIZES:
        tag = size_tag(size)
        control.append(f"let rr_{tag} = 1e-3/abs(i(vp_{tag}))")
        for index, volts in enumerate(R_VOLTS):
            name = f"r_{volt_tag(volts)}_{tag}"
            control += [f"let {name} = rr_{tag}[{index}]", f'echo "{name} = $&{name}"']

    # thresholds and each device's share of R at the operating point
    control += [f"alter vc dc={R_OPERATING}", "op"]
    for size in SIZES:
        tag = size_tag(size)
        for device, ref in (("n", f"m.xnr_{tag}.msky130_fd_pr__nfet_g5v0d10v5"),
                            ("p", f"m.xpr_{tag}.msky130_fd_pr__pfet_g5v0d10v5")):
            control += [
                f"let vth{device}_{tag} = abs(@{ref}[vth])",
                f'echo "vth{device}_{tag} = $&vth{device}_{tag}"',
                f"let vov{device}_{tag} = {R_OPERATING} - vth{device}_{tag}",
                f'echo "vov{device}_{tag} = $&vov{device}_{tag}"',
                f"let r{device}_{tag} = 1e-3/abs(@{ref}[id])",
                f'echo "r{device}_{tag} = $&r{device}_{tag}"',
            ]

    control.append(f"tran 0.5n {STOP}")
    for case, start, target in SETTLE:
        for size in SIZES:
            tag = size_tag(size)
            control += [
                f"let e_{case}_{tag} = abs(v(tp_{case}_{tag}) - {target})",
                f"meas tran tx_{case}_{tag} when e_{case}_{tag}={TOLERANCE:.6g} fall=last",
                f"let ts_{case}_{tag} = tx_{case}_{tag} - {TIME_ZERO}",
                f'echo "ts_{case}_{tag} = $&ts_{case}_{tag}"',
                f"meas tran ef_{case}_{tag} find e_{case}_{tag} at={STOP * 0.999:.6g}",
                f'echo "ef_{case}_{tag} = $&ef_{case}_{tag}"',
            ]

    control.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
    for case, _ in COFF_VOLTS:
        for size in SIZES:
            tag = size_tag(size)
            control += [
                f"let coff_{case}_{tag} = abs(imag(i(vac_{case}_{tag})))/(2*pi*{FREQUENCY})",
                f'echo "coff_{case}_{tag} = $&coff_{case}_{tag}"',
                f"let coffn_{case}_{tag} = abs(imag(i(vacn_{case}_{tag})))/(2*pi*{FREQUENCY})",
                f'echo "coffn_{case}_{tag} = $&coffn_{case}_{tag}"',
            ]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def expected_names():
    names = []
    for size in SIZES:
        tag = size_tag(size)
        names += [f"r_{volt_tag(volts)}_{tag}" for volts in R_VOLTS]
        names += [f"{kind}_{case}_{tag}" for kind in ("ts", "ef") for case, _, _ in SETTLE]
        names += [f"{kind}_{case}_{tag}" for kind in ("coff", "coffn") for case, _ in COFF_VOLTS]
        names += [f"{kind}{device}_{tag}" for kind in ("vth", "vov", "r") for device in ("n", "p")]
    return names


def run_corner(corner, table):
    try:
        log = spice.run(deck(corner, table), RUN_DIRECTORY / corner, name=corner)
        return corner, None, spice.figures(log, expected_names())
    except spice.SpiceError as error:
        return corner, str(error), {}


def main():
    try:
        table = kit.corners(LIMITS)
        for corner in LOAD:
            kit.header(corner, table)
    except kit.KitError as error:
        sys.exit(f"error: {error}")

    RUN_DIRECTORY.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda corner: run_corner(corner, table), LOAD))

    failed = False
    figures = {}
    for corner, error, values in results:
        if error:
            failed = True
            print(f"FAIL {corner}: {error}", file=sys.stderr)
        for case, _, _ in SETTLE:
            for size in SIZES:
                final = values.get(f"ef_{case}_{size_tag(size)}")
                if final is not None and final > TOLERANCE:
                    failed = True
                    print(f"FAIL {corner}: {case} {size_tag(size)} not settled by the end "
                          f"of the run (error {final * 1e3:.2f} mV)", file=sys.stderr)
        figures[corner] = values
    if failed:
        sys.exit("error: study failed, see build/studies/reset_sampling/run/*/*.log")

    (RUN_DIRECTORY / "results.json").write_text(json.dumps(figures, indent=1, sort_keys=True))
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        summary(figures)
    (RUN_DIRECTORY / "summary.txt").write_text(buffer.getvalue())
    print(buffer.getvalue(), end="")


def summary(figures):
    corners = list(LOAD)
    print("On-resistance (ohm), top = vrst = v")
    print(f"{'size':10s} {'corner':8s} " + " ".join(f"{volts:>8.2f}V" for volts in R_VOLTS))
    for size in SIZES:
        tag = size_tag(size)
        for corner in corners:
            print(f"{tag:10s} {corner:8s} " + " ".join(
                f"{figures[corner][f'r_{volt_tag(volts)}_{tag}']:9.0f}" for volts in R_VOLTS))
    print()

    print("Settling to 0.5 LSB (ns) from rst edge; tau = R(vrst) * C (ns)")
    print(f"{'size':10s} {'corner':8s} {'0->1.5':>8s} {'3->1.5':>8s} {'3->0':>8s}"
          f" {'tau1.5':>8s} {'tau0':>8s}")
    for size in SIZES:
        tag = size_tag(size)
        for corner in corners:
            values = figures[corner]
            print(f"{tag:10s} {corner:8s} " + " ".join(
                f"{values[f'ts_{case}_{tag}'] * 1e9:8.1f}" for case, _, _ in SETTLE)
                + f" {values[f'r_1p50_{tag}'] * LOAD[corner] * 1e9:8.1f}"
                + f" {values[f'r_0p00_{tag}'] * LOAD[corner] * 1e9:8.1f}")
    print()

    print("Off capacitance at top (fF), rst low; worst sampling time over corners (ns)")
    print(f"{'size':10s} {'coff1.5':>8s} {'coff0':>8s} {'ts->1.5':>8s} {'at':>8s}"
          f" {'ts->0':>8s} {'at':>8s}")
    for size in SIZES:
        tag = size_tag(size)
        mid = max(figures[corner][f"coff_15_{tag}"] for corner in corners) * 1e15
        low = max(figures[corner][f"coff_0_{tag}"] for corner in corners) * 1e15
        worst_mid = max((figures[corner][f"ts_{case}_{tag}"], corner)
                        for corner in corners for case in ("0to15", "3to15"))
        worst_low = max((figures[corner][f"ts_3to0_{tag}"], corner) for corner in corners)
        print(f"{tag:10s} {mid:8.2f} {low:8.2f} {worst_mid[0] * 1e9:8.1f} {worst_mid[1]:>8s}"
              f" {worst_low[0] * 1e9:8.1f} {worst_low[1]:>8s}")
    print()

    print("At top = vrst = 1.5 V: |vth| (V), overdrive (V), R of each device alone (ohm)")
    print(f"{'size':10s} {'corner':8s} {'vthn':>7s} {'vovn':>7s} {'vthp':>7s} {'vovp':>7s}"
          f" {'Rn':>8s} {'Rp':>8s}")
    for size in SIZES:
        tag = size_tag(size)
        for corner in corners:
            values = figures[corner]
            print(f"{tag:10s} {corner:8s} {values[f'vthn_{tag}']:7.3f} {values[f'vovn_{tag}']:7.3f}"
                  f" {values[f'vthp_{tag}']:7.3f} {values[f'vovp_{tag}']:7.3f}"
                  f" {values[f'rn_{tag}']:8.0f} {values[f'rp_{tag}']:8.0f}")
    print()

    print("Off capacitance per corner (fF) at top = 1.5 V [NMOS part]")
    print(f"{'size':10s} " + " ".join(f"{corner:>8s}" for corner in corners))
    for size in SIZES:
        tag = size_tag(size)
        print(f"{tag:10s} " + " ".join(
            f"{figures[corner][f'coff_15_{tag}'] * 1e15:6.2f}"
            f" [{figures[corner][f'coffn_15_{tag}'] * 1e15:5.2f}]" for corner in corners))


if __name__ == "__main__":
    main()
