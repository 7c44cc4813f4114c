import re
import subprocess
import sys
import time
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from roltile import kit, spice  # noqa: E402

CORNER = "ss_hot"
HALF_LSB = 3.0 / 256 / 2
EDGE_NS = 12.05

DECK = """* msb step from code 0 to 128 on the extracted cdac8
{header}
.param vref=3.0
.include {netlist}
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vref}}
Vrst rst 0 PWL(0 {{vdd}} 10n {{vdd}} 10.1n 0)
Vrstn rst_n 0 PWL(0 0 10n 0 10.1n {{vdd}})
Vvrst vrst 0 0
Vd7 d7 0 PWL(0 0 12n 0 12.1n {{vdd}})
Vd6 d6 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
X1 d0 d1 d2 d3 d4 d5 d6 d7 rst rst_n vrst top vref vdd 0 cdac8
.control
tran 5p 40n
wrdata top.txt v(top)
.endc
.end
"""


def extract(config, parasitics):
    """The cdac8 netlist that `signoff extract` writes under a copy of the configuration with the given parasitics."""
    text = (root / config).read_text()
    pattern = re.compile(r'(\[\[cell\]\]\nname = "cdac8"\nparasitics = )"(rc|c)"')
    if not pattern.search(text):
        raise spice.SpiceError(f"{config}: no [[cell]] entry with parasitics for cdac8")
    folder = root / "build/studies/extraction"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"cdac8_{parasitics}.toml"
    copy.write_text(pattern.sub(rf'\1"{parasitics}"', text))
    start = time.perf_counter()
    result = subprocess.run(["signoff", "extract", str(copy.relative_to(root)), "cdac8"], cwd=root, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    if result.returncode != 0:
        raise spice.SpiceError(f"signoff extract ({parasitics}) failed: {result.stdout}{result.stderr}")
    netlist = folder / f"cdac8_{parasitics}.spice"
    netlist.write_text((root / "build/extracted/cdac8.spice").read_text())
    return netlist, seconds


def coupling(text, net="top"):
    """Capacitance in fF from `net` to every other net, from the C lines of an extracted netlist."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("C"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise spice.SpiceError(f"line {number}: {line!r} is not a two-terminal capacitor")
        try:
            value = float(fields[3].rstrip("fF")) * (1.0 if fields[3].endswith("f") else 1e15)
        except ValueError:
            raise spice.SpiceError(f"line {number}: {fields[3]!r} is not a capacitance") from None
        if net in fields[1:3] and fields[1] != fields[2]:
            other = fields[2] if fields[1] == net else fields[1]
            found[other] = found.get(other, 0.0) + value
    if not found:
        raise spice.SpiceError(f"no capacitor on {net}")
    return found


def settle(folder):
    rows = []
    for line in (folder / "top.txt").read_text().split("\n"):
        fields = line.split()
        if len(fields) == 2:
            rows.append((float(fields[0]), float(fields[1])))
    if not rows or rows[-1][0] < 39e-9:
        raise spice.SpiceError(f"{folder}/top.txt: the transient did not reach 40 ns")
    final = rows[-1][1]
    late = [t for t, v in rows if abs(v - final) > HALF_LSB]
    return final, (late[-1] * 1e9 - EDGE_NS) if late else 0.0


def main():
    table = kit.corners(root / "signoff/cdac8.limits.toml")
    print(f"corner {CORNER}, msb step from code 0 to 128 at {EDGE_NS} ns, settled within {HALF_LSB * 1e3:.2f} mV of v(top) at 40 ns")
    for parasitics in ("c", "rc"):
        netlist, extract_seconds = extract("signoff/cdac8.toml", parasitics)
        resistors = sum(1 for line in netlist.read_text().splitlines() if line.startswith("R"))
        folder = root / "build/studies/extraction" / parasitics
        start = time.perf_counter()
        spice.run(DECK.format(header=kit.header(CORNER, table), netlist=netlist), folder)
        seconds = time.perf_counter() - start
        final, settle_ns = settle(folder)
        print(f"{parasitics}: extract {extract_seconds:.1f} s, {resistors} resistors, transient {seconds:.1f} s, "
              f"v(top) {final:.5f} V, settled {settle_ns:.2f} ns after the edge")
        if parasitics == "c":
            wiring = coupling(netlist.read_text())
            plates = {other: value for other, value in wiring.items() if re.fullmatch(r"b\d+", other)}
            print(f"wiring on top: {sum(wiring.values()):.1f} fF, to the bottom plates {sum(plates.values()):.1f} fF")
            for other, value in sorted(wiring.items(), key=lambda item: -item[1]):
                share = f", {value / 2 ** int(other[1:]):.3f} fF a unit" if other in plates else ""
                print(f"  top to {other}: {value:.2f} fF{share}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, kit.KitError) as error:
        sys.exit(f"error: {error}")
