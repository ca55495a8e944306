"""Tests of the measurement code on signals with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def bandpass(freq, f0, q, gain):
    s = 2j * np.pi * freq
    w0 = 2.0 * np.pi * f0
    return gain * (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def sweep(start=20e6, stop=80e6, points=2001):
    return np.geomspace(start, stop, points)


# bandpass

def test_biquad_known_q():
    freq = sweep()
    result = measure.biquad(freq, bandpass(freq, 40e6, 10.0, 1.0))
    assert result["f0_hz"] == pytest.approx(40e6, rel=1e-4)
    assert result["q"] == pytest.approx(10.0, rel=5e-3)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_biquad_other_q_and_gain():
    freq = sweep()
    result = measure.biquad(freq, bandpass(freq, 37e6, 5.0, 0.5))
    assert result["f0_hz"] == pytest.approx(37e6, rel=1e-4)
    assert result["q"] == pytest.approx(5.0, rel=5e-3)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_biquad_inverted_output_fails():
    freq = sweep()
    with pytest.raises(measure.MeasureError, match="not a bandpass"):
        measure.biquad(freq, -bandpass(freq, 40e6, 10.0, 1.0))


def test_biquad_lowpass_fails():
    freq = sweep()
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * 40e6
    with pytest.raises(measure.MeasureError):
        measure.biquad(freq, w0 * w0 / (s * s + s * w0 / 10 + w0 * w0))


def test_biquad_narrow_sweep_fails():
    freq = sweep(39e6, 41e6, 201)
    with pytest.raises(measure.MeasureError, match="-3 dB"):
        measure.biquad(freq, bandpass(freq, 40e6, 10.0, 1.0))


def test_biquad_from_file(tmp_path):
    freq = sweep()
    response = bandpass(freq, 41e6, 9.5, 1.1)
    path = tmp_path / "ac.dat"
    np.savetxt(path, np.column_stack([freq, response.real, response.imag]))
    x, (y,) = measure.read_wrdata(path, 1, complex_values=True)
    result = measure.biquad(x, y)
    assert result["f0_hz"] == pytest.approx(41e6, rel=1e-4)
    assert result["q"] == pytest.approx(9.5, rel=5e-3)


def test_biquad_centre_not_zero_phase():
    # 5 degrees of excess phase at f0 moves the zero-phase point 0.44% up, but not the -3 dB edges
    freq = sweep()
    delay = 5.0 / 360.0 / 40e6
    result = measure.biquad(freq, bandpass(freq, 40e6, 10.0, 1.0) * np.exp(2j * np.pi * freq * delay))
    assert result["f0_hz"] == pytest.approx(40e6, rel=2e-4)
    assert result["q"] == pytest.approx(10.0, rel=5e-3)
    assert result["phase_deg"] == pytest.approx(5.0, abs=0.2)


def test_biquad_centre_with_coupling_lead():
    # a 1.4 MHz first-order high-pass, about 2 degrees of lead at f0 and a tilt of the magnitude
    freq = sweep()
    s = 2j * np.pi * freq
    coupling = s / (s + 2 * np.pi * 1.4e6)
    result = measure.biquad(freq, bandpass(freq, 40e6, 10.0, 1.0) * coupling)
    assert result["f0_hz"] == pytest.approx(40e6, rel=5e-4)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.02)


def test_biquad_high_q_between_grid_points():
    # the bench's grid of 400 points a decade, with f0 halfway between two points
    grid = 10.0 ** (np.arange(0, 401) / 400.0) * 10e6
    f0 = math.sqrt(grid[240] * grid[241])
    result = measure.biquad(grid, bandpass(grid, f0, 23.0, 1.0))
    assert result["q"] == pytest.approx(23.0, rel=3e-3)
    assert result["f0_hz"] == pytest.approx(f0, rel=2e-4)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.02)


def test_biquad_nan_fails():
    freq = sweep()
    response = bandpass(freq, 40e6, 10.0, 1.0)
    response[700] = np.nan
    with pytest.raises(measure.MeasureError, match="nan or inf"):
        measure.biquad(freq, response)


@pytest.mark.parametrize("name, message", [
    ("ac_garbled.dat", "not a row of numbers"),
    ("ac_wrong_columns.dat", "4 columns, expected 3"),
    ("ac_unsorted.dat", "not strictly increasing"),
    ("ac_nan.dat", "holds nan or inf"),
    ("ac_inf.dat", "holds nan or inf"),
    ("ac_short.dat", "too few to measure"),
    ("no_such_file.dat", "no such file"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(CASES / name, 1, complex_values=True)


def test_own_x_axis_fails():
    with pytest.raises(measure.MeasureError, match="vector 2 has its own x axis"):
        measure.read_wrdata(CASES / "tran_own_axis.dat", 2)


def test_two_vectors_read_in_order():
    time, (first, second) = measure.read_wrdata(CASES / "tran_two.dat", 2)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(first) == [0.1, 0.2, 0.3]
    assert list(second) == [1.0, 2.0, 3.0]


def test_command_line_fails_on_bad_file(capsys):
    assert measure.main(["biquad", str(CASES / "ac_garbled.dat")]) == 1
    assert "not a row of numbers" in capsys.readouterr().err


# phase at which PHASE flips

def flip_record(start_deg, stop_deg, flip_deg, high_before):
    time = np.linspace(0, 10e-6, 4001)
    phase = start_deg + (stop_deg - start_deg) * time / time[-1]
    crossed = (phase - flip_deg) * np.sign(stop_deg - start_deg) >= 0
    q = np.where(crossed != high_before, 1.8, 0.0)
    return time, phase, q


def test_phase_flip_rising_sweep():
    time, phase, q = flip_record(-140.0, -130.0, -134.2, high_before=False)
    assert measure.phase_flip(time, phase, q, -135.0)[0] == pytest.approx(0.8, abs=0.01)


def test_phase_flip_falling_sweep_other_sign():
    time, phase, q = flip_record(-130.0, -140.0, -136.0, high_before=True)
    assert measure.phase_flip(time, phase, q, -135.0)[0] == pytest.approx(-1.0, abs=0.01)


def test_phase_flip_settling_ignored():
    time, phase, q = flip_record(-140.0, -130.0, -133.0, high_before=False)
    q[:50] = 1.8
    assert measure.phase_flip(time, phase, q, -135.0, settle_s=time[60])[0] == pytest.approx(2.0, abs=0.01)


def test_phase_flip_none_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError, match="never flips"):
        measure.phase_flip(time, np.linspace(-140, -130, 100), np.zeros(100), -135.0)


def test_phase_flip_close_flips_give_their_middle():
    time, phase, q = flip_record(-140.0, -130.0, -134.0, high_before=False)
    q[(phase > -135.2) & (phase < -134.8)] = 1.8
    error, spread = measure.phase_flip(time, phase, q, -135.0)
    assert error == pytest.approx(0.4, abs=0.01)
    assert spread == pytest.approx(1.2, abs=0.01)


# 1 degree a sample, so the nearest sample is at least a third of a degree from the interpolated flip
COARSE_PHASE = np.arange(-140.0, -129.5, 1.0)
COARSE_EDGE = {"rising": [0.3, 0.9, 1.35, 1.8], "falling": [1.8, 1.35, 0.9, 0.3]}


@pytest.mark.parametrize("edge, expected", [("rising", 1.0 / 3.0), ("falling", 2.0 / 3.0)])
@pytest.mark.parametrize("sweep", ["up", "down"])
def test_phase_flip_coarse_with_low_level(edge, expected, sweep):
    # PHASE swings 0.3 to 1.8 V, so its 1.05 V crossing lies between -135 and -134 degrees, a third of the way
    # on the rising edge and two thirds on the falling one. A sample at 0.9 V sits between half the swing and
    # the true mid-level, which moves the flip if the low level is left out.
    low, high = COARSE_EDGE[edge][0], COARSE_EDGE[edge][-1]
    q = np.interp(COARSE_PHASE, np.arange(-136.0, -132.5, 1.0), COARSE_EDGE[edge], left=low, right=high)
    phase = COARSE_PHASE if sweep == "up" else COARSE_PHASE[::-1]
    q = q if sweep == "up" else q[::-1]
    time = np.arange(phase.size) * 1e-9
    error, spread = measure.phase_flip(time, phase, q, -135.0)
    assert error == pytest.approx(expected, abs=0.01)
    assert spread == 0.0


def test_phase_flip_chatter_fails():
    time, phase, q = flip_record(-140.0, -130.0, -134.0, high_before=False)
    q[(phase > -137.0) & (phase < -136.5)] = 1.8
    with pytest.raises(measure.MeasureError, match="flips"):
        measure.phase_flip(time, phase, q, -135.0)


# wake-up

def wake_record(envelope_tau, common_tau, release=1e-6, stop=4e-6):
    time = np.arange(0.0, stop, 0.25e-9)
    after = np.clip(time - release, 0.0, None)
    envelope = np.where(time >= release, 0.1 * (1.0 - np.exp(-after / envelope_tau)), 0.0)
    differential = envelope * np.sin(2 * np.pi * 40e6 * time)
    common = np.where(time >= release, 0.9 - 0.1 * np.exp(-after / common_tau), 0.8)
    return time, differential, common


def test_wake_envelope_slower():
    time, differential, common = wake_record(80e-9, 20e-9)
    # 1 dB: 1 - exp(-t/tau) = 0.891, t = 2.216 tau
    assert measure.wake_up(time, differential, common, 1e-6, 25e-9) == pytest.approx(177e-9, abs=26e-9)


def test_wake_common_mode_slower():
    time, differential, common = wake_record(20e-9, 200e-9)
    # 20 mV of 100 mV: t = tau ln 5
    assert measure.wake_up(time, differential, common, 1e-6, 25e-9) == pytest.approx(322e-9, abs=26e-9)


def test_wake_never_settles_fails():
    time, differential, common = wake_record(80e-9, 20e-9)
    common = common + 0.05 * (time > 3.8e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.wake_up(time, differential, common, 1e-6, 25e-9)


def test_wake_ring_back_counts():
    # settled by about 180 ns, then out of the band from 0.5 to 0.6 us after release
    time, differential, common = wake_record(80e-9, 20e-9)
    after = time - 1e-6
    differential = differential * np.where((after > 0.5e-6) & (after < 0.6e-6), 0.7, 1.0)
    assert measure.wake_up(time, differential, common, 1e-6, 25e-9) == pytest.approx(0.6e-6, abs=26e-9)


def test_wake_common_ring_back_counts():
    time, differential, common = wake_record(80e-9, 20e-9)
    after = time - 1e-6
    common = common + 0.03 * ((after > 0.9e-6) & (after < 0.95e-6))
    assert measure.wake_up(time, differential, common, 1e-6, 25e-9) == pytest.approx(0.95e-6, abs=26e-9)


def test_wake_short_record_fails():
    time, differential, common = wake_record(80e-9, 20e-9, stop=1.5e-6)
    with pytest.raises(measure.MeasureError, match="periods after release"):
        measure.wake_up(time, differential, common, 1e-6, 25e-9)


# lowpass from its band-edge phases

def lowpass_phase_deg(f, f0, q):
    x = f / f0
    return -math.degrees(math.atan2(x / q, 1.0 - x * x))


@pytest.mark.parametrize("f0, q", [(40e6, 10.0), (39.2e6, 8.5), (41.0e6, 12.0)])
def test_lowpass_from_phases(f0, q):
    f1, f2 = 38.05e6, 42.05e6
    got_f0, got_q = measure.lowpass_from_phases(f1, lowpass_phase_deg(f1, f0, q), f2, lowpass_phase_deg(f2, f0, q))
    assert got_f0 == pytest.approx(f0, rel=1e-6)
    assert got_q == pytest.approx(q, rel=1e-6)


def test_lowpass_lock_point():
    f0, q = measure.lowpass_from_phases(38.05e6, -45.0, 42.05e6, -135.0)
    assert f0 == pytest.approx(40.0e6, rel=1e-4)
    assert q == pytest.approx(40.0e6 / 4.0e6, rel=1e-3)


def test_lowpass_swapped_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.lowpass_from_phases(38.05e6, -135.0, 42.05e6, -45.0)


def test_lowpass_phase_out_of_range_fails():
    with pytest.raises(measure.MeasureError):
        measure.lowpass_from_phases(38.05e6, 45.0, 42.05e6, -135.0)


@pytest.mark.parametrize("phase1, phase2", [(-0.01, -179.99), (-0.01, -90.0), (-45.0, -179.99)])
def test_lowpass_phases_just_inside(phase1, phase2):
    f1, f2 = 38.05e6, 42.05e6
    f0, q = measure.lowpass_from_phases(f1, phase1, f2, phase2)
    assert lowpass_phase_deg(f1, f0, q) == pytest.approx(phase1, abs=1e-6)
    assert lowpass_phase_deg(f2, f0, q) == pytest.approx(phase2, abs=1e-6)


# The cotangent repeats every 180 degrees, so a phase just outside the range reads as one just inside at the
# other end, and each of these pairs would give a lowpass if its bound were not checked.
@pytest.mark.parametrize("phase1, phase2", [(0.01, -179.995), (-45.0, 0.01), (-180.01, -45.0), (-0.005, -180.01)])
def test_lowpass_phases_just_outside_fail(phase1, phase2):
    with pytest.raises(measure.MeasureError, match="outside 0 to -180"):
        measure.lowpass_from_phases(38.05e6, phase1, 42.05e6, phase2)


@pytest.mark.parametrize("phase1, phase2", [(-45.0, -45.0), (-40.0, -41.0), (-100.0, -100.0)])
def test_lowpass_impossible_pair_fails(phase1, phase2):
    with pytest.raises(measure.MeasureError, match="fit no second-order lowpass"):
        measure.lowpass_from_phases(38.05e6, phase1, 42.05e6, phase2)


def test_fundamental_phase_and_amplitude():
    time = np.arange(0.0, 1e-6, 0.1e-9)
    signal = 0.09 * np.cos(2 * np.pi * 38.05e6 * time - math.radians(50.0)) + 0.02 * np.cos(2 * np.pi * 3 * 38.05e6 * time)
    value = measure.fundamental(time, signal, 38.05e6, 0.9e-6, 8)
    assert abs(value) == pytest.approx(0.09, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(-50.0, abs=0.05)


def test_fundamental_outside_record_fails():
    time = np.arange(0.0, 1e-7, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, np.sin(time), 38.05e6, 0.9e-6, 8)
