import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import deck  # noqa: E402
from roltile import kit, spice  # noqa: E402
from roltile.model import sampling, transfer  # noqa: E402

BENCH = Path(__file__).resolve().with_name("reference.sp")
OUT = root / "build/studies/reference_bench"
CODES = 2 ** deck.BITS
TEMP = 27
LEVEL = 0.95

# fractions of the nominal C_total, all on one mismatch sample
PARASITIC = (0.0, 0.025, 0.05, 0.10, 0.15, 0.20)
PARASITIC_SEED = 1
DNL_BOUND = 0.01
# the sample's own C_total differs from the nominal by sigma_u / 8 (0.019 %), which scales the ratio by at most
# a sixth of that, so 0.02 % is over five sigma of it
RATIO_BOUND = 2e-4

FIRST_SEED = 1


class StudyError(RuntimeError):
    pass


@dataclass
class Walk:
    codes: list
    c_total: float


def header(seed, c_par, mismatch):
    lines = kit.model_lines("tt", mismatch=mismatch)
    lines += [f".option seed={seed}", f".temp {TEMP}", f".param cpar={c_par!r}"]
    return "\n".join(lines)


def walk(folder, seed=FIRST_SEED, c_par=0.0, mismatch=False):
    """One transient over every code; the code voltages and the second array's C_total."""
    title, body = BENCH.read_text().split("\n", 1)
    log = spice.run(f"{title}\n{header(seed, c_par, mismatch)}\n{body}", folder)
    names = [f"code_{code:02d}" for code in range(CODES)] + ["last_sample_ns", "c_total_ff"]
    values = spice.figures(log, names)
    expected = (CODES - 1) + deck.SAMPLE_OFFSET / deck.SAMPLE_STEP
    if not math.isclose(values["last_sample_ns"], expected, abs_tol=1e-6):
        raise StudyError(f"{folder}: the last code is sampled at {values['last_sample_ns']} ns, not {expected} ns")
    return Walk([values[name] for name in names[:CODES]], values["c_total_ff"] * 1e-15)


def reference(out=OUT / "reference"):
    """The nominal bench beside the transfer relations."""
    result = walk(out)
    steps = [high - low for low, high in zip(result.codes, result.codes[1:])]
    model_lsb = transfer.lsb(deck.VREF, deck.C_UNIT, deck.BITS)
    ideal = transfer.transfer(deck.VREF, [2 ** k * deck.C_UNIT for k in range(deck.BITS)], deck.C_UNIT)
    looped = transfer.loop(transfer.weights(result.codes), result.codes[0])
    return {
        "model_lsb": model_lsb,
        "model_total": transfer.total(deck.C_UNIT, deck.BITS),
        "endpoint_lsb": transfer.endpoint_lsb(result.codes),
        "least_step": min(steps),
        "largest_step": max(steps),
        "total": result.c_total,
        "model_error_lsb": max(abs(a - b) for a, b in zip(result.codes, ideal)) / model_lsb,
        "loop_error_lsb": max(abs(a - b) for a, b in zip(result.codes, looped)) / model_lsb,
        "worst_dnl": transfer.worst(transfer.dnl(result.codes)),
        "worst_inl": transfer.worst(transfer.inl(result.codes)),
    }


def parasitic(out=OUT / "parasitic", seed=PARASITIC_SEED, fractions=PARASITIC):
    """Full scale and endpoint linearity of one mismatch sample against C_par."""
    nominal = transfer.total(deck.C_UNIT, deck.BITS)
    rows = []
    for fraction in fractions:
        c_par = fraction * nominal
        result = walk(out / f"cpar_{fraction:g}", seed, c_par, mismatch=True)
        rows.append({
            "fraction": fraction,
            "c_par": c_par,
            "codes": result.codes,
            "full_scale": result.codes[-1] - result.codes[0],
            "model_scale": transfer.full_scale(deck.VREF, deck.C_UNIT, deck.BITS, c_par),
            "dnl": transfer.dnl(result.codes),
            "inl": transfer.inl(result.codes),
        })
    if rows[0]["c_par"] != 0:
        raise StudyError("parasitic: the first case must have no C_par, since every case is compared with it")
    base = rows[0]
    for row in rows:
        row["ratio"] = row["full_scale"] / base["full_scale"]
        row["model_ratio"] = row["model_scale"] / base["model_scale"]
        row["ratio_error"] = row["ratio"] / row["model_ratio"] - 1
        row["dnl_change"] = max(abs(a - b) for a, b in zip(row["dnl"], base["dnl"]))
        row["inl_change"] = max(abs(a - b) for a, b in zip(row["inl"], base["inl"]))
        row["worst_dnl"] = transfer.worst(row["dnl"])
        row["worst_inl"] = transfer.worst(row["inl"])
        row["holds"] = (abs(row["ratio_error"]) <= RATIO_BOUND and row["dnl_change"] <= DNL_BOUND
                        and row["inl_change"] <= DNL_BOUND)
    return rows


