#!/usr/bin/env python3
"""Reset / sampling transmission gate study (net `top`, gate `top_reset`).

Builds one ngspice deck per supply/process corner, runs them (at most two
ngspice processes at once, one thread each) and prints a results table.

For every (NMOS W, PMOS W) size in SIZES and every corner in CORNERS it
measures:
  * r_<v>      on-resistance of the gate with top = vrst = v
               (v = 0, 0.75, 1.5, 2.25, 3.0 V; +-0.5 mV across the gate, DC)
  * ts_0to15   time for top (ideal load capacitor) to settle from 0 V to
               vrst = 1.5 V within 0.5 LSB (5.86 mV), counted from the
               50 % point of the rst / rst_n edge
  * ts_3to15   same, from 3.0 V to vrst = 1.5 V
  * ts_3to0    same, from 3.0 V to vrst = 0 V (present release)
  * coff_15    capacitance seen at top with the gate off (rst = 0,
               rst_n = vdd), top = vrst = 1.5 V, from AC at 1 MHz
  * coff_0     same at top = vrst = 0 V

Models are loaded the fast way: the `.lib <fet>` section of
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice is read and each of
its files is `.include`d with its whole path, res/cap files swapped for the
corner's high/low ones.

Usage (from the repository root):
    python3 studies/reset_sampling/run.py
Decks, logs, results.json and summary.txt (the printed tables) go to
build/studies/reset_sampling/run/.
Exits non-zero with a message on any ngspice error or missing figure.
"""
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
RUN_DIR = REPO / "build" / "studies" / "reset_sampling" / "run"

LSB = 3.0 / 256
TOL = 0.5 * LSB                     # 5.86 mV
L_UM = 0.5                          # kit minimum L for g5v0d10v5 devices
SD_EXT = 0.29                       # S/D extension, as in the kit's xschem symbols

# name, fet corner, res/cap ("nom", "high", "low"), temperature C, vdd V, top capacitance F
CORNERS = [
    ("tt",      "tt", "nom",  27.0, 3.3, 8.8e-12),
    ("ss_cold", "ss", "high", -40.0, 3.0, 10.3e-12),
    ("ss_hot",  "ss", "high", 125.0, 3.0, 10.3e-12),
    ("ff_cold", "ff", "low",  -40.0, 3.6, 7.5e-12),
    ("ff_hot",  "ff", "low",  125.0, 3.6, 7.5e-12),
]

# NMOS W um, PMOS W um, NMOS fingers, PMOS fingers (fixed list; top on the drain)
SIZES = [
    (2, 4, 1, 1),
    (5, 10, 1, 2),
    (10, 20, 2, 4),
    (20, 40, 4, 8),
    (40, 80, 8, 16),
]

R_VOLTS = [0.0, 0.75, 1.5, 2.25, 3.0]
# settling cases: tag, initial top voltage, vrst
SETTLE = [("0to15", 0.0, 1.5), ("3to15", 3.0, 1.5), ("3to0", 3.0, 0.0)]
COFF_VOLTS = [("15", 1.5), ("0", 0.0)]
R_OP = 1.5                          # operating point for thresholds / R split

T_EDGE = 1e-9                       # rst edge start
T_RISE = 100e-12                    # rst / rst_n edge time
T_ZERO = T_EDGE + T_RISE / 2        # settling time counted from here
T_STOP = 2e-6
F_AC = 1e6


def size_tag(s):
    return f"n{s[0]}p{s[1]}"


def vtag(v):
    return f"{v:.2f}".replace(".", "p")


def model_header(fet, rc):
    """Return the include lines of `.lib <fet>` with whole paths and the res/cap swap."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("error: PDK_ROOT is not set")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        sys.exit(f"error: no model library at {lib}")
    lines, inside = [], False
    for raw in lib.read_text().splitlines():
        s = raw.strip()
        low = s.lower()
        if low.startswith(".lib ") and low.split()[1] == fet:
            inside = True
            continue
        if inside and low.startswith(".endl"):
            break
        if not inside or not s or s.startswith("*"):
            continue
        if low.startswith(".include"):
            rel = s.split(None, 1)[1].strip().strip('"')
            if rc != "nom":
                rel = rel.replace("res_nom", f"res_{rc}").replace("cap_nom", f"cap_{rc}")
                rel = rel.replace("res_typical__cap_typical", f"res_{rc}__cap_{rc}")
            path = (lib.parent / rel).resolve()
            if not path.is_file():
                sys.exit(f"error: include file missing: {path}")
            lines.append(f'.include "{path}"')
        else:
            lines.append(s)
    if not inside or not any(l.startswith(".include") for l in lines):
        sys.exit(f"error: section .lib {fet} not found in {lib}")
    return lines


def sd(w, nf):
    """ad, as, pd, ps (um, um^2) as the kit's xschem symbols compute them."""
    wf = w / nf
    nd, ns = (nf + 1) // 2, (nf + 2) // 2
    return nd * wf * SD_EXT, ns * wf * SD_EXT, 2 * nd * (wf + SD_EXT), 2 * ns * (wf + SD_EXT)


