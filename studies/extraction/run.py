import importlib.util
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from roltile import kit, spice  # noqa: E402
from roltile.model import benches  # noqa: E402
from roltile.model.transfer import ModelError  # noqa: E402

CORNER = "ss_hot"
HALF_LSB = 3.0 / 256 / 2
EDGE_NS = 12.05
FOLDER = root / "build/studies/extraction"

# the slowest level and corner of the sampling bench with "c" at sign-off
SAMPLING_CORNER = "ss_cold"
SAMPLING_LEVEL = 1.7
SAMPLING_SPEC = "reset_time"
TRIAL = "high"
WORKERS = 3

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


class StudyError(ValueError):
    pass


def extract(config, parasitics):
    """The cdac8 netlist that `signoff extract` writes under a copy of the configuration with the given parasitics."""
    text = (root / config).read_text()
    pattern = re.compile(r'(\[\[cell\]\]\nname = "cdac8"\nparasitics = )"(rc|c)"')
    if not pattern.search(text):
        raise spice.SpiceError(f"{config}: no [[cell]] entry with parasitics for cdac8")
    FOLDER.mkdir(parents=True, exist_ok=True)
    copy = FOLDER / f"cdac8_{parasitics}.toml"
    copy.write_text(pattern.sub(rf'\1"{parasitics}"', text))
    start = time.perf_counter()
    result = subprocess.run(["signoff", "extract", str(copy.relative_to(root)), "cdac8"], cwd=root, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    if result.returncode != 0:
        raise spice.SpiceError(f"signoff extract ({parasitics}) failed: {result.stdout}{result.stderr}")
    netlist = FOLDER / f"cdac8_{parasitics}.spice"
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


def bench_decks():
    spec = importlib.util.spec_from_file_location("cdac8_deck", root / "benches/cdac8_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sampling_deck(writer, level, bits=benches.BITS):
    """The sampling bench at one level, sampled from both rails, and its runs."""
    levels = (level,)
    return writer(bits, levels=levels), benches.reset_runs(levels)


def sampling(text, runs):
    """Each run's time in ns to half an LSB of its level, counted from the 50 % point of rst as the bench does."""
    if not runs:
        raise StudyError("no sampling run to time")
    try:
        return benches.sampling_times(text, runs)
    except ModelError as error:
        raise StudyError(str(error)) from None


def slowest(times):
    name = max(times, key=times.get)
    return name, times[name]


def trial_sequence(name=TRIAL):
    for sequence in benches.SEQUENCES:
        if sequence[0] == name:
            if sequence[1] != benches.VREF or sequence[2][:2] != (128, 64):
                raise StudyError(f"{name}: the settling bench no longer samples vref and steps 128 to 64")
            return sequence
    raise StudyError(f"{name}: no such sequence in the settling bench")


def trial_deck(writer, bits=benches.BITS):
    """The settling bench with the array that samples vref alone."""
    return writer(bits, sequences=(trial_sequence(),))


def trial(text, folder):
    sequence = trial_sequence()
    path = folder / "top.txt"
    if not path.is_file():
        raise StudyError(f"{path}: not written by the run")
    figures = benches.settling(path.read_text(), sequences=(sequence,))
    return figures | benches.charge(text, sequences=(sequence,)) | benches.headroom(text)


def spec_limit(name, config=root / "signoff/cdac8.toml"):
    """The upper limit of a spec row of the sign-off configuration or the limits file that it includes."""
    rows = []
    try:
        with open(config, "rb") as handle:
            table = tomllib.load(handle)
        rows += table.get("spec", [])
        if "include" in table:
            with open(root / table["include"], "rb") as handle:
                rows += tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"limits: {error}") from error
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)) or isinstance(found[0].get("max"), bool):
        raise StudyError(f"{name}: not one spec row with a numeric max in {config.name} or its limits")
    return float(found[0]["max"])


def shortfalls(results, limit):
    """A message for every sampling result that takes longer than the limit."""
    return [f"{label}: {value:.2f} ns, over the {limit:g} ns limit" for label, value in results.items() if value > limit]


def deck(body, corner, table, netlist, folder):
    """A bench body on the extracted netlist at a corner, the title line first."""
    title, rest = body.split("\n", 1)
    include = os.path.relpath(netlist, folder)
    return "\n".join([title, kit.header(corner, table).rstrip("\n"), f".include {include}", rest])


def simulate(case):
    _, text, folder, read = case
    start = time.perf_counter()
    log = spice.run(text, folder)
    seconds = time.perf_counter() - start
    return read(log, folder), seconds


