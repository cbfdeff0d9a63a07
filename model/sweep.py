#!/usr/bin/env python3
import argparse
import datetime
import hashlib
import random
import re
import shlex
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import inl  # noqa: E402

MODEL_SOURCES = [ROOT / "model/pdh_rnm.sv", ROOT / "rtl/pdh_cal.sv"]
PARAMETER_NAMES = ["OFFSET_64", "TRIM_STEP", "HALF_UNIT", "GAIN_ERROR", "TAU", "TAU_TURNOFF",
                   "KEEPALIVE_SLOPE", "DROOP", "COMPARATOR_THRESHOLD", "COMPARATOR_DELAY",
                   "BUFFER_OFFSET", "VRST_DROP"]

# Input offset sigma at each corner, in volts: the threshold-only sensitivity estimate on the
# schematic (design failures, F78). The dice are drawn with it; the sign-off's mismatch samples of
# the pedestal before trim spread wider.
OFFSET_SIGMA = {"tt": 2.70e-3, "ss_cold": 2.89e-3, "ff_hot": 2.33e-3}

CALIBRATION_STEP = 2e-9  # the pedestal is a settled level, so the model may take longer steps
CLOCK_PERIOD = 1e-6
RST_N_RELEASE = 20e-6  # on a falling edge: CLK rises at half a period and every period after
PEDESTAL_DELAY = 10e-6  # from TRACK entry
FIRST_PULSE_DELAY = 5e-6  # from TRACK entry
COUNTS_BENCH = ROOT / "benches/pdh_cal_counts.sv"


# CLOCK COUNTS OF THE RTL
def read_counts(text):
    match = re.fullmatch(r"\s*(\d+) (\d+) (\d+)\s*", text)
    if not match:
        raise ValueError(f"not the clock counts K NRST NTAPER: {text!r}")
    return {"K": int(match[1]), "NRST": int(match[2]), "NTAPER": int(match[3])}


def rtl_counts(work):
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    build = work / "pdh_cal_counts.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "pdh_cal_counts", "-o", str(build), str(COUNTS_BENCH),
                    str(ROOT / "rtl/pdh_cal.sv")], check=True)
    return read_counts(subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True,
                                      check=True).stdout)


def track_entry(counts):
    """TRACK begins at the (8 K + NRST + NTAPER + 2)th rising edge after RST_N's release."""
    clocks = 8 * counts["K"] + counts["NRST"] + counts["NTAPER"] + 2
    return RST_N_RELEASE + 0.5 * CLOCK_PERIOD + (clocks - 1) * CLOCK_PERIOD


# PARAMETERS WRITTEN BY THE MODEL BENCH
def read_parameters(text):
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.match(r"^\s*([A-Z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise ValueError(f"not a parameter line: {line!r}")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in PARAMETER_NAMES if name not in found]
    if missing:
        raise ValueError("missing parameters: " + ", ".join(missing))
    return {name: found[name] for name in PARAMETER_NAMES}


def overrides(top, parameters):
    words = []
    for name, value in parameters.items():
        words += ["-P", f"{top}.{name}={value:.12g}"]
    return words


def run_icarus(top, sources, parameters, work, plusargs=()):
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    build = work / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(build)]
                   + overrides(top, parameters) + [str(path) for path in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(build)] + list(plusargs), cwd=work,
                            capture_output=True, text=True, check=True)
    return result.stdout


# LINEARITY
def amplitudes(count, low=0.015, high=1.0):
    return [low * (high / low) ** (i / (count - 1)) for i in range(count)]


def linearity(parameters, count, work, track):
    path = work.resolve() / "amplitudes.txt"
    work.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{a:.9f}\n" for a in amplitudes(count)))
    timing = dict(CLOCK_PERIOD=CLOCK_PERIOD, RST_N_RELEASE=RST_N_RELEASE, FIRST_PULSE=track + FIRST_PULSE_DELAY)
    text = run_icarus("pdh_rnm_sweep", [ROOT / "model/pdh_rnm_sweep.sv"] + MODEL_SOURCES,
                      dict(parameters, **timing), work, [f"+amplitudes={path}"])
    pairs = inl.read_pairs(text)
    if len(pairs) != count:
        raise ValueError(f"{len(pairs)} of {count} amplitudes read")
    ready = [int(v) for v in re.findall(r"^ready\d+ = (\d+)", text, re.MULTILINE)]
    if len(ready) != count:
        raise ValueError("READY flags missing")
    errors = [held - peak for peak, held in pairs]
    worst = max(range(count), key=lambda i: abs(errors[i]))
    return {
        "pairs": pairs,
        "inl_mv": inl.endpoint_inl(pairs) * 1e3,
        "max_error_mv": errors[worst] * 1e3,
        "max_error_at_mv": (pairs[worst][0] - 0.3) * 1e3,
        "ready_missed": ready.count(0),
    }


