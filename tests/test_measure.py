"""Tests of the waveform measurements."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import figures, post, reference
from measure.waveform import MeasurementError, falling_edges, read_trace, rising_edges

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def square(frequency, stop, duty=0.5, delay=0.0, edge=1e-9, vdd=VDD):
    """Square wave with linear edges, written at its corners as ngspice breakpoints would be."""
    period = 1 / frequency
    starts = delay + period * np.arange(int((stop - delay) / period) + 1)
    corners = np.column_stack([starts, starts + edge, starts + duty * period,
                               starts + duty * period + edge]).ravel()
    levels = np.tile([0.0, vdd, vdd, 0.0], len(starts))
    keep = corners < stop
    time = np.concatenate([[0.0], corners[keep], [stop]])
    value = np.concatenate([[0.0], levels[keep], [levels[keep][-1]]])
    return time, value


def swept_square(frequency_of_time, stop, step=2e-9, vdd=VDD):
    """Square wave whose frequency follows a function of time."""
    time = np.arange(0.0, stop, step)
    phase = np.cumsum(frequency_of_time(time)) * step
    value = np.where(np.mod(phase, 1.0) < 0.5, vdd, 0.0)
    return time, value


def phase_square(frequency_of_time, stop, edge=1e-9, vdd=VDD, grid=1e-9):
    """Square wave whose edges fall where the phase of frequency_of_time crosses whole and half cycles."""
    time = np.arange(0.0, stop, grid)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency_of_time(time[1:]) + frequency_of_time(time[:-1])) * grid)])
    rising = np.interp(np.arange(1, int(phase[-1])), phase, time)
    falling = np.interp(np.arange(1, int(phase[-1])) - 0.5, phase, time)
    corners = np.column_stack([falling - edge / 2, falling + edge / 2, rising - edge / 2, rising + edge / 2]).ravel()
    levels = np.tile([vdd, 0.0, 0.0, vdd], len(rising))
    return np.concatenate([[0.0], corners, [stop]]), np.concatenate([[vdd], levels, [vdd]])


def write_trace(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), fmt="%.9e")


# edges and frequency
def test_square_frequency_is_exact():
    time, value = square(943e3, 60e-6)
    edges = rising_edges(time, value)
    assert figures.mean_frequency(edges, 5e-6, 55e-6) == pytest.approx(943e3, rel=1e-6)


def test_rising_and_falling_edges_are_not_swapped():
    time, value = square(1e6, 5e-6, duty=0.3, delay=0.2e-6)
    rising = rising_edges(time, value)
    falling = falling_edges(time, value)
    assert rising[0] == pytest.approx(0.2e-6 + 0.5e-9, abs=1e-11)
    assert falling[0] == pytest.approx(0.2e-6 + 0.3e-6 + 0.5e-9, abs=1e-11)


def test_mean_frequency_needs_a_whole_drive_period():
    time, value = square(1e6, 3e-6)
    with pytest.raises(MeasurementError):
        figures.mean_frequency(rising_edges(time, value), 0.0, 3e-6)


# settling
def test_settle_time_of_a_frequency_step():
    time, value = swept_square(lambda t: np.where(t < 40e-6, 1.03e6, 1.0e6), 120e-6)
    edges = rising_edges(time, value)
    settle, settled = figures.settle_time(edges, 1.0e6, tolerance=1e-3)
    assert settled
    assert 40e-6 <= settle <= 40e-6 + 5e-6


def test_settle_time_never_settled_gives_the_end_of_the_record():
    time, value = swept_square(lambda t: 1.0e6 + 20e3 * np.sin(2 * np.pi * 20e3 * t), 100e-6)
    edges = rising_edges(time, value)
    settle, settled = figures.settle_time(edges, 1.0e6, tolerance=1e-3)
    assert not settled
    assert edges[-5] < settle <= edges[-1] + 1e-9


# shifts and worst picks
def test_shift_sign():
    assert figures.shift_pct(1.01e6, 1.0e6) == pytest.approx(1.0)
    assert figures.shift_pct(0.99e6, 1.0e6) == pytest.approx(-1.0)


@pytest.mark.parametrize("pair", [(1.001e6, 0.997e6), (0.997e6, 1.001e6)])
def test_worst_shift_in_both_orders(pair):
    assert figures.worst_shift_pct(list(pair), 1.0e6) == pytest.approx(0.3)


# zero-phase frequency
def test_wien_zero_phase_frequency():
    resistance, capacitance = 135e3, 5e-12
    frequency = np.logspace(4, 7, 61)
    x = 2 * np.pi * frequency * resistance * capacitance
    phase = np.degrees(-np.arctan2(x - 1 / x, 3.0))
    expected = 1 / (2 * math.pi * resistance * capacitance)
    assert figures.zero_phase_frequency(frequency, phase) == pytest.approx(expected, rel=1e-4)


def test_zero_phase_needs_one_crossing():
    frequency = np.logspace(4, 7, 31)
    with pytest.raises(MeasurementError):
        figures.zero_phase_frequency(frequency, np.full(31, 10.0))


# counter against edges
@pytest.mark.parametrize("count, expected", [(10, 0), (11, 1), (9, -1)])
def test_count_error(count, expected):
    edges = np.arange(0.5, 20.5, 1.0)
    assert figures.count_error(count, edges, 2.0, 12.0) == expected


# bad waveform files
@pytest.mark.parametrize("name", ["garbled.txt", "truncated.txt", "empty.txt", "backwards.txt",
                                  "three_columns.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasurementError):
        read_trace(CASES / name)


def test_trace_must_cover_the_window(tmp_path):
    time, value = square(1e6, 10e-6)
    write_trace(tmp_path / "short.txt", time, value)
    with pytest.raises(MeasurementError):
        read_trace(tmp_path / "short.txt", until=20e-6)


# whole post steps on synthetic runs
def make_loop_run(folder, log="loop_log.txt", vco=943.5e3, f0=235.785e3):
    shutil.copy(CASES / log, folder / "run.log")
    frequency = np.logspace(4, 7, 61)
    x = frequency / f0
    np.savetxt(folder / "bridge_phase.txt",
               np.column_stack([frequency, np.degrees(-np.arctan2(x - 1 / x, 3.0))]))
    rtc_period = 1 / 32768
    time = np.arange(0.0, 1.2e-3, 2e-9)
    write_trace(folder / "ck.txt", *square(vco, 1.2e-3))
    write_trace(folder / "rtc.txt", time, np.where(np.mod(time, rtc_period) < rtc_period / 2, 0, VDD))
    opening = 5.5 * rtc_period
    gate = np.where((time > opening) & (time < opening + 32 * rtc_period), VDD, 0)
    write_trace(folder / "gate.txt", time, gate)


def written_phase(folder):
    """The reference's phase file as make_loop_run wrote it, in place of an .ac run."""
    return folder / "bridge_phase.txt"


