#!/usr/bin/env python3
"""Tuning-mode transient at fixed codes, run once for each simulator setting, for judging a time-step
tolerance before the lock bench uses it. The codes are the corner's AC lock codes, tied to the macro's code
pins while the controller runs its windows, so every setting sees the same filter."""

import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import tune  # noqa: E402

# five settling windows and three updates; the last A and B windows are measured
STOP_S = (5 + 2 * 3) * tune.WINDOW_S + 0.2e-6

# the default first; the second repeats it with the step limit 2% smaller, which gives the spread that
# the measurement itself has
SETTINGS = {
    "default": [],
    "maxstep_0p49n": ["let max_step = 0.49e-9"],
    "xtrtol_2": ["option xtrtol=2"],
    "xtrtol_7": ["option xtrtol=7"],
}

# a tenth of the margins of the rows f0_transient_vs_ac (0.5%) and q_transient_vs_ac (1.5%)
F0_TOLERANCE_PCT, Q_TOLERANCE_PCT = 0.05, 0.15


def hold_run(folder, name, fcode, qcode, settings, vdd, vdd_digital):
    run = folder / name
    run.mkdir(exist_ok=True)
    for include in ("fixture.sp", "codes.inc"):
        (run / include).write_text((folder / include).read_text())
    (run / "code_bits.inc").write_text((folder / "codes.inc").read_text())
    tune.compile_controller(run, fcode, qcode)
    deck = tune.write_deck(run, "tune_tran.sp", "tran.cir", {"fcode": fcode, "qcode": qcode},
                           [f"let stop_time = {STOP_S}", "let stop_at_lock = 0", *tune.TRAN_STEP, *settings])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    tune.ngspice(run, deck, tune.HANG_MINUTES)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = tune.analyse_transient(run, vdd, vdd_digital)
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def main():
    folder = Path(tune.environment("SIGNOFF_DIR"))
    corner = tune.environment("SIGNOFF_CORNER")
    vdd = float(tune.environment("SIGNOFF_VDD"))
    vdd_digital = float(tune.environment("SIGNOFF_VDD_DIGITAL"))
    for name in ("fixture.sp", "codes.inc", "code_search.inc"):
        (folder / name).write_text((tune.ROOT / "benches" / name).read_text())

    fcode, qcode, _, _, _ = tune.search(folder, corner)
    print(f"hold_fcode = {fcode}")
    print(f"hold_qcode = {qcode}")

    reference = None
    for name, settings in SETTINGS.items():
        result = hold_run(folder, name, fcode, qcode, settings, vdd, vdd_digital)
        print(f"{name}_f0_transient_mhz = {result['f0_transient'] / 1e6:.4f}")
        print(f"{name}_q_transient = {result['q_transient']:.4f}")
        print(f"{name}_phase_f1_deg = {result['phase1']:.3f}")
        print(f"{name}_phase_f2_deg = {result['phase2']:.3f}")
        print(f"{name}_cpu_min = {result['cpu_s'] / 60.0:.2f}")
        if reference is None:
            reference = result
            continue
        f0_move = (result["f0_transient"] / reference["f0_transient"] - 1.0) * 100.0
        q_move = (result["q_transient"] / reference["q_transient"] - 1.0) * 100.0
        print(f"{name}_f0_move_pct = {f0_move:.3f}")
        print(f"{name}_q_move_pct = {q_move:.3f}")
        print(f"{name}_within = {int(abs(f0_move) <= F0_TOLERANCE_PCT and abs(q_move) <= Q_TOLERANCE_PCT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tune.BenchError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"lock_hold: {error}", file=sys.stderr)
        sys.exit(1)
