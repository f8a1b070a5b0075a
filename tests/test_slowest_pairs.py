import sys

import numpy as np
import pytest

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1] / "scripts"))
import slowest_pairs  # noqa: E402


def write(path, times):
    np.savetxt(path, times, fmt="%.4f", delimiter=",", header="settling time in us")
    return path


def test_slowest_pairs_in_order_and_unsettled_first(tmp_path):
    times = np.ones((43, 43))
    times[20, 42] = 3.3
    times[5, 35] = 4.0
    times[42, 0] = np.inf
    times[7, 7] = 99.0  # the diagonal is no step
    assert slowest_pairs.slowest(write(tmp_path / "s.csv", times), 3) == [(42, 0), (5, 35), (20, 42)]


@pytest.mark.parametrize("shape", [(42, 43), (43, 42)])
def test_wrong_size_fails(tmp_path, shape):
    with pytest.raises(ValueError):
        slowest_pairs.slowest(write(tmp_path / "s.csv", np.ones(shape)), 3)


def test_missing_records_exit_non_zero(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        slowest_pairs.main([str(tmp_path)])
    assert exit_info.value.code == 1
