"""Model bench: block benches at the corner give the model's terms, Icarus runs the model
and its march, and the macro with the extracted slice runs the same read and the read
bench's slowest read."""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from biolat import macro, measure, stimulus
from biolat.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

# Seeds of the model's own offset and droop samples, apart from signoff's 1 to 40.
SEEDS = range(101, 109)
CONFIDENCE = 0.95
DROOP_V = 0.1
SPLIT_FLOOR_MV = 80.0
SPLIT_STEP_MV = 5.0
SPLIT_STOP_MV = 200.0
MACROS = 157 * 64
MARCH_SEED = 7
LEAST_EXPECTED_FAILURES = 10

# March C- reads each word of a slice three times as 0 and twice as 1.
READS_OF_ZERO = 3 * stimulus.WORDS
READS_OF_ONE = 2 * stimulus.WORDS

TERMS = (
    "supply_v", "wordline_delay_ns", "cell_current_ua", "bitline_capacitance_ff",
    "mux_time_constant_ns", "switch_drop_v", "sense_delay_ns", "kickback_share",
    "offset_mean_mv", "offset_sigma_mv", "droop_sensitivity_mv_per_v",
    "resolve_offset_ns", "latch_time_constant_ns", "output_delay_ns", "droop_delay_ns_per_v",
)

# The kit's models need ngspice's HSPICE compatibility, and the decks source their
# bisection script from the project's benches folder.
SPICE_INIT = f"""set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath {ROOT} )
"""


# statistics

def log10_normal_cdf(z):
    """log10 of Phi(z), down to where Phi itself underflows."""
    if z > -30:
        return math.log10(0.5 * math.erfc(-z / math.sqrt(2)))
    # asymptotic tail, phi(z) / |z| (1 - 1/z^2 + 3/z^4)
    series = 1 - 1 / z**2 + 3 / z**4 - 15 / z**6
    natural = -0.5 * z * z - 0.5 * math.log(2 * math.pi) - math.log(-z) + math.log(series)
    return natural / math.log(10)


def normal_cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def lower_regularized_gamma(a, x):
    """P(a, x) by its power series, which converges for every x here."""
    if x <= 0:
        return 0.0
    term = 1.0 / a
    total = term
    n = 0
    while abs(term) > 1e-16 * abs(total):
        n += 1
        term *= x / (a + n)
        total += term
        if n > 10000:
            raise MeasureError("the gamma series did not converge")
    return total * math.exp(-x + a * math.log(x) - math.lgamma(a))


def chi_square_quantile(probability, degrees):
    low, high = 0.0, max(10.0, 10.0 * degrees)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if lower_regularized_gamma(0.5 * degrees, 0.5 * middle) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sigma_upper_bound(values, confidence=CONFIDENCE):
    """Sample sigma raised to the one-sided upper confidence bound, sqrt((n-1) s^2 / chi2)."""
    count = len(values)
    if count < 3:
        raise MeasureError(f"{count} samples are too few for a sigma bound")
    mean = sum(values) / count
    variance = sum((v - mean) ** 2 for v in values) / (count - 1)
    if variance <= 0:
        raise MeasureError("the samples are identical, so mismatch did not act")
    return math.sqrt((count - 1) * variance / chi_square_quantile(1 - confidence, count - 1))


# model terms from the block benches

