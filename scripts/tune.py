#!/usr/bin/env python3
"""Tune bench: lock codes by AC search, the lock transient with the controller in d_cosim, and the filter
at the held codes. Runs in $SIGNOFF_DIR with the corner's header and cells."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F1, F2, F0 = 38.05e6, 42.05e6, 40.0e6
# start offsets from the AC lock codes; FCODE must end at least MOVED codes from its start
# FCODE starts four codes off, because the loop's own lock point sits one to two codes above the AC lock code
# (compression at the tuning amplitude and the detector's offset), so three codes above could leave it one
# code from where it locks.
F_OFFSET, Q_OFFSET, MOVED = 4, 2, 2
# the lock transient's guard against a hung ngspice run, in minutes
HANG_MINUTES = 110
# the side of the FCODE start alternates over the corners
START_SIDE = {"tt": 1, "ss_cold": -1, "ss_hot": 1, "ff_cold": -1, "ff_hot": 1}
# The record ends one update past the lock row's limit of 8, which that row already fails, so a loop that has
# not locked costs no more time: five settling windows after PD, nine updates of two 16-cycle windows each.
WINDOW_S = 16 / F1
LIMIT_UPDATES = 8
STOP_S = (5 + 2 * (LIMIT_UPDATES + 1)) * WINDOW_S + 0.2e-6
# step limit of the lock transient; edges, not this limit, set most of its time points
TRAN_STEP = ["let max_step = 0.5e-9"]


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this through signoff")
    return value


def write_deck(folder, template, name, params, settings):
    lines = (ROOT / "benches" / template).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("* @SETTINGS@", "\n".join(settings))
    deck = [lines[0],
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            f".include {ROOT / 'circuits/analog.spice'}",
            *(f".param {key}={value}" for key, value in params.items()),
            body]
    path = folder / name
    path.write_text("\n".join(deck) + "\n")
    return path


def ngspice(folder, deck, minutes):
    log = deck.with_suffix(".log")
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran over {minutes} minutes") from None
    log.write_text(run.stdout)
    bad = [line for line in run.stdout.splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix|no such vector", line, re.IGNORECASE)
           and "warning" not in line.lower()]
    if run.returncode != 0 or bad:
        raise BenchError(f"{deck.name}: simulation failed ({bad[0] if bad else 'exit ' + str(run.returncode)}); see {log}")
    return run.stdout


def value(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


def biquad_file(path):
    freq, (response,) = measure.read_wrdata(path, 1, complex_values=True)
    return measure.biquad(freq, response)


def search(folder, corner):
    """Lock codes by AC, the f0 step at the lock code and f0 at both ends of the range."""
    deck = write_deck(folder, "tune_ac.sp", "search.cir", {"fcode": 64, "qcode": 64},
                      ["let mode = 0", "let fcode_start = 64", "let qcode_start = 64"])
    output = ngspice(folder, deck, 10)
    fcode, qcode = int(value(output, "search_fcode")), int(value(output, "search_qcode"))
    # the deck writes the codes around the lock code, held one code inside the range
    centre = min(max(fcode, 1), 126)
    f0 = {code: biquad_file(folder / f"ac_f{code}")["f0_hz"] for code in (centre - 1, centre, centre + 1, 0, 127)}
    print(f"f0_code0_mhz = {f0[0] / 1e6:.3f}")
    print(f"f0_code127_mhz = {f0[127] / 1e6:.3f}")
    if value(output, "search_locked") != 1:
        raise BenchError(f"the AC search found no lock codes in range (it stopped at FCODE {fcode}, QCODE {qcode})")
    steps = [abs(f0[code + 1] / f0[code] - 1.0) for code in (fcode - 1, fcode) if code in f0 and code + 1 in f0]
    return fcode, qcode, max(steps) * 100.0


def core_extracted(netlist):
    """1 where the bench's netlist holds rodqf_core as extracted from the layout, 0 where it holds the schematic."""
    if not Path(netlist).is_file():
        raise BenchError(f"{netlist}: no such file")
    for line in Path(netlist).read_text(errors="replace").splitlines():
        if re.match(r"\* rodqf_core\b", line):
            return int("extracted by" in line)
        if line.startswith(".subckt rodqf_core "):
            return 0
    raise BenchError(f"{netlist} holds no rodqf_core")