def transitions():
    """The major transitions, where bit k turns on and every bit below it turns off, as (k, lower code)."""
    return [(k, 2 ** k - 1) for k in range(deck.BITS)]


def predicted_sigma(k, sigma_unit):
    """Bit k's 2^k units exchanged for the 2^k − 1 below it, in LSB."""
    return sigma_unit * math.sqrt(2 ** (k + 1) - 1)


def mismatch(samples, out=OUT / "mismatch", workers=2):
    """sigma of DNL at the major transitions over samples with seeds from FIRST_SEED, against the unit's sigma."""
    # checked before any run, so that a bad count fails at once and not after every sample
    for name, value, least in (("samples", samples, 2), ("workers", workers, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise StudyError(f"{name}: {value!r} is not a whole number of at least {least}")
    side = kit.mim_side(deck.C_UNIT)
    sigma_unit = kit.mim_sigma(side, side)
    seeds = range(FIRST_SEED, FIRST_SEED + samples)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda seed: walk(out / f"seed_{seed:03d}", seed, 0.0, mismatch=True), seeds))
    seconds = time.monotonic() - start
    dnls = [transfer.dnl(result.codes) for result in results]
    rows = []
    for k, code in transitions():
        estimate = sampling.sigma([dnl[code] for dnl in dnls], f"dnl at {code} to {code + 1}")
        predicted = predicted_sigma(k, sigma_unit)
        holds, (low, high) = sampling.within(predicted, estimate, samples, LEVEL)
        rows.append({"k": k, "code": code, "estimate": estimate, "predicted": predicted, "low": low,
                     "high": high, "holds": holds})
    worst_dnl = [transfer.worst(dnl) for dnl in dnls]
    worst_inl = [transfer.worst(transfer.inl(result.codes)) for result in results]
    return {"sigma_unit": sigma_unit, "samples": samples, "seconds": seconds, "rows": rows,
            "worst_dnl": max(worst_dnl), "worst_inl": max(worst_inl),
            "mean_worst_dnl": sum(worst_dnl) / samples, "mean_worst_inl": sum(worst_inl) / samples}