def mux_time_constant_ns(slope_v_per_ns, drop_ns, drop_v):
    """tau of the lag whose ramp response falls drop_v in drop_ns, as the model's data line."""
    def fall(tau):
        return slope_v_per_ns * (drop_ns - tau * (1 - math.exp(-drop_ns / tau)))

    if slope_v_per_ns * drop_ns <= drop_v:
        raise MeasureError("the data line leads the model's bitline ramp")
    low, high = 1e-6, 100.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if fall(middle) > drop_v:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def resolve_terms(splits_mv, resolve_ns, kickback_share, supply_v):
    """t0 and tau of t_res = t0 + tau ln(V_half / ((1 - k) split)) through two points."""
    (split_low, split_high), (time_low, time_high) = splits_mv, resolve_ns
    if not 0 < split_low < split_high:
        raise MeasureError("the resolve splits are not two rising positive values")
    tau = (time_low - time_high) / math.log(split_high / split_low)
    if tau <= 0:
        raise MeasureError("the latch resolved no faster at the larger split")
    half_mv = 500.0 * supply_v
    offset = time_high - tau * math.log(half_mv / ((1 - kickback_share) * split_high))
    return offset, tau


def failure_log10(split_mv, terms):
    """log10 P(fail) per bit read, Phi((|mu| + S_droop 0.1 V - (1 - k) split) / sigma).

    The offset terms are referred to the split at SAE on floating lines, where the
    kickback loss (1 - k) acts on the offset as on the split, so it cancels.
    """
    shift_mv = terms["droop_sensitivity_mv_per_v"] * DROOP_V
    z = (abs(terms["offset_mean_mv"]) + shift_mv - split_mv) / terms["offset_sigma_mv"]
    return log10_normal_cdf(z)


def march_expectation(split_mv, terms, macros):
    """Expected failing bit reads of the march, and their variance across macros."""
    mean, sigma = terms["offset_mean_mv"], terms["offset_sigma_mv"]
    shift_mv = terms["droop_sensitivity_mv_per_v"] * DROOP_V
    fails_one = normal_cdf((mean + shift_mv - split_mv) / sigma)
    fails_zero = normal_cdf((shift_mv - split_mv - mean) / sigma)
    both = 0.0
    if split_mv < shift_mv:
        both = normal_cdf((shift_mv - split_mv - mean) / sigma) - normal_cdf((split_mv - shift_mv - mean) / sigma)
    slice_mean = READS_OF_ZERO * fails_zero + READS_OF_ONE * fails_one
    slice_square = (READS_OF_ZERO**2 * fails_zero + READS_OF_ONE**2 * fails_one
                    + 2 * READS_OF_ZERO * READS_OF_ONE * both)
    slices = macros * stimulus.BITS
    return slices * slice_mean, slices * (slice_square - slice_mean**2)


# runs