def compile_controller(folder, fcode, qcode):
    image = folder / "rodqf_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    f"-Prodqf_ctrl.FCODE_RESET={fcode}", f"-Prodqf_ctrl.QCODE_RESET={qcode}",
                    str(ROOT / "rtl/rodqf_ctrl.sv")], check=True)


def transient(folder, vdd, vdd_digital):
    (folder / "code_bits.inc").write_text((ROOT / "benches/controller_codes.inc").read_text())
    deck = write_deck(folder, "tune_tran.sp", "tran.cir", {},
                      [f"let stop_time = {STOP_S}", "let stop_at_lock = 1", *TRAN_STEP])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # a guard against a hung run only; the transient's length is set by STOP_S and the stop at LOCK.
    # It sits far over the 30 to 40 minutes that the transient takes on a loaded 8-core machine.
    ngspice(folder, deck, HANG_MINUTES)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = analyse_transient(folder, vdd, vdd_digital)
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def analyse_transient(folder, vdd, vdd_digital):
    time, (lock, sel, tuning, lp, xp, idda, iddd) = measure.read_wrdata(folder / "tran.dat", 7)
    code_time, (fsum, qsum) = measure.read_wrdata(folder / "codes.dat", 2)
    if code_time.size != time.size:
        raise BenchError(f"codes.dat holds {code_time.size} points against {time.size} in tran.dat")
    if np.max(np.abs(code_time - time)) > 1e-9 * (time[-1] - time[0]):
        raise BenchError("codes.dat is not on the time axis of tran.dat")
    high = vdd_digital / 2.0

    tuning_on = tuning > high
    if not tuning_on.any():
        raise BenchError("TUNING never rose")
    start = time[np.nonzero(tuning_on)[0][0]]

    # updates fall at the end of every B window, where SEL falls while tuning
    sel_high = sel > high
    falls = np.nonzero(sel_high[:-1] & ~sel_high[1:])[0] + 1
    rises = np.nonzero(~sel_high[:-1] & sel_high[1:])[0] + 1
    lock_edges = np.nonzero(~(lock[:-1] > high) & (lock[1:] > high))[0] + 1
    if lock_edges.size:
        lock_time = time[lock_edges[0]]
        updates = int(np.count_nonzero(time[falls] <= lock_time + 1e-9))
    else:
        lock_time = None
        updates = falls.size + 1

    # held codes: the codes at the end of the record, read away from any edge
    stable = time[-1] - 20e-9
    held_codes = []
    for name, total in (("FCODE", fsum), ("QCODE", qsum)):
        reading = np.interp(stable, time, total) / vdd_digital
        code = int(round(reading))
        if abs(reading - code) > 0.1 or not 0 <= code <= 127:
            raise BenchError(f"the held {name} reads {reading:.2f}, not a code of 0 to 127")
        held_codes.append(code)
    fcode, qcode = held_codes

    # LP against XP in the last A window and the B window after it, at the held codes after LOCK. A window
    # counts once it has run 16 periods of f2 (380 of its 420 ns), which keeps the B window that the end of
    # the lock record cuts short, and drops one cut so short that its average would reach into the A window.
    shortest = 16.0 / F2
    windows = None
    for rise in rises[::-1]:
        before = falls[falls < rise]
        a_start = max(time[before[-1]], start) if before.size else start
        after = falls[falls > rise]
        b_stop = time[after[0]] if after.size else time[-1]
        if time[rise] - a_start >= shortest and b_stop - time[rise] >= shortest:
            windows = time[rise], b_stop
            break
    if windows is None:
        raise BenchError("no whole A and B windows in the record")
    a_end, b_end = windows[0] - 2e-9, windows[1] - 2e-9
    phase1 = math.degrees(np.angle(measure.fundamental(time, lp, F1, a_end, 8) /
                                   measure.fundamental(time, xp, F1, a_end, 8)))
    phase2 = math.degrees(np.angle(measure.fundamental(time, lp, F2, b_end, 8) /
                                   measure.fundamental(time, xp, F2, b_end, 8)))
    phase1 = phase1 - 360.0 if phase1 > 0.0 else phase1
    phase2 = phase2 - 360.0 if phase2 > 0.0 else phase2
    f0_transient, q_transient = measure.lowpass_from_phases(F1, phase1, F2, phase2)
    lp_f1 = abs(measure.fundamental(time, lp, F1, a_end, 8))
    lp_f2 = abs(measure.fundamental(time, lp, F2, b_end, 8))

    # power while tuning, both supplies
    inside = time >= start
    power = -(vdd * np.trapezoid(idda[inside], time[inside]) +
              vdd_digital * np.trapezoid(iddd[inside], time[inside])) / (time[inside][-1] - start)
    return {"updates": updates, "lock_time": lock_time, "fcode": fcode, "qcode": qcode,
            "f0_transient": f0_transient, "q_transient": q_transient, "phase1": phase1, "phase2": phase2,
            "lp_f1": lp_f1, "lp_f2": lp_f2, "power_w": power}


