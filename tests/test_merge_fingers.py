# -----------------------------------------------------------------------------
# test_merge_fingers.py    parallel fingers merged from an extraction
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def merge(tmp_path, extracted, *schematics):
    out = tmp_path / "merged.spice"
    run = subprocess.run([sys.executable, "scripts/merge_fingers.py", str(extracted), str(out),
                          *[str(path) for path in schematics]],
                         cwd=ROOT, capture_output=True, text=True)
    return run, out


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line[:1].lower() == "x":
            tokens = line.split()
            found[tokens[0]] = (tokens[1:5], dict(token.split("=") for token in tokens if "=" in token))
    return found


def test_fingers_become_one_device_with_m_and_mult(tmp_path):
    run, out = merge(tmp_path, CASES / "merge_extracted.spice", CASES / "merge_schematic.spice")
    assert run.returncode == 0, run.stderr
    merged = devices(out)
    nets, parameters = merged["xpair"]
    assert nets == ["in", "g", "mid", "vss"]
    assert (parameters["w"], parameters["l"], parameters["m"], parameters["mult"]) == ("4", "1", "3", "3")
    assert "nf" not in parameters


def test_areas_follow_the_nets_in_either_direction(tmp_path):
    _, out = merge(tmp_path, CASES / "merge_extracted.spice", CASES / "merge_schematic.spice")
    _, parameters = devices(out)["xpair"]
    # drain side is in: 1.0 + 0.5 + 0.5 over three fingers, source side mid: 0.5 + 0.5 + 1.0
    assert float(parameters["ad"]) == pytest.approx(2.0 / 3)
    assert float(parameters["as"]) == pytest.approx(2.0 / 3)
    assert float(parameters["pd"]) == pytest.approx(12.0 / 3)


def test_dummies_leave_and_the_rest_stays(tmp_path):
    _, out = merge(tmp_path, CASES / "merge_extracted.spice", CASES / "merge_schematic.spice")
    text = out.read_text()
    merged = devices(out)
    assert set(merged) == {"xpair", "xload", "X5"}
    assert "m" not in merged["xload"][1]
    assert "C0 mid vss 1.5f" in text and "C1 in g 0.2f" in text


def test_unknown_schematic_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt nothing a b\nr1 a b 1k\n.ends\n")
    run, out = merge(tmp_path, CASES / "merge_extracted.spice", other)
    assert run.returncode != 0 and not out.exists()


def test_garbled_and_missing_netlists_fail(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("+ w=4\n.subckt cell in out g vdd vss\n.ends\n")
    run, _ = merge(tmp_path, garbled, CASES / "merge_schematic.spice")
    assert run.returncode != 0
    run, _ = merge(tmp_path, tmp_path / "absent.spice", CASES / "merge_schematic.spice")
    assert run.returncode != 0


def test_finger_with_multiplier_already_fails(tmp_path):
    folded = tmp_path / "folded.spice"
    folded.write_text(".subckt cell in out g vdd vss\n"
                      "X0 in g mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=3\n.ends\n")
    run, _ = merge(tmp_path, folded, CASES / "merge_schematic.spice")
    assert run.returncode != 0
