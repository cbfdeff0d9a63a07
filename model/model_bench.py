#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_DIR = ROOT / "model"

CH_NOMINAL = 10e-12  # the hold capacitor's drawn value; the slopes are currents into it

# The capture bench's pulse and timing, in seconds, for the model and the transistors alike
PULSE = {
    "amp": 0.5,
    "tp": 2e-6,
    "tclk": 1e-6,
    "trstn": 20e-6,
    "tpulse": 71e-6,
    "read_delay": 1.5e-6,
}

BLOCK_FIGURES = {
    "offset.sp": ["offset_64_mv", "buffer_offset_mv", "vrst_drop_mv", "offset_48_mv",
                  "offset_80_mv", "offset_64_half_mv", "offset_64_high_mv"],
    "loop.sp": ["tau_ns", "b_ns2"],
    "leak.sp": ["track_into_h_fa", "hold_into_h_fa"],
    "comparator.sp": ["threshold_mv", "delay_ns"],
}

CAPTURE_FIGURES = ["held", "vin_peak", "peak_error_mv", "baseline_mv", "trim_code", "ready_ok",
                   "ready_delay_ns"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


# FIGURES PRINTED AS "name = value"
def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{match.group(1)}: not a number: {match.group(2)!r}")
        if not math.isfinite(value):
            raise BenchError(f"{match.group(1)}: not finite: {match.group(2)}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return found


# MODEL PARAMETERS FROM THE BLOCK FIGURES
def model_parameters(figures, ch=CH_NOMINAL):
    tau = figures["tau_ns"] * 1e-9
    if not tau > 0.0:
        raise BenchError(f"loop time constant not positive: {figures['tau_ns']} ns")
    step = (figures["offset_80_mv"] - figures["offset_48_mv"]) / 32.0 * 1e-3
    if step == 0.0:
        raise BenchError("the trim code does not move the offset")
    # A negative B is a loop that is slower than one pole: M5 then turns off as the error does.
    turnoff = max(figures["b_ns2"], 0.0) / figures["tau_ns"] * 1e-9
    return {
        "OFFSET_64": figures["offset_64_mv"] * 1e-3,
        "TRIM_STEP": step,
        "HALF_UNIT": (figures["offset_64_half_mv"] - figures["offset_64_mv"]) * 1e-3,
        "GAIN_ERROR": (figures["offset_64_high_mv"] - figures["offset_64_mv"]) * 1e-3 / 0.5,
        "TAU": tau,
        "TAU_TURNOFF": turnoff,
        "KEEPALIVE_SLOPE": (figures["track_into_h_fa"] - figures["hold_into_h_fa"]) * 1e-15 / ch,
        "DROOP": figures["hold_into_h_fa"] * 1e-15 / ch,
        "COMPARATOR_THRESHOLD": figures["threshold_mv"] * 1e-3,
        "COMPARATOR_DELAY": figures["delay_ns"] * 1e-9,
        "BUFFER_OFFSET": figures["buffer_offset_mv"] * 1e-3,
        "VRST_DROP": figures["vrst_drop_mv"] * 1e-3,
    }


# DECKS
def strip_includes(text):
    return "".join(line for line in text.splitlines(keepends=True)
                   if not line.lower().startswith(".include"))


def with_includes(deck_text, includes, params=""):
    title, _, body = deck_text.partition("\n")
    lines = [title] + [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + params + body


def pulse_params():
    tread = PULSE["tpulse"] + PULSE["tp"] + PULSE["read_delay"]
    values = dict(amp=PULSE["amp"], tp=PULSE["tp"], tclk=PULSE["tclk"], trstn=PULSE["trstn"],
                  tpulse=PULSE["tpulse"], tread=tread)
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items()) + "\n"


def write_levels(run_dir):
    """The hand-written levels without their includes, so that only signoff's cells are used."""
    analog = run_dir / "analog_levels.spice"
    analog.write_text(strip_includes((ROOT / "spice/pdh_analog.spice").read_text()))
    # ngspice folds a path in the deck to lower case, so the logic's build is copied beside the
    # decks and named from there, as ngspice runs in run_dir
    shutil.copyfile(ROOT / "build/logic/pdh_cal.vvp", run_dir / "pdh_cal.vvp")
    cosim = (ROOT / "spice/pdh_cal_cosim.spice").read_text().replace("$ROOT/build/logic/pdh_cal.vvp",
                                                                       "./pdh_cal.vvp")
    if "$ROOT" in cosim:
        raise BenchError("spice/pdh_cal_cosim.spice names a file under $ROOT other than the logic's build")
    top = run_dir / "top_levels.spice"
    top.write_text(strip_includes(cosim) + strip_includes((ROOT / "spice/pdh_top.spice").read_text()))
    fixture_lines = []
    for line in (ROOT / "benches/top_fixture.spice").read_text().splitlines(keepends=True):
        if line.lower().startswith(".include") and "pdh_top.spice" in line:
            continue
        fixture_lines.append(os.path.expandvars(line))
    fixture = run_dir / "top_fixture.spice"
    fixture.write_text("".join(fixture_lines))
    return analog, top, fixture


# ngspice's own errors, an aborted analysis, a failed measure, a time reversal in the co-simulated
# logic and a co-simulation whose build could not be opened void a run; a failed gmin step that
# source or true gmin stepping then completes does not.
NGSPICE_ERROR = re.compile(r"^\s*error\b|aborted|timestep too small|measure.*failed|failed.*measure"
                           r"|time reversal|unable to open", re.IGNORECASE)


def first_error(text):
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            return line.strip()
    return None


def start_ngspice(deck, run_dir):
    log = open(deck.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log,
                            stderr=subprocess.STDOUT), deck.with_suffix(".log")


def finish_ngspice(process, log, names):
    code = process.wait()
    text = log.read_text()
    if code != 0:
        raise BenchError(f"ngspice failed on {log.stem} (exit {code})")
    problem = first_error(text)
    if problem:
        raise BenchError(f"{log.stem}: {problem}")
    return read_figures(text, names)


def run_model(parameters, run_dir):
    overrides = []
    for name, value in parameters.items():
        overrides += ["-P", f"pdh_rnm_capture.{name}={value:.12g}"]
    pulse = {"AMPLITUDE": PULSE["amp"], "PEAKING_TIME": PULSE["tp"], "CLOCK_PERIOD": PULSE["tclk"],
             "RST_N_RELEASE": PULSE["trstn"], "PULSE_START": PULSE["tpulse"],
             "READ_DELAY": PULSE["read_delay"]}
    for name, value in pulse.items():
        overrides += ["-P", f"pdh_rnm_capture.{name}={value:.12g}"]
    build = run_dir / "pdh_rnm_capture.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "pdh_rnm_capture", "-o", str(build)] + overrides
                   + [str(MODEL_DIR / "pdh_rnm_capture.sv"), str(MODEL_DIR / "pdh_rnm.sv"),
                      str(ROOT / "rtl/pdh_cal.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(build)], cwd=run_dir, capture_output=True, text=True,
                            check=True)
    (run_dir / "model.log").write_text(result.stdout)
    return read_figures(result.stdout, CAPTURE_FIGURES)


def main():
    # By hand only: `--at amp=1.0` moves the pulse's amplitude (volts above the baseline)
    if "SIGNOFF_AMP" in os.environ:
        PULSE["amp"] = float(os.environ["SIGNOFF_AMP"])
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    analog, top, fixture = write_levels(run_dir)

    # The whole circuit runs beside the block decks.
    capture = run_dir / "model_capture.sp"
    capture.write_text(with_includes((MODEL_DIR / "capture.sp").read_text(),
                                     [header, netlist, analog, top, fixture], pulse_params()))
    capture_run = start_ngspice(capture, run_dir)

    try:
        figures = {}
        for name, names in BLOCK_FIGURES.items():
            deck = run_dir / f"model_{name}"
            includes = [header, netlist, analog]
            if name != "comparator.sp":
                includes.append(MODEL_DIR / "analog_fixture.spice")
            deck.write_text(with_includes((MODEL_DIR / name).read_text(), includes))
            figures.update(finish_ngspice(*start_ngspice(deck, run_dir), names))
        parameters = model_parameters(figures)
        (run_dir / "model_parameters.txt").write_text(
            "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))
        model = run_model(parameters, run_dir)
        transistors = finish_ngspice(*capture_run, CAPTURE_FIGURES)
    finally:
        if capture_run[0].poll() is None:
            capture_run[0].kill()
            capture_run[0].wait()

    if transistors["ready_ok"] != 1 or model["ready_ok"] != 1:
        raise BenchError(f"capture not completed: ready_ok {transistors['ready_ok']:g} on "
                         f"transistors, {model['ready_ok']:g} in the model")

    report = {
        "offset_64_mv": figures["offset_64_mv"],
        "trim_step_mv": parameters["TRIM_STEP"] * 1e3,
        "half_unit_mv": parameters["HALF_UNIT"] * 1e3,
        "gain_error_pct": parameters["GAIN_ERROR"] * 100,
        "tau_ns": figures["tau_ns"],
        "tau_turnoff_ns": parameters["TAU_TURNOFF"] * 1e9,
        "keepalive_uv_per_us": parameters["KEEPALIVE_SLOPE"],  # V/s and uV/us alike
        "hold_droop_uv_per_us": parameters["DROOP"],
        "comparator_threshold_mv": figures["threshold_mv"],
        "comparator_delay_ns": figures["delay_ns"],
        "buffer_offset_mv": figures["buffer_offset_mv"],
        "model_trim_code": model["trim_code"],
        "transistor_trim_code": transistors["trim_code"],
        "model_peak_error_mv": model["peak_error_mv"],
        "transistor_peak_error_mv": transistors["peak_error_mv"],
        "held_diff_mv": (model["held"] - transistors["held"]) * 1e3,
    }
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