# CALIBRATION STATISTICS
def dice_bench(parameters, offsets, track):
    lines = ["`timescale 1ns / 1ps", "module pdh_rnm_dice;", "  real vin = 0.3, vbl = 0.3;",
             "  logic clk = 1'b0, rst_n = 1'b0;", f"  always #{CLOCK_PERIOD * 0.5e9:.0f} clk = ~clk;",
             f"  initial #{RST_N_RELEASE * 1e9:.0f} rst_n = 1'b1;"]
    for i, offset in enumerate(offsets):
        die = dict(parameters, OFFSET_64=parameters["OFFSET_64"] + offset, TIME_STEP=CALIBRATION_STEP)
        settings = ", ".join(f".{name}({value:.12g})" for name, value in die.items())
        lines += [f"  real vout_{i};", f"  logic ready_{i}, done_{i}, err_{i};", f"  logic [6:0] trim_{i};",
                  f"  pdh_rnm #({settings}) die_{i} (.VIN(vin), .VBL(vbl), .VOUT(vout_{i}), .CLK(clk),"
                  f" .RST_N(rst_n), .HOLD_RST(1'b0), .READY(ready_{i}), .CAL_DONE(done_{i}),"
                  f" .CAL_ERR(err_{i}), .TRIM(trim_{i}));"]
    lines += ["  initial begin", f"    #{(track + PEDESTAL_DELAY) * 1e9:.0f};"]
    for i in range(len(offsets)):
        lines.append(f'    $display("die {i} %0d %.9e %0d %0d %0d", trim_{i}, vout_{i} - vbl, done_{i},'
                     f" err_{i}, ready_{i});")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def read_dice(text, count):
    dice = {}
    for match in re.finditer(r"^die (\d+) (\d+) (\S+) ([01]) ([01]) ([01])$", text, re.MULTILINE):
        dice[int(match[1])] = (int(match[2]), float(match[3]), int(match[4]), int(match[5]),
                               int(match[6]))
    if sorted(dice) != list(range(count)):
        raise ValueError(f"{len(dice)} of {count} dice read")
    return [dice[i] for i in range(count)]


def calibration(parameters, sigma, draws, seed, work, track):
    generator = random.Random(seed)
    offsets = [generator.gauss(0.0, sigma) for _ in range(draws)]
    work.mkdir(parents=True, exist_ok=True)
    bench = work / "pdh_rnm_dice.sv"
    bench.write_text(dice_bench(parameters, offsets, track))
    text = run_icarus("pdh_rnm_dice", [bench] + MODEL_SOURCES, {}, work)
    dice = read_dice(text, draws)
    done = [d for d in dice if d[2] == 1]
    pedestals = sorted(d[1] * 1e3 for d in done)
    codes = [d[0] for d in done]
    return {
        "offsets_mv": [o * 1e3 for o in offsets],
        "codes": codes,
        "pedestals_mv": pedestals,
        "cal_err": sum(d[3] for d in dice),
        "not_done": draws - len(done),
        "false_ready": sum(d[4] for d in done),
    }


def percentile(values, share):
    return values[min(len(values) - 1, int(share * len(values)))]


def code_histogram(codes, width=8):
    bins = {}
    for code in codes:
        bins[code // width] = bins.get(code // width, 0) + 1
    return [(b * width, b * width + width - 1, bins[b]) for b in sorted(bins)]


# REPORTS
def commit():
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git checkout"
    return head + (" with uncommitted changes" if changed else "")


def source_line(corner, path):
    digest = hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]
    return f"- {corner}: `{path}` (sha256 {digest})"


def stamp(command, sources, counts, track, revision):
    return "\n".join([
        f"Made by `{command}` on {datetime.date.today().isoformat()} at commit {revision}. Parameters:", ""]
        + [source_line(corner, path) for corner, path in sources.items()]
        + ["", f"Clock counts from rtl/pdh_cal.sv: K = {counts['K']}, NRST = {counts['NRST']}, "
           f"NTAPER = {counts['NTAPER']}, so TRACK begins {track * 1e6:.1f} us after the start, with "
           f"RST_N released at {RST_N_RELEASE * 1e6:.0f} us.", ""])


def linearity_report(results, count, heading):
    text = ["# Model linearity sweep", "",
            f"The real-number model (model/pdh_rnm.sv) with each corner's parameters from the model "
            f"bench holds {count} CR-RC^4 pulses of 2 us peaking time, log-spaced from 15 mV to 1.0 V "
            f"above the 0.3 V baseline, after its own CAL, the first {FIRST_PULSE_DELAY * 1e6:.0f} us into "
            f"TRACK. Each value is read 1 us after READY and "
            f"at least 1.5 us after the peak, and HOLD_RST clears it for 5 us. The INL is the "
            f"endpoint fit over all amplitudes. The figures are the model's, not the transistors'.",
            "", heading, "| corner | INL (mV) | largest held - peak (mV) | at amplitude (mV) | "
            "held - peak at 15 mV | at 1.0 V | READY missed |", "|---|---|---|---|---|---|---|"]
    for corner, r in results.items():
        low = (r["pairs"][0][1] - r["pairs"][0][0]) * 1e3
        high = (r["pairs"][-1][1] - r["pairs"][-1][0]) * 1e3
        text.append(f"| {corner} | {r['inl_mv']:.3f} | {r['max_error_mv']:+.3f} | "
                    f"{r['max_error_at_mv']:.1f} | {low:+.3f} | {high:+.3f} | {r['ready_missed']} |")
    text += ["", "Held minus peak (mV) at every tenth amplitude:", "",
             "| amplitude (mV) | " + " | ".join(results) + " |",
             "|---|" + "---|" * len(results)]
    first = next(iter(results.values()))["pairs"]
    for i in list(range(0, count, 10)) + ([count - 1] if (count - 1) % 10 else []):
        row = [f"{(first[i][0] - 0.3) * 1e3:.1f}"]
        row += [f"{(r['pairs'][i][1] - r['pairs'][i][0]) * 1e3:+.3f}" for r in results.values()]
        text.append("| " + " | ".join(row) + " |")
    return "\n".join(text) + "\n"


