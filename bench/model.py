"""KEET loop model against the transistors"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure import post  # noqa: E402
from measure.figures import mean_frequency, shift_pct  # noqa: E402
from measure.waveform import MeasurementError, read_trace, rising_edges  # noqa: E402

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
FAILED = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|no such vector", re.I | re.M)

# The model and the transistors both start with the integrator and the holds at this level
VSTART = 0.6

MODEL_SOURCES = ("rtl/keet_model.sv", "rtl/keet_conv.sv", "bench/keet_model_tb.sv")


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def simulate(folder, deck, header, netlist):
    """Run bench/DECK.sp in its own folder, with the corner's header and cells, and return its log."""
    run = folder / deck
    run.mkdir(parents=True, exist_ok=True)

    # Load the kit's compiled devices, because ngspice reads .spiceinit from its run folder
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init += [f"osdi {osdi / name}.osdi" for name in OSDI]
    (run / ".spiceinit").write_text("\n".join(init) + "\n")

    # Put the corner's models and cells below the title line
    title, _, body = (ROOT / "bench" / f"{deck}.sp").read_text().partition("\n")
    text = f"{title}\n.include {header}\n.include {netlist}\n{body.replace('$ROOT', str(ROOT))}"
    (run / "deck.sp").write_text(text)

    progress(f"simulating {deck}")
    with open(run / "stdout.txt", "w") as stdout:
        result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=run, stdout=stdout,
                                stderr=subprocess.STDOUT)
    log = (run / "run.log").read_text(errors="replace") if (run / "run.log").is_file() else ""
    if result.returncode != 0 or not log or FAILED.search(log):
        raise MeasurementError(f"{deck}: ngspice failed, see {run / 'run.log'}")
    return run, log


def rows(log, name):
    """Every 'name = a b ...' line of a log, as tuples of numbers."""
    found = re.findall(rf"^{name} = (.+?)\s*$", log, flags=re.M)
    if not found:
        raise MeasurementError(f"no {name} line in the log")
    return [tuple(float(word) for word in line.split()) for line in found]


def value(log, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log, flags=re.M)
    if not found:
        raise MeasurementError(f"no {name} line in the log")
    return float(found[-1])


def lock_point(curve, target):
    """vctrl where the rising part of the VCO curve meets target, and the slope there."""
    for (v1, f1), (v2, f2) in zip(curve, curve[1:]):
        if f1 <= target <= f2 and f2 > f1:
            return v1 + (v2 - v1) * (target - f1) / (f2 - f1), (f2 - f1) / (v2 - v1)
    raise MeasurementError(f"the VCO curve does not reach {target / 1e3:.1f} kHz")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    # Measure the VCO curve
    run, log = simulate(folder, "model_vco", header, netlist)
    time, clock = read_trace(run / "ck.txt")
    edges = rising_edges(time, clock)
    curve = [(v, mean_frequency(edges, 1e-6 * start, 1e-6 * stop, multiple=1))
             for v, start, stop in rows(log, "vco_window")]

    # Measure the detector gain and zero with the integrator in place
    _, log = simulate(folder, "model_detector", header, netlist)
    f0 = value(log, "f0_hz")
    cint = 1e-12 * value(log, "cint_pf")
    (f_low, drift_low), (f_high, drift_high) = rows(log, "detector_drift")
    if drift_high == drift_low:
        raise MeasurementError("the integrator drifts the same at both frequencies")
    f_zero = f_low - drift_low * (f_high - f_low) / (drift_high - drift_low)
    kd = -cint * (drift_high - drift_low) / ((f_high - f_low) / f0)

    # Take the VCO gain over the middle of the control range, and at the lock point
    volts, hertz = zip(*curve)
    kvco = (np.interp(0.8, volts, hertz) - np.interp(0.4, volts, hertz)) / 0.4
    try:
        vctrl_lock, kvco_lock = lock_point(curve, 4 * f_zero)
    except MeasurementError as error:
        progress(f"{error}, so the gain at the lock point is not printed")
        vctrl_lock = None

    # Print the block parameters now, so that a failed lock run still leaves them in the log
    print(f"f0_khz = {f0 / 1e3:.4f}")
    print(f"cint_pf = {cint * 1e12:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.4f}")
    if vctrl_lock is not None:
        print(f"vctrl_lock_v = {vctrl_lock:.4f}")
        print(f"kvco_lock_mhz_per_v = {kvco_lock / 1e6:.4f}")
        print(f"gain_per_update = {0.8 * kd * kvco_lock / (cint * f0 * 4 * f0):.4f}")
    print(f"kd_ua = {kd * 1e6:.4f}")
    print(f"detector_zero_pct = {shift_pct(f_zero, f0):.4f}")
    sys.stdout.flush()

    # Estimate the noise densities from .noise
    _, log = simulate(folder, "model_noise", header, netlist)
    detector_noise = 1e-12 * value(log, "detector_chopped_pa_rthz")
    integrator_noise = 1e-9 * value(log, "integrator_noise_nv_rthz")
    print(f"detector_noise_pa_rthz = {detector_noise * 1e12:.4f}")
    print(f"integrator_noise_nv_rthz = {integrator_noise * 1e9:.3f}")
    sys.stdout.flush()

    # Run the model with these parameters
    model = folder / "model"
    model.mkdir(exist_ok=True)
    parameters = [
        f"f0_hz {f0:.6e}", f"detector_zero_hz {f_zero:.6e}", f"kd_a {kd:.6e}", f"cint_f {cint:.6e}",
        f"vstart_v {VSTART}", f"detector_noise_a_rthz {detector_noise:.6e}",
        f"integrator_noise_v_rthz {integrator_noise:.6e}", "seed 1",
    ] + [f"vco {v:.4f} {f:.6e}" for v, f in curve]
    (model / "model.params").write_text("\n".join(parameters) + "\n")
    progress("running the model")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(model / "keet_model_tb.vvp"), "-s", "keet_model_tb",
                            *MODEL_SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasurementError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(model / "keet_model_tb.vvp"), f"+params={model / 'model.params'}"],
                         capture_output=True, text=True)
    (model / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"the model failed, see {model / 'run.log'}")
    model_fck = value(run.stdout, "model_fck_hz")
    fine_spread = value(run.stdout, "fine_spread_lsb")
    quantisation = value(run.stdout, "fine_spread_quantisation_lsb")
    fast_spread = value(run.stdout, "fast_spread_lsb")
    print(f"model_lock_error_pct = {shift_pct(model_fck, 4 * f0):.4f}")
    print(f"fine_spread_lsb = {fine_spread:.3f}")
    print(f"fine_spread_quantisation_lsb = {quantisation:.3f}")
    print(f"fast_spread_lsb = {fast_spread:.3f}")
    sys.stdout.flush()

    # Lock the transistors from the same start
    lock, _ = simulate(folder, "near_lock", header, netlist)
    transistor_fck = post.plateau_frequencies(lock, ("lock",))["lock"]

    print(f"transistor_lock_error_pct = {shift_pct(transistor_fck, 4 * f0):.4f}")
    print(f"error_pct = {abs(shift_pct(model_fck, transistor_fck)):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