def test_loop_post(tmp_path, capsys):
    make_loop_run(tmp_path)
    post.loop(tmp_path, reference=written_phase)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f0_khz"]) == pytest.approx(235.785, rel=1e-4)
    assert float(printed["error_pct"]) == pytest.approx(100 * (943.5 / (4 * 235.785) - 1), abs=2e-3)
    assert abs(float(printed["count_error_lsb"]) - (921 - 943.5e3 * 32 / 32768)) <= 1


def test_loop_post_fails_on_garbled_log(tmp_path):
    make_loop_run(tmp_path, log="loop_log_garbled.txt")
    with pytest.raises(MeasurementError, match="count"):
        post.loop(tmp_path, reference=written_phase)


def test_loop_post_fails_without_its_run_deck(tmp_path):
    make_loop_run(tmp_path)
    assert post.main(["loop", "--folder", str(tmp_path)]) == 1


def test_reference_deck_keeps_the_run_header(tmp_path):
    run_deck = tmp_path / "run.sp"
    run_deck.write_text("* run at tt\n.lib models.lib mos_tt\n.param vdd=1.2\n.include cells.spice\n"
                        "xdut vdd 0 ck vctrl keet\n.end\n")
    deck = reference.reference_deck(run_deck).splitlines()
    assert deck[:4] == ["* run at tt", ".lib models.lib mos_tt", ".param vdd=1.2", ".include cells.spice"]
    assert "xdut vdd 0 ck vctrl keet" not in deck
    assert any(line.startswith("xreference ") for line in deck)


def test_reference_deck_needs_the_cells_line(tmp_path):
    run_deck = tmp_path / "run.sp"
    run_deck.write_text("* run at tt\n.lib models.lib mos_tt\nxdut vdd 0 ck vctrl keet\n.end\n")
    with pytest.raises(MeasurementError, match="cells.spice"):
        reference.reference_deck(run_deck)


def write_phase(folder, f0):
    """An .ac phase file of a Wien bridge centred on f0."""
    frequency = np.logspace(4, 7, 61)
    x = frequency / f0
    np.savetxt(folder / "bridge_phase.txt",
               np.column_stack([frequency, np.degrees(-np.arctan2(x - 1 / x, 3.0))]))


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# lock post step on a supply-ramp run
@pytest.mark.parametrize("start_scale", [1.05, 0.95])
def test_lock_post_settling_and_error(tmp_path, capsys, start_scale):
    f0, error = 236e3, 0.004
    locked = 4 * f0 * (1 + error)
    step = 60e-6
    write_phase(tmp_path, f0)
    write_trace(tmp_path / "ck.txt", *phase_square(lambda t: np.where(t < step, locked * start_scale, locked), 260e-6))
    post.lock(tmp_path)
    printed = printed_figures(capsys)
    assert float(printed["f0_khz"]) == pytest.approx(236.0, rel=1e-4)
    assert step <= printed["settle_us"] * 1e-6 <= step + 4 / locked
    assert printed["error_pct"] == pytest.approx(100 * error, abs=1e-3)
    assert printed["spread_pct"] == pytest.approx(0.0, abs=1e-3)
    assert printed["window_periods"] >= 24


