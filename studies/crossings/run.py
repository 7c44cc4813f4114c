"""Which switch device each of the kit's process corners slows: the triode resistance of a 10/0.5 um
nfet_g5v0d10v5 and pfet_g5v0d10v5 at each process, 125 C, 3.0 V on the gate.

    python3 studies/crossings/run.py
"""
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from roltile import kit, spice  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402

FOLDER = root / "build/studies/crossings"
TEMP = 125
GATE = 3.0
DRAIN = 0.05

DECK = """* triode resistance of the 5 V devices at process {process}
{models}
.temp {temp}
Xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
Xp dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
Vdn dn 0 {drain}
Vgn gn 0 {gate}
Vdp dp 0 -{drain}
Vgp gp 0 -{gate}
.control
op
echo "i_nmos = $&i(Vdn)"
echo "i_pmos = $&i(Vdp)"
.endc
.end
"""


def resistances(log, drain=DRAIN):
    """(nmos, pmos) resistance in Ohm from a run's two supply currents."""
    found = spice.figures(log, ["i_nmos", "i_pmos"])
    # ngspice counts a source's current into its positive node, so the nmos draws a negative one
    current = {"nmos": -found["i_nmos"], "pmos": found["i_pmos"]}
    for name, value in current.items():
        if not value > 0:
            raise ModelError(f"{name}: a current of {value!r} A does not conduct from drain to source")
    return drain / current["nmos"], drain / current["pmos"]


def main():
    rows = {}
    for process in kit.PROCESSES:
        deck = DECK.format(process=process, models="\n".join(kit.model_lines(process)), temp=TEMP, drain=DRAIN, gate=GATE)
        rows[process] = resistances(spice.run(deck, FOLDER / process))
    typical = rows["tt"]
    print("| Process | NMOS (Ohm) | against tt | PMOS (Ohm) | against tt |")
    print("|---|---|---|---|---|")
    for process, (nmos, pmos) in rows.items():
        print(f"| {process} | {nmos:.1f} | {nmos / typical[0] - 1:+.1%} | {pmos:.1f} | {pmos / typical[1] - 1:+.1%} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, spice.SpiceError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
