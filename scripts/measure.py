#!/usr/bin/env python3
"""Measurements on ngspice wrdata files: bandpass f0, Q and gain, the phase at which PHASE flips, wake-up."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# wrdata files

def read_wrdata(path, vectors, complex_values=False):
    """Return (x, [y, ...]) from a wrdata file holding `vectors` vectors.

    wrdata writes x and y for every real vector, and x, re and im for every complex one.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != width * vectors:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width * vectors}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    x = data[:, 0]
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{path}: x is not strictly increasing")
    ys = []
    for index in range(vectors):
        column = data[:, index * width:(index + 1) * width]
        if np.any(column[:, 0] != x):
            raise MeasureError(f"{path}: vector {index + 1} has its own x axis")
        ys.append(column[:, 1] + 1j * column[:, 2] if complex_values else column[:, 1])
    return x, ys


# bandpass from AC data

def peak_fit(freq, response, peak):
    """Peak gain and frequency of a bandpass from the samples around its highest one.

    For a second-order bandpass, s/|H|^2 is a parabola in s = f^2, so a least-squares fit over the samples
    within 1.5 dB of the highest one finds the true peak even when it falls between two grid points.
    Returns the fitted polynomial (highest power first), the peak gain in dB and the peak frequency.
    """
    magnitude_db = 20.0 * np.log10(np.maximum(np.abs(response), 1e-30))
    floor = magnitude_db[peak] - 1.5
    low, high = peak, peak
    while low > 0 and magnitude_db[low - 1] >= floor:
        low -= 1
    while high < freq.size - 1 and magnitude_db[high + 1] >= floor:
        high += 1
    low, high = min(low, peak - 1), max(high, peak + 1)
    square = (freq[low:high + 1] / freq[peak]) ** 2
    inverse = square / np.abs(response[low:high + 1]) ** 2
    polynomial = np.polyfit(square, inverse, 2)
    if polynomial[0] <= 0.0:
        return None, magnitude_db[peak], freq[peak]
    s_peak = math.sqrt(polynomial[2] / polynomial[0])
    if not square[0] <= s_peak <= square[-1]:
        return None, magnitude_db[peak], freq[peak]
    gain = s_peak / np.polyval(polynomial, s_peak)
    if gain <= 0.0:
        return None, magnitude_db[peak], freq[peak]
    return polynomial, 10.0 * math.log10(gain), freq[peak] * math.sqrt(s_peak)


def biquad(freq, response):
    """Centre frequency, Q and gain in dB of a bandpass.

    f0 is the geometric centre of the -3 dB edges, Q is f0 over the -3 dB bandwidth, and the gain is read at
    f0. The -3 dB level is taken from a fit of the peak, so a peak between grid points does not widen the band.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size != response.size or freq.size < 3:
        raise MeasureError("frequency and response differ in length or are too short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("the response holds nan or inf")
    magnitude_db = 20.0 * np.log10(np.maximum(np.abs(response), 1e-30))
    log_f = np.log(freq)

    peak = int(np.argmax(magnitude_db))
    if peak == 0 or peak == freq.size - 1:
        raise MeasureError("the response peaks at the edge of the sweep")
    polynomial, peak_db, _ = peak_fit(freq, response, peak)

    level = peak_db - 10.0 * math.log10(2.0)
    below = np.nonzero(magnitude_db[:peak + 1] < level)[0]
    above = np.nonzero(magnitude_db[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the sweep does not reach both -3 dB points")
    low = below[-1]
    high = peak + above[0]

    def edge(a, b):
        share = (level - magnitude_db[a]) / (magnitude_db[b] - magnitude_db[a])
        return math.exp(log_f[a] + share * (log_f[b] - log_f[a]))

    f_low = edge(low, low + 1)
    f_high = edge(high - 1, high)
    f0 = math.sqrt(f_low * f_high)

    # gain and phase at the centre
    index = int(np.searchsorted(freq, f0)) - 1
    share = (math.log(f0) - log_f[index]) / (log_f[index + 1] - log_f[index])
    gain_db = magnitude_db[index] + share * (magnitude_db[index + 1] - magnitude_db[index])
    if polynomial is not None:
        square = (f0 / freq[peak]) ** 2
        fitted = square / np.polyval(polynomial, square)
        if fitted > 0.0 and abs(10.0 * math.log10(fitted) - gain_db) < 0.5:
            gain_db = 10.0 * math.log10(fitted)
    phase = np.angle(response[index] + share * (response[index + 1] - response[index]), deg=True)
    if abs(phase) > 60.0:
        raise MeasureError(f"the phase at the centre is {phase:.1f} degrees: not a bandpass")
    return {"f0_hz": f0, "q": f0 / (f_high - f_low), "gain_db": gain_db,
            "f_low_hz": f_low, "f_high_hz": f_high, "phase_deg": phase}


# lowpass phases at the band edges

def fundamental(time, signal, freq, stop_s, periods):
    """Complex amplitude at freq of signal over the `periods` whole periods that end at stop_s."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start_s = stop_s - periods / freq
    if start_s < time[0] or stop_s > time[-1]:
        raise MeasureError("the averaging interval lies outside the record")
    grid = np.linspace(start_s, stop_s, int(periods * 200) + 1)
    values = np.interp(grid, time, signal) * np.exp(-2j * np.pi * freq * grid)
    return 2.0 * np.trapezoid(values, grid) / (stop_s - start_s)