def calibration_report(results, draws, seed, heading):
    text = ["# Model calibration statistics", "",
            f"The real-number model runs CAL on {draws} dice a corner. Each die adds an input offset "
            f"drawn from a normal distribution (Python's random.gauss, seed {seed}) with the corner's "
            f"sigma to the nominal offset that the model bench measured. That sigma is the threshold-only "
            f"sensitivity estimate on the schematic, which the sign-off's mismatch samples exceed. "
            f"The trim DAC's steps are the nominal ones. The pedestal is VOUT - VBL "
            f"{PEDESTAL_DELAY * 1e6:.0f} us into TRACK with the input at baseline. "
            f"The model has no limit cycle at baseline, so these pedestals are the trim residual and "
            f"the keep-alive sink's share alone. The figures are the model's, not the transistors'.",
            "", heading,
            "| corner | offset sigma (mV) | CAL_ERR | no CAL_DONE | false READY | pedestal mean (mV) | "
            "sigma | min | max | 1 % to 99 % | within 0.5 mV |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, r in results.items():
        p = r["pedestals_mv"]
        within = sum(abs(x) <= 0.5 for x in p)
        text.append(f"| {corner} | {OFFSET_SIGMA[corner] * 1e3:.2f} | {r['cal_err']} of {draws} | "
                    f"{r['not_done']} | {r['false_ready']} | {statistics.mean(p):+.4f} | "
                    f"{statistics.pstdev(p):.4f} | {p[0]:+.4f} | {p[-1]:+.4f} | "
                    f"{percentile(p, 0.01):+.4f} to {percentile(p, 0.99):+.4f} | {within} of {len(p)} |")
    text += ["", "Trim codes found, in bins of 8 codes:", ""]
    corners = list(results)
    histograms = {c: dict(((lo, hi), n) for lo, hi, n in code_histogram(results[c]["codes"]))
                  for c in corners}
    keys = sorted({key for h in histograms.values() for key in h})
    text += ["| codes | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for lo, hi in keys:
        text.append(f"| {lo} to {hi} | " + " | ".join(str(histograms[c].get((lo, hi), 0)) for c in corners)
                    + " |")
    return "\n".join(text) + "\n"


# POINTS FOR THE DATASHEET'S PLOTS
def write_points(results, study, work):
    for corner, result in results.items():
        if study == "linearity":
            lines = ["peak_v,held_v"] + [f"{peak:.9f},{held:.9f}" for peak, held in result["pairs"]]
            path = work / f"linearity_{corner}" / "held.csv"
        else:
            lines = ["pedestal_mv"] + [f"{value:.6f}" for value in result["pedestals_mv"]]
            path = work / f"dice_{corner}" / "pedestals.csv"
        path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=["linearity", "calibration"])
    parser.add_argument("--parameters", nargs="+", required=True, metavar="CORNER=PATH")
    parser.add_argument("--output", required=True)
    parser.add_argument("--work", default="build/model")
    parser.add_argument("--count", type=int, default=100)
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    command = shlex.join([Path(sys.executable).name, sys.argv[0]] + sys.argv[1:])

    corners = {}
    sources = {}
    for word in args.parameters:
        corner, _, path = word.partition("=")
        if corner not in OFFSET_SIGMA or not path:
            raise SystemExit(f"sweep.py: expected CORNER=PATH with a corner of {list(OFFSET_SIGMA)}: {word}")
        corners[corner] = read_parameters(Path(path).read_text())
        sources[corner] = path

    counts = rtl_counts(Path(args.work))
    track = track_entry(counts)
    heading = stamp(command, sources, counts, track, commit())
    if args.study == "linearity":
        results = {c: linearity(p, args.count, Path(args.work) / f"linearity_{c}", track)
                   for c, p in corners.items()}
        report = linearity_report(results, args.count, heading)
    else:
        results = {c: calibration(p, OFFSET_SIGMA[c], args.draws, args.seed, Path(args.work) / f"dice_{c}",
                                  track) for c, p in corners.items()}
        report = calibration_report(results, args.draws, args.seed, heading)
    Path(args.output).write_text(report)
    write_points(results, args.study, Path(args.work))
    print(report)


if __name__ == "__main__":
    main()