def main():
    table = kit.corners(root / "signoff/cdac8.limits.toml")
    limit = spec_limit(SAMPLING_SPEC)
    writers = bench_decks()
    sampling_body, sampling_kept = sampling_deck(writers.reset, SAMPLING_LEVEL)
    trial_body = trial_deck(writers.settling)

    # rc first, so that build/extracted/cdac8.spice is left with a "c" netlist
    netlists = {}
    for parasitics in ("rc", "c"):
        netlist, seconds = extract("signoff/cdac8.toml", parasitics)
        resistors = sum(1 for line in netlist.read_text().splitlines() if line.startswith("R"))
        print(f"{parasitics}: extract {seconds:.1f} s, {resistors} resistors")
        netlists[parasitics] = netlist

    cases = []
    for parasitics in ("rc", "c"):
        netlist = netlists[parasitics]
        folder = FOLDER / f"sampling_{parasitics}"
        cases.append((f"sampling {parasitics}", deck(sampling_body, SAMPLING_CORNER, table, netlist, folder), folder,
                      lambda log, _: sampling(log, sampling_kept)))
        folder = FOLDER / f"trial_{parasitics}"
        cases.append((f"trial {parasitics}", deck(trial_body, CORNER, table, netlist, folder), folder, trial))
        folder = FOLDER / f"msb_{parasitics}"
        msb = DECK.format(header=kit.header(CORNER, table).rstrip("\n"), netlist=os.path.relpath(netlist, folder))
        cases.append((f"msb {parasitics}", msb, folder, lambda _, folder: settle(folder)))

    # one ngspice thread a run, at most three runs at once
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case[0]: pool.submit(simulate, case) for case in cases}
    results, errors = {}, []
    for label, future in futures.items():
        try:
            results[label] = future.result()
        except (spice.SpiceError, ValueError, OSError) as error:
            errors.append(f"{label}: {error}")

    print(f"msb step at {CORNER}, code 0 to 128 at {EDGE_NS} ns, settled within {HALF_LSB * 1e3:.2f} mV of v(top) at 40 ns")
    for parasitics in ("c", "rc"):
        if f"msb {parasitics}" in results:
            (final, settle_ns), seconds = results[f"msb {parasitics}"]
            print(f"  {parasitics}: transient {seconds:.1f} s, v(top) {final:.5f} V, settled {settle_ns:.2f} ns after the edge")

    print(f"sampling at {SAMPLING_CORNER}, {SAMPLING_LEVEL:g} V at code {benches.RESET_CODE}, from the 50 % point of rst "
          f"at {benches.RESET_CLOSE + benches.EDGE / 2:g} ns, limit {limit:g} ns")
    slowest_times = {}
    for parasitics in ("c", "rc"):
        if f"sampling {parasitics}" in results:
            times, seconds = results[f"sampling {parasitics}"]
            name, value = slowest(times)
            slowest_times[f"sampling {parasitics}"] = value
            runs = ", ".join(f"{run} {ns:.2f} ns" for run, ns in times.items())
            print(f"  {parasitics}: transient {seconds:.1f} s, {runs}, slowest {name} {value:.2f} ns, margin {limit - value:.2f} ns")

    sequence = trial_sequence()
    print(f"first trial at {CORNER}, sampled {sequence[1]:g} V at code 128, then codes {' to '.join(map(str, sequence[2]))}")
    for parasitics in ("c", "rc"):
        if f"trial {parasitics}" in results:
            figures, seconds = results[f"trial {parasitics}"]
            print(f"  {parasitics}: transient {seconds:.1f} s, 128 to 64 settled {figures[f'settle_{TRIAL}_1_ns']:.2f} ns, "
                  f"64 to 32 {figures[f'settle_{TRIAL}_2_ns']:.2f} ns, vref charge {figures[f'vref_charge_{TRIAL}_1_pc']:.3f} pC "
                  f"over the first trial, headroom {figures['top_headroom_v']:.3f} V")

    wiring = coupling(netlists["c"].read_text())
    plates = {other: value for other, value in wiring.items() if re.fullmatch(r"b\d+", other)}
    print(f"wiring on top with c: {sum(wiring.values()):.1f} fF, to the bottom plates {sum(plates.values()):.1f} fF")
    for other, value in sorted(wiring.items(), key=lambda item: -item[1]):
        share = f", {value / 2 ** int(other[1:]):.3f} fF a unit" if other in plates else ""
        print(f"  top to {other}: {value:.2f} fF{share}")

    errors += shortfalls(slowest_times, limit)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, kit.KitError, ModelError, StudyError) as error:
        sys.exit(f"error: {error}")