def figures_in(text, names, source):
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(matches) != 1:
            raise MeasureError(f"{source}: {len(matches)} lines give {name}")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise MeasureError(f"{source}: {name} = {matches[0]} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{source}: {name} is not finite")
    return found


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.supply_v = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise MeasureError(f"{missing} is not set") from None
        (self.folder / ".spiceinit").write_text(SPICE_INIT)

    def deck(self, name, body, seed=None):
        """Title, the corner's header, the netlist and the body of a deck, run in ngspice."""
        title, _, rest = body.partition("\n")
        header = self.header
        if seed is not None:
            header, switched = re.subn(r"^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", header, flags=re.M)
            header, seeded = re.subn(r"^\.option seed=\d+", f".option seed={seed}", header, flags=re.M)
            if switched != 1 or seeded != 1:
                raise MeasureError("the header has no mismatch switch or seed to set")
        rest = rest.replace("$ROOT", str(ROOT))
        text = f"{title}\n{header}\n.include {self.netlist}\n{rest}"
        (self.folder / f"{name}.sp").write_text(text)
        with open(self.folder / f"{name}.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        output = (self.folder / f"{name}.log").read_text()
        if status != 0 or re.search(r"^Error", output, re.MULTILINE):
            raise MeasureError(f"ngspice failed on {name}.sp, see {name}.log")
        return output


def circuit_without_control(path, initial=True):
    """A deck's title and circuit with its .include of cells and its .control block left out,
    and its initial conditions too unless initial is set."""
    text = path.read_text().split("\n.control", 1)[0]
    return "\n".join(line for line in text.splitlines()
                     if not line.startswith(".include $ROOT/cells/")
                     and (initial or not line.startswith(".ic ")))


def control_deck(path, script, extra="", preamble=""):
    """A deck's circuit with a control script, where initial conditions in extra replace
    the deck's own."""
    return (circuit_without_control(path, initial=".ic " not in extra) + "\n" + extra + ".control\n"
            + preamble + script.read_text() + "\n.endc\n\n.end\n")


def block_terms(bench):
    path = bench.deck("path", (ROOT / "benches" / "model_path.sp").read_text())
    path = figures_in(path, ("wordline_delay_ns", "sense_delay_ns", "cell_current_ua",
                             "bitline_capacitance_ff", "line_drop_ns", "line_drop_v", "switch_drop_v",
                             "precharge_to_sense_ns", "sense_rise_ns"),
                      "path.log")
    slope = path["cell_current_ua"] / path["bitline_capacitance_ff"]

    # Q rises and falls through different paths of the output latch, so the output
    # term is the slower of the two.
    lead = (f"let precharge_lead = {1e-9 * path['precharge_to_sense_ns']:.6e}\n"
            f"let sense_rise = {1e-9 * path['sense_rise_ns']:.6e}\n"
            f"let droop_depth = {DROOP_V}\n")
    resolve = bench.deck("resolve", control_deck(
        ROOT / "benches" / "offset.sp", ROOT / "benches" / "model_resolve.ngs",
        ".ic v(xslice.stored)=0 v(xslice.stored_b)={vdd}\n\n", lead + "let polarity = 1\n"))
    resolve = figures_in(resolve, ("resolve_low_ps", "resolve_high_ps", "split_low_mv", "split_high_mv",
                                   "output_ps", "kickback_share_high", "droop_delay_ps"), "resolve.log")
    falling = bench.deck("resolve_falling", control_deck(
        ROOT / "benches" / "offset.sp", ROOT / "benches" / "model_resolve.ngs",
        ".ic v(xslice.stored)={vdd} v(xslice.stored_b)=0\n\n", lead + "let polarity = -1\n"))
    falling = figures_in(falling, ("output_ps", "droop_delay_ps"), "resolve_falling.log")
    kickback = resolve["kickback_share_high"]
    resolve_offset, latch_tau = resolve_terms(
        (resolve["split_low_mv"], resolve["split_high_mv"]),
        (1e-3 * resolve["resolve_low_ps"], 1e-3 * resolve["resolve_high_ps"]), kickback, bench.supply_v)

    quiet, shifts = [], []
    for seed in SEEDS:
        sample = bench.deck(f"offset_{seed}", control_deck(
            ROOT / "benches" / "droop.sp", ROOT / "benches" / "model_offset.ngs"), seed=seed)
        sample = figures_in(sample, ("offset_quiet_mv", "offset_droop_mv"), f"offset_{seed}.log")
        quiet.append(sample["offset_quiet_mv"])
        shifts.append(sample["offset_droop_mv"] - sample["offset_quiet_mv"])

    terms = {
        "supply_v": bench.supply_v,
        "wordline_delay_ns": path["wordline_delay_ns"],
        "cell_current_ua": path["cell_current_ua"],
        "bitline_capacitance_ff": path["bitline_capacitance_ff"],
        "mux_time_constant_ns": mux_time_constant_ns(slope, path["line_drop_ns"], path["line_drop_v"]),
        "switch_drop_v": path["switch_drop_v"],
        "sense_delay_ns": path["sense_delay_ns"],
        "kickback_share": kickback,
        "offset_mean_mv": sum(quiet) / len(quiet),
        "offset_sigma_mv": sigma_upper_bound(quiet),
        "droop_sensitivity_mv_per_v": max(abs(s) for s in shifts) / DROOP_V,
        "resolve_offset_ns": resolve_offset,
        "latch_time_constant_ns": latch_tau,
        "output_delay_ns": 1e-3 * max(resolve["output_ps"], falling["output_ps"]),
        "droop_delay_ns_per_v": 1e-3 * max(resolve["droop_delay_ps"], falling["droop_delay_ps"], 0.0) / DROOP_V,
    }
    sample_sigma = math.sqrt(sum((q - terms["offset_mean_mv"]) ** 2 for q in quiet) / (len(quiet) - 1))
    return terms, {"offset_sigma_sample_mv": sample_sigma, "largest_droop_shift_mv": max(shifts, key=abs)}


def write_terms(path, terms):
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    path.write_text("".join(f"{name} {terms[name]!r}\n" for name in TERMS))


def icarus(folder, bench_name, arguments, log=None):
    log = log or bench_name
    program = folder / f"{bench_name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(program),
         str(MODEL / "biolat_model.sv"), str(MODEL / f"{bench_name}.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise MeasureError(f"iverilog on {bench_name}: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True)
    (folder / f"{log}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise MeasureError(f"the model failed in {bench_name}, see {log}.log")
    return ran.stdout


def model_access(folder, parameter_file, supply_v, droop_v=0.0):
    name = "read_bench_drooped" if droop_v else "read_bench"
    output = icarus(folder, "read_bench", [f"+parameters={parameter_file}", f"+supply={supply_v}",
                                           f"+droop={droop_v}"], log=name)
    access = [float(value) for value in re.findall(r"^read_\d+_access_ns = (\S+)$", output, re.MULTILINE)]
    if len(access) != 2:
        raise MeasureError(f"the model printed {len(access)} access times for its 2 reads")
    split = figures_in(output, ("split_at_sense_mv",), f"{name}.log")["split_at_sense_mv"]
    return max(access), split


def march(folder, parameter_file, terms):
    output = icarus(folder, "march_bench", [
        f"+parameters={parameter_file}", f"+macros={MACROS}", f"+seed={MARCH_SEED}",
        f"+split_step_mv={SPLIT_STEP_MV}", f"+split_stop_mv={SPLIT_STOP_MV}", f"+droop_v={DROOP_V}"])
    rows = re.findall(r"^march split_mv (\S+) reads (\d+) failures (\d+)$", output, re.MULTILINE)
    expected_points = int(round(SPLIT_STOP_MV / SPLIT_STEP_MV)) + 1
    if len(rows) != expected_points:
        raise MeasureError(f"the march printed {len(rows)} splits, {expected_points} expected")

    table, deviations = [], []
    for split, reads, failures in rows:
        split_mv, reads, failures = float(split), int(reads), int(failures)
        if reads != MACROS * stimulus.BITS * (READS_OF_ZERO + READS_OF_ONE):
            raise MeasureError(f"the march read {reads} bits at {split_mv} mV")
        expected, variance = march_expectation(split_mv, terms, MACROS)
        compared = expected >= LEAST_EXPECTED_FAILURES
        if compared:
            deviations.append(abs(failures - expected) / math.sqrt(variance))
        table.append({
            "split_mv": split_mv,
            "log10_p_fail": failure_log10(split_mv, terms),
            "march_reads": reads,
            "march_failures": failures,
            "expected_failures": expected,
            "compared": int(compared),
        })
    with open(folder / "march.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    if not deviations:
        raise MeasureError("no split of the march had 10 expected failures to compare")
    return max(deviations), len(deviations)


def macro_read(bench):
    bench.deck("macro", (ROOT / "benches" / "model_read.sp").read_text())
    record = measure.read_columns(bench.folder / "model_read.txt")
    plan = stimulus.model_read_plan()
    reads, _ = macro.judge_reads(record, plan, stimulus.read_initial(), bench.supply_v)
    if sum(read.correct_bits for read in reads) != stimulus.BITS * len(reads):
        raise MeasureError("the macro read a wrong bit")
    result = macro.summary([read for read in reads if read.cycle >= stimulus.MODEL_SETTLING_CYCLES])
    if result["missing_edges"]:
        raise MeasureError(f"{result['missing_edges']} Q edges missing in the macro read")
    return result


def judge_rerun(record, rerun, vdd):
    """Every read of a rerun correct with every Q edge, and the access of its last read."""
    reads, _ = macro.judge_reads(record, rerun.plan, rerun.initial, vdd)
    if not reads or reads[-1].cycle != len(rerun.plan) - 1:
        raise MeasureError("the rerun does not end on a read")
    if sum(read.correct_bits for read in reads) != stimulus.BITS * len(reads):
        raise MeasureError("the macro read a wrong bit in the slowest read's rerun")
    missing = sum(read.missing_edges for read in reads)
    if missing:
        raise MeasureError(f"{missing} Q edges missing in the slowest read's rerun")
    return macro.summary(reads[-1:])


def slowest_read(bench):
    cycle = stimulus.slowest_read_cycle(bench.corner)
    try:
        rerun = stimulus.rerun_plan(stimulus.read_plan(), stimulus.read_initial(), cycle)
    except ValueError as error:
        raise MeasureError(f"the slowest read at {bench.corner}: {error}") from None
    include = ROOT / "benches" / stimulus.slowest_stimulus_name(cycle)
    if not include.is_file():
        raise MeasureError(f"{include.name} is missing, so cycle {cycle} cannot be rerun")
    deck = (ROOT / "benches" / "model_slowest_read.sp").read_text()
    output = bench.deck("slowest", deck.replace("$SLOWEST_STIMULUS", str(include)))
    sense = figures_in(output, ("sense_delay_ns",), "slowest.log")["sense_delay_ns"]
    record = measure.read_columns(bench.folder / "model_slowest_read.txt")
    result = judge_rerun(record, rerun, bench.supply_v)
    result.update({"cycle": cycle, "sense_delay_ns": sense})
    return result


def figures():
    bench = Bench()
    terms, samples = block_terms(bench)
    parameter_file = bench.folder / "biolat_model.parameters"
    write_terms(parameter_file, terms)

    model_ns, model_split_mv = model_access(bench.folder, parameter_file, bench.supply_v)
    deviation, compared = march(bench.folder, parameter_file, terms)
    transistors = macro_read(bench)
    macro_ns = transistors["max_access_ns"]
    slowest = slowest_read(bench)
    slowest_ns = slowest["max_access_ns"]
    if stimulus.read_plan()[slowest["cycle"]].droop:
        model_slowest_ns, _ = model_access(bench.folder, parameter_file, bench.supply_v, DROOP_V)
    else:
        model_slowest_ns = model_ns
    quiet_pct = 100 * (model_ns - macro_ns) / macro_ns
    slowest_pct = 100 * (model_slowest_ns - slowest_ns) / slowest_ns

    result = {
        "access_error_pct": max(quiet_pct, slowest_pct, key=abs),
        "access_error_quiet_pct": quiet_pct,
        "access_error_slowest_pct": slowest_pct,
        "model_access_ns": model_ns,
        "model_slowest_access_ns": model_slowest_ns,
        "macro_access_ns": macro_ns,
        "macro_slowest_access_ns": slowest_ns,
        "macro_slowest_read_cycle": slowest["cycle"],
        "macro_slowest_sense_delay_ns": slowest["sense_delay_ns"],
        "macro_correct_bits": transistors["correct_bits"],
        "model_split_mv": model_split_mv,
        "macro_split_mv": transistors["min_split_mv"],
        "log10_fail_80mv": failure_log10(SPLIT_FLOOR_MV, terms),
        "log10_fail_design": failure_log10(model_split_mv, terms),
        "march_deviation_sigma": deviation,
        "march_points_compared": compared,
    }
    result.update(samples)
    result.update({name: terms[name] for name in TERMS if name != "supply_v"})
    return result


def main():
    try:
        values = figures()
    except MeasureError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