def lowpass_from_phases(f1, phase1_deg, f2, phase2_deg):
    """f0 and Q of a second-order lowpass from its phases (between 0 and -180 degrees) at f1 and f2."""
    for phase in (phase1_deg, phase2_deg):
        if not -180.0 < phase < 0.0:
            raise MeasureError(f"a lowpass phase of {phase:.2f} degrees is outside 0 to -180")
    # cot(-phase) = Q (f0/f - f/f0)
    t1 = 1.0 / math.tan(math.radians(-phase1_deg))
    t2 = 1.0 / math.tan(math.radians(-phase2_deg))
    denominator = t1 * f1 - t2 * f2
    square = f1 * f2 * (t1 * f2 - t2 * f1) / denominator if denominator != 0.0 else -1.0
    if square <= 0.0:
        raise MeasureError("the two phases fit no second-order lowpass")
    f0 = math.sqrt(square)
    shape = f0 / f1 - f1 / f0
    if shape == 0.0:
        raise MeasureError("f1 equals f0: Q is undefined from these phases")
    q = t1 / shape
    if q <= 0.0:
        raise MeasureError("the two phases give a negative Q")
    return f0, q


# phase at which PHASE flips

def phase_flip(time, phase_deg, q, reference_deg, settle_s=0.0, spread_deg=2.0):
    """Phase (minus reference_deg) at which the DFF output q changes level while phase_deg sweeps.

    Transitions within spread_deg of each other count as one decision, whose point is their middle.
    Returns the error and the spread of the transitions.
    """
    time = np.asarray(time, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    q = np.asarray(q, dtype=float)
    if not (time.size == phase_deg.size == q.size) or time.size < 3:
        raise MeasureError("time, phase and PHASE differ in length or are too short")
    keep = time >= settle_s
    if np.count_nonzero(keep) < 3:
        raise MeasureError("no samples after the settling time")
    time, phase_deg, q = time[keep], phase_deg[keep], q[keep]
    swing = q.max() - q.min()
    if swing < 0.5:
        raise MeasureError("PHASE never flips: its swing is under 0.5 V")
    level = q >= q.min() + swing / 2.0
    changes = np.nonzero(level[1:] != level[:-1])[0]
    points = []
    for index in changes:
        share = (q.min() + swing / 2.0 - q[index]) / (q[index + 1] - q[index])
        points.append(phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index]))
    if max(points) - min(points) > spread_deg:
        raise MeasureError(f"PHASE flips {len(points)} times over {max(points) - min(points):.2f} degrees")
    return 0.5 * (max(points) + min(points)) - reference_deg, max(points) - min(points)


# wake-up

def wake_up(time, differential, common, release_s, period_s, within_db=1.0, within_v=0.020, tail_periods=20):
    """Time from release_s until the envelope of `differential` stays within within_db of its final value
    and `common` within within_v of its final value."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    common = np.asarray(common, dtype=float)
    if not (time.size == differential.size == common.size) or time.size < 3:
        raise MeasureError("time and signals differ in length or are too short")
    if release_s < time[0] or release_s > time[-1]:
        raise MeasureError("the release lies outside the record")
    periods = int((time[-1] - release_s) / period_s)
    if periods < 2 * tail_periods:
        raise MeasureError(f"only {periods} periods after release; need {2 * tail_periods}")

    # envelope: peak magnitude in each period after release
    starts = release_s + period_s * np.arange(periods)
    envelope = np.empty(periods)
    level = np.empty(periods)
    for number, start in enumerate(starts):
        inside = (time >= start) & (time < start + period_s)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("fewer than 4 samples in a period: record too coarse")
        envelope[number] = np.max(np.abs(differential[inside]))
        level[number] = np.mean(common[inside])
    final_envelope = np.mean(envelope[-tail_periods:])
    final_level = np.mean(level[-tail_periods:])
    if final_envelope <= 0.0:
        raise MeasureError("no output signal at the end of the record")
    error_db = np.abs(20.0 * np.log10(np.maximum(envelope, 1e-30) / final_envelope))
    bad = (error_db > within_db) | (np.abs(level - final_level) > within_v)
    if bad[-tail_periods:].any():
        raise MeasureError("the output has not settled by the end of the record")
    last_bad = np.nonzero(bad)[0]
    settled = 0 if last_bad.size == 0 else last_bad[-1] + 1
    return settled * period_s


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="what", required=True)
    p = sub.add_parser("biquad", help="f0, Q and gain of a bandpass from a complex AC response")
    p.add_argument("file")
    p = sub.add_parser("phase-flip", help="phase error from time, phase_deg and PHASE")
    p.add_argument("file")
    p.add_argument("--reference", type=float, required=True)
    p.add_argument("--settle", type=float, default=0.0)
    p = sub.add_parser("wake", help="wake-up time from time, differential and common mode")
    p.add_argument("file")
    p.add_argument("--release", type=float, required=True)
    p.add_argument("--period", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        if args.what == "biquad":
            freq, (response,) = read_wrdata(args.file, 1, complex_values=True)
            result = biquad(freq, response)
            print(f"f0_mhz = {result['f0_hz'] / 1e6:.5f}")
            print(f"q = {result['q']:.4f}")
            print(f"gain_db = {result['gain_db']:.4f}")
        elif args.what == "phase-flip":
            time, (phase, q) = read_wrdata(args.file, 2)
            error, spread = phase_flip(time, phase, q, args.reference, args.settle)
            print(f"error_deg = {error:.4f}")
            print(f"flip_spread_deg = {spread:.4f}")
        else:
            time, (differential, common) = read_wrdata(args.file, 2)
            print(f"time_us = {wake_up(time, differential, common, args.release, args.period) * 1e6:.4f}")
    except MeasureError as error:
        print(f"measure {args.what}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
