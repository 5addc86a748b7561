"""Post steps of the lock, near-lock, loop, supply, ripple and vco benches."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import figures
from .reference import run_reference
from .waveform import MeasurementError, read_columns, read_trace, rising_edges, falling_edges

FAST_PERIODS = 32

# Drive periods of three ringing cycles of the loop, the least window that averages its
# ringing out, and the settling band
WINDOW_PERIODS = 24
SETTLE_TOLERANCE = 1e-3


def run_folder():
    """The folder of the run that the post step measures."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def logged_values(path, names):
    """Values printed by the deck as 'name = number' in its log."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
        if not found:
            raise MeasurementError(f"{path}: no value printed for {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {found[-1]} is not a number") from None
    return values


def zero_phase_khz(path):
    """Bridge zero-phase frequency from an .ac file of frequency and phase in degrees."""
    data = read_columns(path, columns=2, min_rows=4)
    return figures.zero_phase_frequency(data[:, 0], data[:, 1]) / 1e3


def loop(folder, reference=run_reference):
    """Mean frequency over the gate and count error of the whole loop run.

    reference simulates the f0 reference of the run and returns its phase file."""
    f0_khz = zero_phase_khz(reference(folder))
    log = logged_values(folder / "run.log", ["count", "lock_start_us"])
    gate_time, gate = read_trace(folder / "gate.txt")
    opened = rising_edges(gate_time, gate)
    closed = falling_edges(gate_time, gate)
    if len(opened) != 1 or len(closed) != 1:
        raise MeasurementError(f"gate opened {len(opened)} and closed {len(closed)} times, expected once")
    rtc_time, rtc = read_trace(folder / "rtc.txt")
    rtc_edges = rising_edges(rtc_time, rtc)
    first = rtc_edges[rtc_edges < opened[0]]
    last = rtc_edges[rtc_edges < closed[0]]
    if len(first) == 0:
        raise MeasurementError("no rtc edge ahead of the gate")
    periods = len(last) - len(first)
    if periods != FAST_PERIODS:
        raise MeasurementError(f"gate spans {periods} rtc periods, expected {FAST_PERIODS}")
    gate_open, gate_close = first[-1], last[-1]
    time, clock = read_trace(folder / "ck.txt", until=gate_close)
    edges = rising_edges(time, clock)

    locked = figures.mean_frequency(edges, gate_open, gate_close)
    print(f"f0_khz = {f0_khz:.4f}")
    print(f"f_lock_khz = {locked / 1e3:.4f}")
    print(f"error_pct = {figures.shift_pct(locked, 4e3 * f0_khz):.4f}")
    print(f"count_error_lsb = {figures.count_error(log['count'], edges, gate_open, gate_close):.0f}")


def lock(folder):
    """Settling, lock error and in-window spread of the supply-ramp run."""
    f0_khz = zero_phase_khz(folder / "bridge_phase.txt")
    time, clock = read_trace(folder / "ck.txt")
    edges = rising_edges(time, clock)
    print(f"f0_khz = {f0_khz:.4f}")
    settle, locked, spread, periods = figures.settled_window(
        edges, tolerance=SETTLE_TOLERANCE, min_periods=WINDOW_PERIODS)
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"window_periods = {periods}")
    print(f"f_lock_khz = {locked / 1e3:.4f}")
    print(f"error_pct = {figures.shift_pct(locked, 4e3 * f0_khz):.4f}")
    print(f"spread_pct = {100 * spread:.4f}")


def window_frequencies(folder, names):
    """Mean frequency of each run's ck_NAME.txt over the window that the deck printed."""
    log = logged_values(folder / "run.log", ["window_start_us", "window_stop_us"])
    start, stop = log["window_start_us"] * 1e-6, log["window_stop_us"] * 1e-6
    frequency = {}
    for name in names:
        time, clock = read_trace(folder / f"ck_{name}.txt", until=stop)
        frequency[name] = figures.mean_frequency(rising_edges(time, clock), start, stop)
        print(f"f_{name}_khz = {frequency[name] / 1e3:.4f}")
    return frequency


def plateau_frequencies(folder, names):
    """Mean frequency and spread of ck.txt over each plateau's window that the deck printed.

    Each window must hold WINDOW_PERIODS whole drive periods. The spread is the sigma of
    the drive-period frequencies in the window relative to their mean."""
    keys = [f"window_{name}_{end}_us" for name in names for end in ("start", "stop")]
    log = logged_values(folder / "run.log", keys)
    last = max(log[f"window_{name}_stop_us"] for name in names) * 1e-6
    time, clock = read_trace(folder / "ck.txt", until=last)
    edges = rising_edges(time, clock)
    frequency = {}
    for name in names:
        start, stop = log[f"window_{name}_start_us"] * 1e-6, log[f"window_{name}_stop_us"] * 1e-6
        frequency[name], spread, periods = figures.window_statistics(edges, start, stop)
        if periods < WINDOW_PERIODS:
            raise MeasurementError(f"window {name} holds {periods} drive periods, fewer than {WINDOW_PERIODS}")
        print(f"f_{name}_khz = {frequency[name] / 1e3:.4f}")
        print(f"spread_{name}_pct = {100 * spread:.4f}")
    return frequency


def supply(folder):
    """Spread of the locked frequency over the supply range, against 1.20 V."""
    locked = plateau_frequencies(folder, ("1v08", "1v20", "1v32"))
    shift = figures.worst_shift_pct([locked["1v08"], locked["1v32"]], locked["1v20"])
    print(f"shift_pct = {shift:.4f}")


def ripple(folder):
    """Shift of the mean locked frequency under supply ripple, against a clean run."""
    locked = plateau_frequencies(folder, ("clean", "ripple"))
    print(f"shift_pct = {abs(figures.shift_pct(locked['ripple'], locked['clean'])):.4f}")


def near_lock(folder):
    """Locked frequency of the run started near lock, against four times the bridge f0."""
    f0_khz = zero_phase_khz(folder / "bridge_phase.txt")
    locked = plateau_frequencies(folder, ("lock",))["lock"]
    print(f"f0_khz = {f0_khz:.4f}")
    print(f"error_pct = {figures.shift_pct(locked, 4e3 * f0_khz):.4f}")


def vco(folder):
    """VCO frequencies at the ends of the control range against four times the bridge f0."""
    target = 4e3 * zero_phase_khz(folder / "bridge_phase.txt")
    frequency = window_frequencies(folder, ("low", "high"))
    print(f"f0_khz = {target / 4e3:.4f}")
    print(f"low_margin_pct = {-figures.shift_pct(frequency['low'], target):.3f}")
    print(f"high_margin_pct = {figures.shift_pct(frequency['high'], target):.3f}")


BENCHES = {"lock": lock, "near_lock": near_lock, "loop": loop, "supply": supply, "ripple": ripple, "vco": vco}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(arguments.folder) if arguments.folder else run_folder()
        print(f"measuring {arguments.bench} in {folder}", file=sys.stderr)
        BENCHES[arguments.bench](folder)
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