def test_lock_post_spread_of_a_ringing_lock(tmp_path, capsys):
    f0, ring = 236e3, 4e-4
    locked = 4 * f0
    drive = 1 / f0
    write_phase(tmp_path, f0)
    write_trace(tmp_path / "ck.txt", *phase_square(
        lambda t: locked * (1 + ring * np.sin(2 * np.pi * t / (8 * drive))), 240e-6))
    post.lock(tmp_path)
    printed = printed_figures(capsys)

    # a drive-period mean of a sine of eight drive periods keeps sin(pi/8)/(pi/8) of it
    expected = 100 * ring / math.sqrt(2) * math.sin(math.pi / 8) / (math.pi / 8)
    assert printed["settle_us"] * 1e-6 <= 2 * drive
    assert printed["spread_pct"] == pytest.approx(expected, rel=0.1)
    assert printed["error_pct"] == pytest.approx(0.0, abs=1e-2)


def test_lock_post_fails_when_the_settled_window_is_short(tmp_path, capsys):
    f0 = 236e3
    locked = 4 * f0
    write_phase(tmp_path, f0)
    write_trace(tmp_path / "ck.txt", *phase_square(lambda t: np.where(t < 100e-6, 1.05 * locked, locked), 160e-6))
    with pytest.raises(MeasurementError, match="drive periods"):
        post.lock(tmp_path)
    assert "error_pct" not in capsys.readouterr().out


# supply and ripple post steps on one run of several plateaus
def plateau_run(folder, frequencies, window=120e-6, plateau=150e-6):
    """One ck.txt whose frequency steps through plateaus, with each plateau's window in run.log."""
    edges = plateau * np.arange(1, len(frequencies) + 1)
    values = list(frequencies.values())
    write_trace(folder / "ck.txt", *phase_square(
        lambda t: np.select([t < edge for edge in edges], values, values[-1]), edges[-1] + 1e-6))
    lines = []
    for name, edge in zip(frequencies, edges):
        lines += [f"window_{name}_start_us = {(edge - window) * 1e6:.4f}", f"window_{name}_stop_us = {edge * 1e6:.4f}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("low, high, worst", [(0.997, 1.001, 0.3), (1.001, 0.997, 0.3), (1.002, 0.9995, 0.2)])
def test_supply_post_picks_the_worst_level(tmp_path, capsys, low, high, worst):
    plateau_run(tmp_path, {"1v08": 1e6 * low, "1v20": 1e6, "1v32": 1e6 * high})
    post.supply(tmp_path)
    printed = printed_figures(capsys)
    assert printed["shift_pct"] == pytest.approx(worst, abs=1e-3)
    assert printed["f_1v20_khz"] == pytest.approx(1000.0, rel=1e-6)
    assert printed["spread_1v08_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("scale, shift", [(1.1, 10.0), (0.9, 10.0), (1.0005, 0.05)])
def test_ripple_post_against_the_clean_run(tmp_path, capsys, scale, shift):
    plateau_run(tmp_path, {"clean": 1e6, "ripple": 1e6 * scale})
    post.ripple(tmp_path)
    assert printed_figures(capsys)["shift_pct"] == pytest.approx(shift, abs=1e-3)


def test_plateau_window_needs_three_ringing_cycles(tmp_path):
    plateau_run(tmp_path, {"clean": 1e6, "ripple": 1e6}, window=60e-6)
    with pytest.raises(MeasurementError, match="drive periods"):
        post.ripple(tmp_path)


def test_ripple_post_fails_on_missing_window(tmp_path):
    plateau_run(tmp_path, {"clean": 1e6})
    assert post.main(["ripple", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("low, high, low_margin, high_margin", [(0.8, 1.25, 20.0, 25.0), (1.05, 0.95, -5.0, -5.0)])
def test_vco_post_margins_and_signs(tmp_path, capsys, low, high, low_margin, high_margin):
    (tmp_path / "run.log").write_text("window_start_us = 5\nwindow_stop_us = 45\n")
    f0 = 236e3
    frequency = np.logspace(4, 7, 61)
    x = frequency / f0
    np.savetxt(tmp_path / "bridge_phase.txt",
               np.column_stack([frequency, np.degrees(-np.arctan2(x - 1 / x, 3.0))]))
    for name, scale in (("low", low), ("high", high)):
        write_trace(tmp_path / f"ck_{name}.txt", *square(4 * f0 * scale, 50e-6))
    post.vco(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["low_margin_pct"]) == pytest.approx(low_margin, abs=0.05)
    assert float(printed["high_margin_pct"]) == pytest.approx(high_margin, abs=0.05)
