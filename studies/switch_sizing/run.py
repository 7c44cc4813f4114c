import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from roltile import design, kit, spice  # noqa: E402
from roltile.blocks import switch  # noqa: E402

CORNERS = ("tt", "ss_hot")
WIDTH = 10.0

DECK = """* one 10 um output device of each kind, 50 mV across it
{header}
.param vref=3.0
Vg g 0 {{vdd}}
Vn dn 0 0.05
Xn dn g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l=0.5
Vs s 0 {{vref}}
Vp dp 0 {{vref - 0.05}}
Xp dp 0 s s sky130_fd_pr__pfet_g5v0d10v5 w={width} l=0.5
.control
op
let r_nmos = 0.05 / (-i(vn))
let r_pmos = 0.05 / i(vp)
echo "r_nmos = $&r_nmos"
echo "r_pmos = $&r_pmos"
.endc
.end
"""


def extracted(table, corner):
    """benches/switch.sp on the netlist that `signoff extract` wrote, outside signoff."""
    netlist = root / "build/extracted/bp_switch.spice"
    if not netlist.is_file():
        raise spice.SpiceError(f"{netlist.relative_to(root)}: missing; run signoff extract signoff/cdac8.toml bp_switch")
    bench = (root / "benches/switch.sp").read_text()
    title, body = bench.split("\n", 1)
    deck = f"{title}\n{kit.header(corner, table)}.include {netlist}\n{body}"
    log = spice.run(deck, root / "build/studies/switch_sizing/extracted" / corner)
    return spice.figures(log, ["r_nmos_ohm", "r_pmos_ohm"])


def main():
    table = kit.corners(root / "signoff/cdac8.limits.toml")
    sizes = design.cdac8(root / "designs/cdac8.toml")["bp_switch"]
    least = switch.least_widths(sizes)
    print(f"msb resistance target = {least['resistance']:.1f} Ohm")
    print(f"least nmos width = {least['nmos']:.2f} um, drawn {sizes['out_nmos'][0] * sizes['out_nmos'][2]:g} um")
    print(f"least pmos width = {least['pmos']:.2f} um, drawn {sizes['out_pmos'][0] * sizes['out_pmos'][2]:g} um")
    for corner in CORNERS:
        log = spice.run(DECK.format(header=kit.header(corner, table), width=WIDTH), root / "build/studies/switch_sizing" / corner)
        values = spice.figures(log, ["r_nmos", "r_pmos"])
        for kind in ("nmos", "pmos"):
            drawn = sizes[f"out_{kind}"][0] * sizes[f"out_{kind}"][2]
            ohm_um = values[f"r_{kind}"] * WIDTH
            print(f"{corner} {kind}: {ohm_um:.0f} Ohm um, so {ohm_um / drawn:.1f} Ohm at {drawn:g} um")
        values = extracted(table, corner)
        print(f"{corner} extracted: nmos {values['r_nmos_ohm']:.1f} Ohm, pmos {values['r_pmos_ohm']:.1f} Ohm")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, kit.KitError, design.DesignError) as error:
        sys.exit(f"error: {error}")
