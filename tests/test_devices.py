"""Every kit device in circuits/ must be one of the four that the design may use."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

ALLOWED = {"nfet_01v8", "pfet_01v8", "res_high_po", "cap_mim_m3_1"}
KIT_DEVICE = re.compile(r"\bsky130_fd_pr__(\w+)", re.IGNORECASE)


class DeviceError(Exception):
    pass


def kit_devices(path):
    """(line number, device) for every kit device named outside a comment."""
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DeviceError(f"{path}: cannot be read ({error})") from error
    if not text.strip():
        raise DeviceError(f"{path}: empty")

    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        # SPICE comments: whole lines from '*', inline from ';' or ' $'
        if line.lstrip().startswith("*"):
            continue
        line = re.split(r";|\s\$", line)[0]
        found += [(number, match.group(1).lower()) for match in KIT_DEVICE.finditer(line)]
    return found


def check_tree(root):
    """Lines naming a device outside ALLOWED, as 'file:line: device'. Fails on a tree with no device."""
    files = sorted(path for path in Path(root).rglob("*") if path.is_file())
    if not files:
        raise DeviceError(f"{root}: no files")

    problems = []
    total = 0
    for path in files:
        devices = kit_devices(path)
        total += len(devices)
        problems += [f"{path.relative_to(root)}:{number}: sky130_fd_pr__{device}"
                     for number, device in devices if device not in ALLOWED]
    if total == 0:
        raise DeviceError(f"{root}: no kit device in {len(files)} files")
    return problems


def test_circuits_hold_only_allowed_devices():
    problems = check_tree(ROOT / "circuits")
    assert not problems, "devices outside the allowed set:\n" + "\n".join("circuits/" + line for line in problems)


def test_wrong_devices_are_named(tmp_path):
    (tmp_path / "devices_wrong.spice").write_text((CASES / "devices_wrong.spice").read_text())
    assert check_tree(tmp_path) == [
        "devices_wrong.spice:5: sky130_fd_pr__pfet_01v8_lvt",
        "devices_wrong.spice:8: sky130_fd_pr__cap_mim_m3_2",
    ]


def test_device_case_does_not_hide_it(tmp_path):
    (tmp_path / "upper.spice").write_text(
        "XP1 A B VDDA VDDA SKY130_FD_PR__PFET_01V8_LVT W=1 L=0.35\n"
        "XN1 A B VSS VSS SKY130_FD_PR__NFET_01V8 W=1 L=0.15\n")
    assert check_tree(tmp_path) == ["upper.spice:1: sky130_fd_pr__pfet_01v8_lvt"]


def test_nested_file_is_read(tmp_path):
    (tmp_path / "top.spice").write_text("xn1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "deep.spice").write_text("xp1 a b 1 1 sky130_fd_pr__pfet_01v8_hvt w=1 l=1\n")
    assert check_tree(tmp_path) == ["sub/deep.spice:1: sky130_fd_pr__pfet_01v8_hvt"]


def test_empty_tree_fails(tmp_path):
    with pytest.raises(DeviceError, match="no files"):
        check_tree(tmp_path)


def test_tree_without_devices_fails(tmp_path):
    (tmp_path / "top.spice").write_text("* only a comment: sky130_fd_pr__nfet_01v8\n.end\n")
    with pytest.raises(DeviceError, match="no kit device"):
        check_tree(tmp_path)


def test_empty_file_fails(tmp_path):
    (tmp_path / "top.spice").write_text("xn1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    (tmp_path / "blank.spice").write_text("\n")
    with pytest.raises(DeviceError, match="empty"):
        check_tree(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "top.spice").write_bytes(b"xn1 a b 0 0 sky130_fd_pr__nfet_01v8\n\xff\xfe\x00garbled")
    with pytest.raises(DeviceError, match="cannot be read"):
        check_tree(tmp_path)