def plot(rows, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    percent = [row["fraction"] * 100 for row in rows]
    fine = [index * 0.2 for index in range(101)]
    nominal = transfer.total(deck.C_UNIT, deck.BITS)
    relation = [transfer.full_scale(deck.VREF, deck.C_UNIT, deck.BITS, value / 100 * nominal)
                / transfer.full_scale(deck.VREF, deck.C_UNIT, deck.BITS) for value in fine]

    figure, (scale, linearity) = pyplot.subplots(1, 2, figsize=(10, 4))
    scale.plot(fine, relation, label="2^N·C_u / (2^N·C_u + C_par)")
    scale.plot(percent, [row["ratio"] for row in rows], "o", label="simulated, one mismatch sample")
    scale.set_xlabel("C_par (% of C_total)")
    scale.set_ylabel("full scale / full scale at C_par = 0")
    scale.legend()
    scale.grid(True)

    linearity.plot(percent, [row["worst_dnl"] for row in rows], "o-", label="worst |DNL|")
    linearity.plot(percent, [row["worst_inl"] for row in rows], "s-", label="worst |INL|")
    # the changes are zero at C_par = 0, which a log axis cannot show
    linearity.plot(percent[1:], [row["dnl_change"] for row in rows[1:]], "^--", label="largest DNL change from C_par = 0")
    linearity.plot(percent[1:], [row["inl_change"] for row in rows[1:]], "v--", label="largest INL change from C_par = 0")
    linearity.axhline(DNL_BOUND, color="grey", linestyle=":", label="bound on either change")
    linearity.set_xlabel("C_par (% of C_total)")
    linearity.set_ylabel("endpoint error (LSB)")
    linearity.set_yscale("log")
    linearity.legend(fontsize="small")
    linearity.grid(True)

    figure.suptitle(f"Reference bench, N = {deck.BITS}, seed {PARASITIC_SEED}")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def print_reference(result):
    print("| Figure | Transfer relations | Simulation |")
    print("|---|---|---|")
    print(f"| LSB (mV) | {result['model_lsb'] * 1e3:.6f} | {result['endpoint_lsb'] * 1e3:.6f} (endpoint fit) |")
    print(f"| least and largest step (mV) | {result['model_lsb'] * 1e3:.6f} | "
          f"{result['least_step'] * 1e3:.6f} and {result['largest_step'] * 1e3:.6f} |")
    print(f"| C_total (pF) | {result['model_total'] * 1e12:.6f} | {result['total'] * 1e12:.6f} |")
    print(f"largest code error against the relations = {result['model_error_lsb']:.2e} LSB")
    print(f"largest code error of the loop from one-hot weights = {result['loop_error_lsb']:.2e} LSB")
    print(f"worst dnl = {result['worst_dnl']:.2e} LSB, worst inl = {result['worst_inl']:.2e} LSB")


def print_parasitic(rows):
    print("| C_par (% of C_total) | C_par (fF) | full scale (mV) | ratio, simulated | ratio, relation | "
          "ratio error | worst DNL (LSB) | worst INL (LSB) | DNL change (LSB) | INL change (LSB) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['fraction'] * 100:g} | {row['c_par'] * 1e15:.1f} | {row['full_scale'] * 1e3:.4f} | "
              f"{row['ratio']:.6f} | {row['model_ratio']:.6f} | {row['ratio_error']:.1e} | {row['worst_dnl']:.5f} | "
              f"{row['worst_inl']:.5f} | {row['dnl_change']:.1e} | {row['inl_change']:.1e} |")


def print_mismatch(result):
    print(f"sigma_u = {result['sigma_unit'] * 100:.4f} %, {result['samples']} samples in {result['seconds']:.0f} s")
    print(f"| transition | sigma of DNL, simulated (LSB) | {LEVEL * 100:g} % interval (LSB) | "
          "sigma_u·sqrt(2^(k+1) − 1) (LSB) | inside |")
    print("|---|---|---|---|---|")
    for row in result["rows"]:
        print(f"| {row['code']} to {row['code'] + 1} | {row['estimate']:.5f} | {row['low']:.5f} to {row['high']:.5f} | "
              f"{row['predicted']:.5f} | {'yes' if row['holds'] else 'no'} |")
    print(f"worst dnl over the samples = {result['worst_dnl']:.4f} LSB (mean of each sample's worst "
          f"{result['mean_worst_dnl']:.4f}), worst inl = {result['worst_inl']:.4f} LSB "
          f"(mean {result['mean_worst_inl']:.4f})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/reference_bench/run.py")
    parser.add_argument("part", choices=("reference", "parasitic", "mismatch"))
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--plot", metavar="PNG", help="the parasitic study's plot")
    args = parser.parse_args(argv)
    try:
        if args.part == "reference":
            result = reference()
            print_reference(result)
            holds = (math.isclose(result["endpoint_lsb"], result["model_lsb"], rel_tol=1e-4)
                     and math.isclose(result["total"], result["model_total"], rel_tol=1e-4))
        elif args.part == "parasitic":
            rows = parasitic()
            print_parasitic(rows)
            if args.plot:
                plot(rows, args.plot)
            holds = all(row["holds"] for row in rows)
        else:
            result = mismatch(args.samples, workers=args.workers)
            print_mismatch(result)
            holds = result["rows"][-1]["holds"]
    except (spice.SpiceError, kit.KitError, transfer.ModelError, StudyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("holds" if holds else "does not hold")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