def gate(name, top, vrst, rst, rst_n, s):
    """Transmission gate: NMOS (body vss=0) || PMOS (body vdd); top on the drains."""
    wn, wp, nfn, nfp = s
    adn, asn, pdn, psn = sd(wn, nfn)
    adp, asp, pdp, psp = sd(wp, nfp)
    return [
        f"XN{name} {top} {rst} {vrst} 0 sky130_fd_pr__nfet_g5v0d10v5 L={L_UM} W={wn} nf={nfn}"
        f" ad={adn:.4g} as={asn:.4g} pd={pdn:.4g} ps={psn:.4g}",
        f"XP{name} {top} {rst_n} {vrst} vdd sky130_fd_pr__pfet_g5v0d10v5 L={L_UM} W={wp} nf={nfp}"
        f" ad={adp:.4g} as={asp:.4g} pd={pdp:.4g} ps={psp:.4g}",
    ]


def deck(corner):
    name, fet, rc, temp, vdd, cload = corner
    out = [f"* reset_sampling corner {name}: {fet} res/cap {rc} {temp} C vdd {vdd} V top {cload} F"]
    out += model_header(fet, rc)
    out += [
        f".temp {temp}",
        ".options reltol=1e-4 abstol=1e-13 vntol=1e-7",
        f"Vdd vdd 0 {vdd}",
        # on-resistance benches: vrst = c + 0.5 mV, top = c - 0.5 mV, c swept
        "Vc c 0 0",
    ]
    for s in SIZES:
        t = size_tag(s)
        out += [f"Vp_{t} rv_{t} c 0.5m", f"Vn_{t} c rt_{t} 0.5m"]
        out += gate(f"r_{t}", f"rt_{t}", f"rv_{t}", "vdd", "0", s)
    # settling benches: rst rises (rst_n falls) at T_EDGE
    out += [
        f"Vrst rsttr 0 PULSE(0 {vdd} {T_EDGE} {T_RISE} {T_RISE} 1 2)",
        f"Vrstn rsttrn 0 PULSE({vdd} 0 {T_EDGE} {T_RISE} {T_RISE} 1 2)",
    ]
    ics = []
    for tag, v0, vr in SETTLE:
        out.append(f"Vvr_{tag} vr_{tag} 0 {vr}")
        for s in SIZES:
            t = size_tag(s)
            node = f"tp_{tag}_{t}"
            out.append(f"C_{tag}_{t} {node} 0 {cload}")
            out += gate(f"s_{tag}_{t}", node, f"vr_{tag}", "rsttr", "rsttrn", s)
            ics.append(f"v({node})={v0}")
    out.append(".ic " + " ".join(ics))
    # off-capacitance benches: rst = 0, rst_n = vdd, AC on top
    for vt, v in COFF_VOLTS:
        out.append(f"Vcr_{vt} cr_{vt} 0 {v}")
        for s in SIZES:
            t = size_tag(s)
            out.append(f"Vac_{vt}_{t} ac_{vt}_{t} 0 DC {v} AC 1")
            out += gate(f"c_{vt}_{t}", f"ac_{vt}_{t}", f"cr_{vt}", "0", "vdd", s)
            # NMOS alone, to split the off capacitance between the devices
            out.append(f"Vacn_{vt}_{t} acn_{vt}_{t} 0 DC {v} AC 1")
            out.append(gate(f"cn_{vt}_{t}", f"acn_{vt}_{t}", f"cr_{vt}", "0", "vdd", s)[0])

    ctl = [".control", f"dc Vc {R_VOLTS[0]} {R_VOLTS[-1]} {R_VOLTS[1] - R_VOLTS[0]}"]
    for s in SIZES:
        t = size_tag(s)
        ctl.append(f"let rr_{t} = 1e-3/abs(i(vp_{t}))")
        for k, v in enumerate(R_VOLTS):
            ctl += [f"let r_{vtag(v)}_{t} = rr_{t}[{k}]", f'echo "r_{vtag(v)}_{t} = $&r_{vtag(v)}_{t}"']
    # operating point at top = vrst = 1.5 V: thresholds and each device's share of R
    ctl += [f"alter vc dc={R_OP}", "op"]
    for s in SIZES:
        t = size_tag(s)
        for dev, ref in (("n", f"m.xnr_{t}.msky130_fd_pr__nfet_g5v0d10v5"),
                         ("p", f"m.xpr_{t}.msky130_fd_pr__pfet_g5v0d10v5")):
            ctl += [
                f"let vth{dev}_{t} = abs(@{ref}[vth])",
                f'echo "vth{dev}_{t} = $&vth{dev}_{t}"',
                f"let vov{dev}_{t} = {R_OP} - vth{dev}_{t}",
                f'echo "vov{dev}_{t} = $&vov{dev}_{t}"',
                f"let r{dev}_{t} = 1e-3/abs(@{ref}[id])",
                f'echo "r{dev}_{t} = $&r{dev}_{t}"',
            ]
    ctl.append(f"tran 0.5n {T_STOP}")
    for tag, v0, vr in SETTLE:
        for s in SIZES:
            t = size_tag(s)
            ctl += [
                f"let e_{tag}_{t} = abs(v(tp_{tag}_{t}) - {vr})",
                f"meas tran tx_{tag}_{t} when e_{tag}_{t}={TOL:.6g} fall=last",
                f"let ts_{tag}_{t} = tx_{tag}_{t} - {T_ZERO}",
                f'echo "ts_{tag}_{t} = $&ts_{tag}_{t}"',
                # final error, to prove the end of the run is settled
                f"meas tran ef_{tag}_{t} find e_{tag}_{t} at={T_STOP * 0.999:.6g}",
                f'echo "ef_{tag}_{t} = $&ef_{tag}_{t}"',
            ]
    ctl.append(f"ac lin 1 {F_AC} {F_AC}")
    for vt, _ in COFF_VOLTS:
        for s in SIZES:
            t = size_tag(s)
            ctl += [
                f"let coff_{vt}_{t} = abs(imag(i(vac_{vt}_{t})))/(2*pi*{F_AC})",
                f'echo "coff_{vt}_{t} = $&coff_{vt}_{t}"',
                f"let coffn_{vt}_{t} = abs(imag(i(vacn_{vt}_{t})))/(2*pi*{F_AC})",
                f'echo "coffn_{vt}_{t} = $&coffn_{vt}_{t}"',
            ]
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(out + ctl) + "\n"


