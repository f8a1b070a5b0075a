import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import fold_extracted  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_known_answer(tmp_path):
    output = tmp_path / "folded.spice"
    subprocess.run([sys.executable, "scripts/fold_extracted.py", "tests/cases/fold_fingers.spice",
                    "--output", output], cwd=ROOT, check=True, capture_output=True)
    assert output.read_text() == (CASES / "fold_fingers_folded.spice").read_text()


def test_swapped_finger_keeps_the_totals():
    # X2 has its drain on s: its 3p of source-side junction lands on the group's drain
    text, fingers, devices = fold_extracted.fold((CASES / "fold_fingers.spice").read_text())
    assert (fingers, devices) == (5, 3)
    first = next(line for line in text.split("\n") if line.startswith("X0 "))
    values = dict(word.split("=") for word in first.split()[6:])
    count = int(values["m"])
    assert count * float(values["ad"]) == pytest.approx(6e-12)
    assert count * float(values["as"]) == pytest.approx(3e-12)
    assert count * float(values["pd"]) == pytest.approx(36e-6)


@pytest.mark.parametrize("line", [
    "X9 d g s b sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u m=2",
    "X9 d g s b sg13_lv_nmos ad=1p pd=6u as=1p w=10u l=1u",
    "X9 d g s b sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u junk",
    "X9 d g s b sg13_lv_nmos ad=1q pd=6u as=1p ps=6u w=10u l=1u",
])
def test_unreadable_devices_fail(tmp_path, line):
    netlist = tmp_path / "bad.spice"
    netlist.write_text((CASES / "fold_fingers.spice").read_text().replace(".ends", line + "\n.ends"))
    run = subprocess.run([sys.executable, str(ROOT / "scripts/fold_extracted.py"), netlist,
                          "--output", tmp_path / "out.spice"], capture_output=True, text=True)
    assert run.returncode == 1 and "fold_extracted:" in run.stderr
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_devices_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt empty a b\nC1 a b 1f\n.ends\n")
    run = subprocess.run([sys.executable, str(ROOT / "scripts/fold_extracted.py"), netlist,
                          "--output", tmp_path / "out.spice"], capture_output=True, text=True)
    assert run.returncode == 1
