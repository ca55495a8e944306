"""Tests of the tune bench's analysis of the lock transient on short records with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import tune  # noqa: E402

# unequal supplies, so that swapping them moves the power
VDD, VDD_DIGITAL = 1.71, 1.89
STEP = 0.25e-9
WINDOW = 16.0 / tune.F1
TUNE_AT = 100e-9
XP_PEAK = 0.1

# the filter and the codes in each update period of two windows
FILTERS = [(41.0e6, 11.0), (40.6e6, 10.8), (40.3e6, 10.1), (39.6e6, 9.3)]
CODES = [(70, 40), (69, 40), (68, 40), (68, 41)]

# supply currents in power-down and while tuning (ngspice's sign: into the source's positive pin)
IDDA_IDLE, IDDD_IDLE = -0.5e-3, -20e-6
IDDA_TUNING, IDDD_TUNING = -2.3e-3, -0.15e-3
POWER_W = VDD * 2.3e-3 + VDD_DIGITAL * 0.15e-3


def lowpass(f, f0, q):
    x = f / f0
    return 1.0 / (1.0 - x * x + 1j * x / q)


def record(folder, stop, lock_after=3, tuning=True, code_shift=0.0, code_rows=None, half_code=False,
           lock_held=False):
    """tran.dat and codes.dat as the tune deck writes them, with windows of 16 REF_LO cycles from TUNE_AT to
    stop. LOCK rises 5 ns after update lock_after, the end of that many B windows. A held LOCK is high from
    the start until TUNING rises."""
    time = np.arange(0.0, stop, STEP)
    since = time - TUNE_AT
    on = tuning & (since >= 0.0)
    period = np.where(on, np.floor(since / (2 * WINDOW)), -1).astype(int)
    in_b = on & (since - np.maximum(period, 0) * 2 * WINDOW >= WINDOW)

    sel = np.where(in_b, VDD_DIGITAL, 0.0)
    tuning_v = np.where(on, VDD_DIGITAL, 0.0)
    lock = np.zeros_like(time)
    if lock_held:
        lock[time < TUNE_AT + 10e-9] = VDD_DIGITAL
    if lock_after is not None:
        lock[time >= TUNE_AT + lock_after * 2 * WINDOW + 5e-9] = VDD_DIGITAL

    xp = np.zeros_like(time)
    lp = np.zeros_like(time)
    for number, (f0, q) in enumerate(FILTERS):
        in_period = on & (period == number)
        for inside, freq in ((in_period & ~in_b, tune.F1), (in_period & in_b, tune.F2)):
            response = lowpass(freq, f0, q)
            xp[inside] = XP_PEAK * np.cos(2 * np.pi * freq * time[inside])
            lp[inside] = XP_PEAK * abs(response) * np.cos(2 * np.pi * freq * time[inside] + np.angle(response))

    idda = np.where(on, IDDA_TUNING, IDDA_IDLE)
    iddd = np.where(on, IDDD_TUNING, IDDD_IDLE)

    codes = np.array(CODES, dtype=float)[np.clip(period, 0, len(CODES) - 1)]
    fcode, qcode = codes[:, 0], codes[:, 1]
    if half_code:
        fcode = fcode + 0.5

    columns = []
    for vector in (lock, sel, tuning_v, lp, xp, idda, iddd):
        columns += [time, vector]
    np.savetxt(folder / "tran.dat", np.column_stack(columns), fmt="%.10e")
    code_time = time + code_shift
    rows = np.column_stack([code_time, fcode * VDD_DIGITAL, code_time, qcode * VDD_DIGITAL])
    np.savetxt(folder / "codes.dat", rows if code_rows is None else rows[:code_rows], fmt="%.10e")


def lock_record(folder, **options):
    # the deck runs on 0.83 us past LOCK, into the B window after the next A
    record(folder, TUNE_AT + 3 * 2 * WINDOW + 5e-9 + 0.83e-6, **options)


def test_lock_record(tmp_path):
    lock_record(tmp_path)
    result = tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)
    assert result["updates"] == 3
    assert result["lock_time"] == pytest.approx(TUNE_AT + 6 * WINDOW + 5e-9, abs=STEP)
    assert (result["fcode"], result["qcode"]) == CODES[3]


def test_lock_record_phases(tmp_path):
    lock_record(tmp_path)
    result = tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)
    f0, q = FILTERS[3]
    assert result["phase1"] == pytest.approx(math.degrees(np.angle(lowpass(tune.F1, f0, q))), abs=1e-4)
    assert result["phase2"] == pytest.approx(math.degrees(np.angle(lowpass(tune.F2, f0, q))), abs=1e-4)
    assert result["f0_transient"] == pytest.approx(f0, rel=1e-6)
    assert result["q_transient"] == pytest.approx(q, rel=1e-6)
    assert result["lp_f1"] == pytest.approx(XP_PEAK * abs(lowpass(tune.F1, f0, q)), rel=1e-3)
    assert result["lp_f2"] == pytest.approx(XP_PEAK * abs(lowpass(tune.F2, f0, q)), rel=1e-3)


def test_lock_record_power(tmp_path):
    lock_record(tmp_path)
    result = tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)
    assert result["power_w"] == pytest.approx(POWER_W, rel=1e-6)


def test_lock_held_from_before_is_not_counted(tmp_path):
    # a LOCK left high by an earlier run falls as TUNE rises; only its next rising edge counts
    lock_record(tmp_path, lock_held=True)
    result = tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)
    assert result["updates"] == 3
    assert result["lock_time"] == pytest.approx(TUNE_AT + 6 * WINDOW + 5e-9, abs=STEP)


def test_no_lock_counts_one_more_update(tmp_path):
    # four whole periods and no LOCK: four updates seen, so the count is five
    record(tmp_path, TUNE_AT + 8 * WINDOW + 10e-9, lock_after=None)
    result = tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)
    assert result["updates"] == 5
    assert result["lock_time"] is None


def test_short_last_b_window_uses_the_period_before(tmp_path):
    # the record ends 100 ns into the fourth B window, so the third period's windows are read
    record(tmp_path, TUNE_AT + 7 * WINDOW + 100e-9)
    result = tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)
    f0, q = FILTERS[2]
    assert result["f0_transient"] == pytest.approx(f0, rel=1e-6)
    assert result["q_transient"] == pytest.approx(q, rel=1e-6)


def test_codes_on_another_time_axis_fail(tmp_path):
    lock_record(tmp_path, code_shift=1e-12)
    with pytest.raises(tune.BenchError, match="time axis"):
        tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)


def test_codes_with_fewer_points_fail(tmp_path):
    lock_record(tmp_path, code_rows=1000)
    with pytest.raises(tune.BenchError, match="points"):
        tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)


@pytest.mark.parametrize("name", ["tran.dat", "codes.dat"])
def test_missing_file_fails(tmp_path, name):
    lock_record(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError, match="no such file"):
        tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)


@pytest.mark.parametrize("stop", [TUNE_AT + 0.5 * WINDOW, TUNE_AT + WINDOW + 100e-9])
def test_no_whole_windows_fail(tmp_path, stop):
    # ends inside the first A window, or 100 ns into the first B window
    record(tmp_path, stop, lock_after=None)
    with pytest.raises(tune.BenchError, match="no whole A and B windows"):
        tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)


def test_tuning_never_rising_fails(tmp_path):
    record(tmp_path, 1e-6, lock_after=None, tuning=False)
    with pytest.raises(tune.BenchError, match="TUNING never rose"):
        tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)


def test_half_code_fails(tmp_path):
    lock_record(tmp_path, half_code=True)
    with pytest.raises(tune.BenchError, match="FCODE reads"):
        tune.analyse_transient(tmp_path, VDD, VDD_DIGITAL)


# which netlist the core rows come from
CORE_EXTRACTED = "* The cells of bench tune\n* rodqf_core, extracted by Magic\n.subckt rodqf_core xp xn\n.ends\n"
CORE_SCHEMATIC = "* The cells of bench tune\n* rodqf_core_body\n.subckt rodqf_core_body a b\n.ends\n" \
                 "* rodqf_core\n.subckt rodqf_core xp xn\n.ends\n"


@pytest.mark.parametrize("text, expected", [(CORE_EXTRACTED, 1), (CORE_SCHEMATIC, 0),
                                            (".subckt rodqf_core xp xn\n.ends\n", 0)])
def test_core_netlist(tmp_path, text, expected):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert tune.core_extracted(path) == expected


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* rodqf_core_body\n.subckt rodqf_core_body a b\n.ends\n")
    with pytest.raises(tune.BenchError):
        tune.core_extracted(path)
    with pytest.raises(tune.BenchError):
        tune.core_extracted(tmp_path / "missing.spice")
