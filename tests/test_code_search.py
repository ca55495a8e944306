"""The lock-code search of code_search.inc against the step-by-step walk of lock_search.inc on a behavioural biquad."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set ngbehavior=hsa\nset norefvalue\nset numdgt=10\nset num_threads=1\n"


def search(tmp_path, include, centre, qcentre):
    folder = tmp_path / include.replace(".", "_")
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name in ("codes.inc", "lock_search.inc", "code_search.inc"):
        shutil.copy(ROOT / "benches" / name, folder)
    deck = (ROOT / "tests/cases/search_biquad.sp").read_text()
    deck = deck.replace("QCENTRE", str(qcentre)).replace("CENTRE", str(centre)).replace("SEARCH", include)
    (folder / "search.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=300, env={**os.environ, "HOME": str(folder)})
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"^search_(locked|fcode|qcode) = (-?\d+)", run.stdout, re.MULTILINE))
    assert set(found) == {"locked", "fcode", "qcode"}, run.stdout
    steps = len(re.findall(r"^search fcode", run.stdout, re.MULTILINE))
    undone = len(re.findall(r"^search jump undone", run.stdout, re.MULTILINE))
    return (int(found["locked"]), int(found["fcode"]), int(found["qcode"])), steps, undone


# lock below and above 64, Q codes both ways, the coarse segment above 111, and a search that runs off the range
@pytest.mark.parametrize("centre, qcentre", [(10, 30), (40, 90), (70, 64), (85, 30), (100, 30), (100, 90),
                                             (140, 64)])
def test_same_codes_in_fewer_runs(tmp_path, centre, qcentre):
    step_by_step, steps, _ = search(tmp_path, "lock_search.inc", centre, qcentre)
    strided, strided_steps, undone = search(tmp_path, "code_search.inc", centre, qcentre)
    assert strided == step_by_step
    assert strided_steps < steps
    if (centre, qcentre) == (100, 30):
        assert undone > 0


def test_locks_on_the_known_codes(tmp_path):
    codes, _, _ = search(tmp_path, "code_search.inc", 70, 30)
    assert codes == (1, 88, 51)