def expected_names():
    names = []
    for s in SIZES:
        t = size_tag(s)
        names += [f"r_{vtag(v)}_{t}" for v in R_VOLTS]
        names += [f"ts_{tag}_{t}" for tag, _, _ in SETTLE]
        names += [f"ef_{tag}_{t}" for tag, _, _ in SETTLE]
        names += [f"coff_{vt}_{t}" for vt, _ in COFF_VOLTS]
        names += [f"coffn_{vt}_{t}" for vt, _ in COFF_VOLTS]
        names += [f"{q}{d}_{t}" for q in ("vth", "vov", "r") for d in ("n", "p")]
    return names


LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_corner(corner):
    name = corner[0]
    path = RUN_DIR / f"{name}.sp"
    path.write_text(deck(corner))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", path.name], cwd=RUN_DIR, env=env,
                       capture_output=True, text=True, timeout=600)
    log = p.stdout + p.stderr
    (RUN_DIR / f"{name}.log").write_text(log)
    errors = [l for l in log.splitlines() if re.search(r"\berror\b", l, re.I)
              or "failed" in l.lower()]
    vals = {}
    for l in p.stdout.splitlines():
        m = LINE.match(l)
        if m:
            vals[m.group(1)] = float(m.group(2))
    missing = [n for n in expected_names() if n not in vals]
    return name, p.returncode, errors, missing, vals