def held(folder, fcode, qcode):
    deck = write_deck(folder, "tune_ac.sp", "held.cir", {"fcode": fcode, "qcode": qcode}, ["let mode = 1"])
    ngspice(folder, deck, 5)
    return biquad_file(folder / "ac_held")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    vdd_digital = float(environment("SIGNOFF_VDD_DIGITAL"))
    for name in ("fixture.sp", "codes.inc", "code_search.inc"):
        (folder / name).write_text((ROOT / "benches" / name).read_text())

    # which netlist the core rows come from, printed beside them
    print(f"core_extracted = {core_extracted(environment('SIGNOFF_NETLIST'))}")

    fcode, qcode, step = search(folder, corner)
    print(f"search_fcode = {fcode}")
    print(f"search_qcode = {qcode}")
    print(f"f0_step_pct = {step:.3f}")

    # FCODE three codes off and QCODE two off, on opposite sides
    side = START_SIDE.get(corner, 1)
    start_f = fcode + side * F_OFFSET
    start_q = qcode - side * Q_OFFSET
    if not (0 <= start_f <= 127 and 0 <= start_q <= 127):
        raise BenchError(f"the start codes {start_f} and {start_q} fall outside 0 to 127")
    print(f"start_fcode = {start_f}")
    print(f"start_qcode = {start_q}")
    compile_controller(folder, start_f, start_q)
    result = transient(folder, vdd, vdd_digital)

    ac = held(folder, result["fcode"], result["qcode"])
    print(f"fcode_held = {result['fcode']}")
    print(f"qcode_held = {result['qcode']}")
    if result["lock_time"] is not None:
        print(f"lock_us = {result['lock_time'] * 1e6:.3f}")
    print(f"lp_f1_mv = {result['lp_f1'] * 1e3:.1f}")
    print(f"lp_f2_mv = {result['lp_f2'] * 1e3:.1f}")
    print(f"lock_cpu_min = {result['cpu_s'] / 60.0:.2f}")
    print(f"phase_f1_deg = {result['phase1']:.2f}")
    print(f"phase_f2_deg = {result['phase2']:.2f}")
    print(f"f0_transient_mhz = {result['f0_transient'] / 1e6:.4f}")
    print(f"q_transient = {result['q_transient']:.3f}")
    print(f"f0_ac_mhz = {ac['f0_hz'] / 1e6:.4f}")
    print(f"f0_transient_vs_ac_pct = {(result['f0_transient'] / ac['f0_hz'] - 1.0) * 100.0:.3f}")
    print(f"updates = {result['updates']}")
    print(f"f0_error_pct = {(ac['f0_hz'] / F0 - 1.0) * 100.0:.3f}")
    print(f"q = {ac['q']:.3f}")
    print(f"gain_db = {ac['gain_db']:.3f}")
    print(f"power_mw = {result['power_w'] * 1e3:.3f}")

    if abs(result["fcode"] - start_f) < MOVED:
        raise BenchError(f"FCODE held {result['fcode']}, less than {MOVED} codes from its start {start_f}: "
                         "the loop did not move")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
