import pathlib
import subprocess

import pytest

from lulvga import decode
from scripts import switch_levels

ROOT = pathlib.Path(__file__).resolve().parents[1]
LINES = [*decode.levels(0), *decode.LOOP_LINES]


def test_committed_file_is_current():
    assert (ROOT / "benches" / "switch_levels.spice").read_text() == switch_levels.deck_text()


def test_loop_lines_hold_both_stages_low():
    assert decode.LOOP_LINES == ("miller_low_c", "loop_bypass_c", "miller_low_f", "loop_bypass_f")
    assert switch_levels.deck_text().splitlines()[-4:] == [f"v{line} {line} 0 0" for line in decode.LOOP_LINES]


def test_levels_follow_code_in_ngspice(tmp_path):
    (tmp_path / "switch_levels.spice").write_text(switch_levels.deck_text())
    report = " ".join(f"$&v({line})" for line in LINES)
    (tmp_path / "levels.cir").write_text(f"""switch levels over every code
.param vdd=1.2
.param code=0
.include switch_levels.spice
.control
let code = 0
while code < 64
  alterparam code = $&code
  reset
  op
  echo "levels $&code {report}"
  let code = code + 1
end
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "levels.cir"], cwd=tmp_path, capture_output=True, text=True, check=True)
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("levels ")]
    assert [int(row[0]) for row in rows] == list(range(64))
    for row in rows:
        code, volts = int(row[0]), [float(value) for value in row[1:]]
        expected = {**decode.levels(code), **dict.fromkeys(decode.LOOP_LINES, 0)}
        assert dict(zip(LINES, volts)) == pytest.approx({line: 1.2 * bit for line, bit in expected.items()}), code


def test_decode_table_edges():
    assert decode.switches(0) == (0, 0)
    assert decode.switches(20) == (0, 20)
    assert decode.switches(21) == (1, 0)
    assert decode.switches(42) == (1, 21)
    assert decode.switches(63) == (1, 21)
    with pytest.raises(ValueError):
        decode.switches(64)
    for code in range(64):
        assert sum(bit for line, bit in decode.levels(code).items() if line.startswith("fine_sel")) == 1