def main():
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    (RUN_DIR / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with ThreadPoolExecutor(max_workers=2) as ex:
        results = list(ex.map(run_corner, CORNERS))
    bad = False
    allv = {}
    for name, rc, errors, missing, vals in results:
        if rc != 0 or errors or missing:
            bad = True
            print(f"FAIL {name}: rc={rc}", file=sys.stderr)
            for e in errors[:10]:
                print(f"  ngspice: {e}", file=sys.stderr)
            if missing:
                print(f"  missing figures: {', '.join(missing[:10])}"
                      f"{' ...' if len(missing) > 10 else ''}", file=sys.stderr)
        for tag, _, _ in SETTLE:
            for s in SIZES:
                ef = vals.get(f"ef_{tag}_{size_tag(s)}")
                if ef is not None and ef > TOL:
                    bad = True
                    print(f"FAIL {name}: {tag} {size_tag(s)} not settled by the end "
                          f"of the run (error {ef * 1e3:.2f} mV)", file=sys.stderr)
        allv[name] = vals
    if bad:
        sys.exit("error: study failed, see build/studies/reset_sampling/run/*.log")
    (RUN_DIR / "results.json").write_text(json.dumps(allv, indent=1, sort_keys=True))
    import contextlib
    import io
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        report(allv)
    (RUN_DIR / "summary.txt").write_text(buf.getvalue())
    print(buf.getvalue(), end="")


def report(allv):
    cn = [c[0] for c in CORNERS]
    print("On-resistance (ohm), top = vrst = v")
    print(f"{'size':10s} {'corner':8s} " + " ".join(f"{v:>8.2f}V" for v in R_VOLTS))
    for s in SIZES:
        t = size_tag(s)
        for c in cn:
            print(f"{t:10s} {c:8s} " + " ".join(
                f"{allv[c][f'r_{vtag(v)}_{t}']:9.0f}" for v in R_VOLTS))
    print()
    print("Settling to 0.5 LSB (ns) from rst edge; tau = R(vrst) * C (ns)")
    print(f"{'size':10s} {'corner':8s} {'0->1.5':>8s} {'3->1.5':>8s} {'3->0':>8s}"
          f" {'tau1.5':>8s} {'tau0':>8s}")
    cl = {c[0]: c[5] for c in CORNERS}
    for s in SIZES:
        t = size_tag(s)
        for c in cn:
            v = allv[c]
            print(f"{t:10s} {c:8s} " + " ".join(
                f"{v[f'ts_{tag}_{t}'] * 1e9:8.1f}" for tag, _, _ in SETTLE)
                + f" {v[f'r_1p50_{t}'] * cl[c] * 1e9:8.1f} {v[f'r_0p00_{t}'] * cl[c] * 1e9:8.1f}")
    print()
    print("Off capacitance at top (fF), rst low; worst sampling time over corners (ns)")
    print(f"{'size':10s} {'coff1.5':>8s} {'coff0':>8s} {'ts->1.5':>8s} {'at':>8s}"
          f" {'ts->0':>8s} {'at':>8s}")
    for s in SIZES:
        t = size_tag(s)
        c15 = max(allv[c][f"coff_15_{t}"] for c in cn) * 1e15
        c0 = max(allv[c][f"coff_0_{t}"] for c in cn) * 1e15
        w15 = max(((allv[c][f"ts_{tag}_{t}"], c) for c in cn for tag in ("0to15", "3to15")))
        w0 = max(((allv[c][f"ts_3to0_{t}"], c) for c in cn))
        print(f"{t:10s} {c15:8.2f} {c0:8.2f} {w15[0] * 1e9:8.1f} {w15[1]:>8s}"
              f" {w0[0] * 1e9:8.1f} {w0[1]:>8s}")
    print()
    print("At top = vrst = 1.5 V: |vth| (V), overdrive (V), R of each device alone (ohm)")
    print(f"{'size':10s} {'corner':8s} {'vthn':>7s} {'vovn':>7s} {'vthp':>7s} {'vovp':>7s}"
          f" {'Rn':>8s} {'Rp':>8s}")
    for s in SIZES:
        t = size_tag(s)
        for c in cn:
            v = allv[c]
            print(f"{t:10s} {c:8s} {v[f'vthn_{t}']:7.3f} {v[f'vovn_{t}']:7.3f}"
                  f" {v[f'vthp_{t}']:7.3f} {v[f'vovp_{t}']:7.3f}"
                  f" {v[f'rn_{t}']:8.0f} {v[f'rp_{t}']:8.0f}")
    print()
    print("Off capacitance per corner (fF) at top = 1.5 V [NMOS part]")
    print(f"{'size':10s} " + " ".join(f"{c:>8s}" for c in cn))
    for s in SIZES:
        t = size_tag(s)
        print(f"{t:10s} " + " ".join(
            f"{allv[c][f'coff_15_{t}'] * 1e15:6.2f} [{allv[c][f'coffn_15_{t}'] * 1e15:5.2f}]"
            for c in cn))


if __name__ == "__main__":
    main()
