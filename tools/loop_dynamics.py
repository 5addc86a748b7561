#!/usr/bin/env python3
"""Sampled-loop model of KEET: poles and settling against the gain per drive period."""

import argparse

import numpy as np

# state vector
VCTRL, HOLD, FILTERED, OUT, DETECTED = range(5)

# hold and filter of keet_ota
HOLD_SHARE = 0.8          # sample capacitor 4 times the vctrl capacitor
FILTER_TAU = 320e-9       # 40 kOhm and 8 pF ahead of the sampler
SAMPLE_TAU = 400e-9       # 40 kOhm into 8 pF and the 2 pF sample capacitor
FILTER_SHARE = 0.8        # filter capacitor 4 times the sample capacitor
SAMPLE_END = 0.125        # sample strobe from 0 to 45 degrees
TRANSFER_START = 0.5      # transfer strobe from 180 to 225 degrees

# bridge group delay at f0 for Q = 1/3, as a fraction of the drive period
BRIDGE_DELAY = 2 / 3 / (2 * np.pi)

# drive periods of the lock runs at tt, ss and ff
DRIVE_PERIODS = {"tt": 4.22e-6, "ss": 6.64e-6, "ff": 2.25e-6}


def drive_period_map(gain, period, steps=2000):
    """Matrix that takes the state at the start of one drive period to the next."""
    integrate = gain / HOLD_SHARE / period
    dt = period / steps
    matrix = np.eye(5)
    for k in range(steps):
        phase = k / steps
        rates = np.zeros((5, 5))

        # bridge and detector, a first-order lag of the frequency error
        rates[DETECTED, DETECTED] = -1 / (BRIDGE_DELAY * period)
        rates[DETECTED, VCTRL] = 1 / (BRIDGE_DELAY * period)

        # integrator
        rates[OUT, DETECTED] = -integrate

        # filter, and the sample capacitor with it while the strobe is high
        if phase < SAMPLE_END:
            for node in (FILTERED, HOLD):
                rates[node, node] = -1 / SAMPLE_TAU
                rates[node, OUT] = 1 / SAMPLE_TAU
        else:
            rates[FILTERED, FILTERED] = -1 / FILTER_TAU
            rates[FILTERED, OUT] = 1 / FILTER_TAU
        step = np.eye(5) + rates * dt

        # share charge as a strobe closes
        if k == 0:
            share = np.eye(5)
            share[[FILTERED, HOLD], :] = 0
            share[[FILTERED, HOLD], FILTERED] = FILTER_SHARE
            share[[FILTERED, HOLD], HOLD] = 1 - FILTER_SHARE
            step = step @ share
        if k == int(TRANSFER_START * steps):
            share = np.eye(5)
            share[[HOLD, VCTRL], :] = 0
            share[[HOLD, VCTRL], HOLD] = HOLD_SHARE
            share[[HOLD, VCTRL], VCTRL] = 1 - HOLD_SHARE
            step = step @ share
        matrix = step @ matrix
    return matrix


def settling_periods(matrix, start=0.5, tolerance=1e-3, limit=200):
    """Drive periods until the frequency error stays within tolerance, from a step."""
    state = np.full(5, start)
    last = 0
    for period in range(1, limit + 1):
        state = matrix @ state
        if abs(state[VCTRL]) > tolerance:
            last = period
    return last


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gains", type=float, nargs="+",
                        default=[0.2, 0.25, 0.3, 0.35, 0.59])
    arguments = parser.parse_args()

    # tabulate each corner
    print(f"{'corner':6} {'gain':>5} {'pole':>6} {'angle':>6} {'periods':>7}")
    for corner, period in DRIVE_PERIODS.items():
        for gain in arguments.gains:
            matrix = drive_period_map(gain, period)
            pole = max(np.linalg.eigvals(matrix), key=abs)
            print(f"{corner:6} {gain:5.2f} {abs(pole):6.3f} {abs(np.degrees(np.angle(pole))):6.1f}"
                  f" {settling_periods(matrix):7d}")


if __name__ == "__main__":
    main()
