import copy
import math

import numpy as np
import pytest

from lulvga import model, model_bench

# hand values of the plan: L0 = 2 mS x 10 kohm x 0.85 = 17, tau = 1 Mohm x 5 pF x 101
HAND = dict(r1=10e3, abuf=0.85, gm=2e-3, r_sense=1e6, r_bypass=20e3, c1=5e-12, cx=0.0,
            miller_high=100.0, miller_low=1.1, y_swing=1.1, miller_pole_high=150e3, miller_pole_low=50e6)


def ideal_taps(count, first_db, abuf=0.85, r1=10e3):
    return {tap: abuf * 2 * r1 * 10 ** (-(first_db * tap) / 20) for tap in range(count)}


def record(**changes):
    stage = {**HAND, "cx": 1e-12, "r2": {str(tap): value for tap, value in ideal_taps(22, 1).items()}}
    coarse = {**HAND, "cx": 1e-12, "r2": {str(tap): value for tap, value in ideal_taps(2, 21).items()}}
    data = {"temperature": 27.0, "fast_cycles": 4, "restore_coarse_cycles": 100, "restore_fine_cycles": 160,
            "stages": {"coarse": coarse, "fine": stage},
            "noise": {"frequency": [1e4, 1e6, 1e7], "opamp": [5e-9] * 3, "coarse_loop": [10e-9] * 3,
                      "fine_loop": [10e-9] * 3}}
    for key, value in changes.items():
        data["stages"]["fine"][key] = value
    return data


def test_stage_corner_from_hand_values():
    stage = model.Stage(r2={0: 17e3}, **HAND)
    assert stage.loop_gain() == pytest.approx(17.0)
    assert stage.corner() == pytest.approx(18 / (2 * math.pi * 1e6 * 5e-12 * 101), rel=1e-9)
    assert stage.corner() == pytest.approx(5673, rel=1e-3)
    # the restore window: R_bypass in place of R
    assert stage.corner("restore") == pytest.approx(stage.corner() * 50, rel=1e-9)


def test_channel_corner_of_two_equal_stages():
    channel = model.from_dict(record())
    single = channel.coarse.corner()
    # two equal shelves: the channel's magnitude is one stage's squared,
    # (1 + y^2)/((1 + L0)^2 + y^2) with y = f(1 + L0)/corner
    loop = channel.coarse.loop_gain()
    frequency = np.geomspace(100, 1e5, 200001)

    def shape(f):
        y = f / single * (1 + loop)
        return (1 + y ** 2) / ((1 + loop) ** 2 + y ** 2)

    expected = frequency[np.argmin(np.abs(shape(frequency) / shape(1e6) - 10 ** (-3 / 20)))]
    assert channel.hpf_corner(0) == pytest.approx(expected, rel=1e-3)
    assert channel.hpf_corner(0) == pytest.approx(single * 1.554, rel=0.01)


def test_gain_follows_the_taps():
    channel = model.from_dict(record())
    for code in (0, 1, 20, 21, 35, 42, 63):
        assert channel.gain_db(code) == pytest.approx(min(code, 42), abs=0.01)


def test_taps_decode_as_the_sequencer():
    assert model.taps(0) == (0, 0)
    assert model.taps(20) == (0, 20)
    assert model.taps(21) == (1, 0)
    assert model.taps(42) == (1, 21)
    assert model.taps(63) == (1, 21)
    with pytest.raises(ValueError):
        model.taps(64)


def test_low_gain_multiplies_x():
    # no loop and no current through R: the charge on X stays while Y falls to the low gain
    stage = model.Stage(r2={0: 17e3}, **{**HAND, "gm": 0.0, "r_sense": 1e18, "cx": 1e-12})
    x = 1e-3
    charge, miller = (1e-12 + 5e-12) * x + 5e-12 * 100 * x, 100 * x
    for _ in range(2000):
        charge, miller, out = stage.advance(charge, miller, 0.0, 1.0, "low", 1e-9)
    ratio = (1e-12 + 5e-12 * 101) / (1e-12 + 5e-12 * 2.1)
    assert (charge - 5e-12 * miller) / 6e-12 == pytest.approx(x * ratio, rel=1e-6)
    assert miller == pytest.approx(1.1 * x * ratio, rel=1e-6)


def test_loop_settles_to_its_operating_point_through_a_clipped_y():
    # 0.5 V at the stage input puts X far beyond the Miller range at first
    stage = model.Stage(r2={0: 17e3}, **HAND)
    charge, miller = 0.0, 0.0
    for _ in range(20000):
        charge, miller, out = stage.advance(charge, miller, 0.5, 1.0, "track", 1e-7)
    assert out == pytest.approx(0.5 / 18, rel=1e-4)
    assert miller == pytest.approx(1.1)


def test_settling_converges_to_the_new_point():
    channel = model.from_dict(record())
    times, trace, final = channel.settle(np.array([5, 35]), np.array([35, 5]), 20e-3, step=5e-9, span=300e-6)
    # operating point: each stage divides its DC gain by 1 + L0
    gain = 10 ** (5 / 20) / 18 / 18
    assert final[1] == pytest.approx(20e-3 * gain, rel=1e-3)
    assert trace[-1] == pytest.approx(final, abs=1e-3)
    # the old point holds until the sequencer switches, then the output leaves the band
    assert trace[0][0] == pytest.approx(final[1], rel=1e-6)
    assert np.max(np.abs(trace[:, 0] - final[0])) > 10e-3


def test_settling_time_orders_unequal_pairs():
    channel = model.from_dict(record())
    times = channel.settling_time(np.array([5, 35, 10]), np.array([35, 5, 10]), 20e-3)
    assert times[2] == 0.0
    assert times[0] > 0 and times[1] > 0
    assert times[0] != times[1]


def test_each_stage_restores_for_its_own_window(monkeypatch):
    # a fine-only change runs both stages' windows; the mode of every step is recorded per stage
    channel = model.from_dict(record())
    modes = {"coarse": [], "fine": []}
    advance = model.Stage.advance

    def recorded(stage, charge, miller, signal, gain, mode, step):
        modes["coarse" if stage is channel.coarse else "fine"].append(mode)
        return advance(stage, charge, miller, signal, gain, mode, step)

    monkeypatch.setattr(model.Stage, "advance", recorded)
    step = 5e-9
    channel.settle(np.array([5]), np.array([6]), 20e-3, step=step, span=12e-6)
    for name, cycles in (("coarse", 100), ("fine", 160)):
        assert modes[name].count("low") * step == pytest.approx(4 / model.CLOCK_HZ, abs=1.5 * step)
        assert modes[name].count("restore") * step == pytest.approx(cycles / model.CLOCK_HZ, abs=1.5 * step)


def test_missing_restore_window_fails():
    data = record()
    del data["restore_fine_cycles"]
    with pytest.raises(ValueError):
        model.from_dict(data)


def test_noise_of_one_resistor():
    data = record()
    channel = model.from_dict(data)
    stage = channel.fine
    kt4 = 4 * model.BOLTZMANN * 300.15
    r2 = stage.r2[0]
    expected = math.sqrt(2 * 25e-18 + kt4 * r2 + kt4 * 2 * 10e3 * (r2 / 20e3) ** 2 + (10e-9 * 2e-3 * r2 / 2) ** 2)
    assert stage.r2[0] == pytest.approx(17e3)
    assert channel.stage_noise(stage, 0, channel.fine_loop_noise, 1e6) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("change", [{"gm": None}, {"gm": "abc"}, {"gm": -2e-3}, {"gm": float("nan")},
                                    {"surplus": 1.0}, {"r2": {"22": 1e3}}, {"r2": {}}])
def test_bad_parameter_fails(change):
    data = record()
    key, value = next(iter(change.items()))
    if value is None:
        del data["stages"]["fine"][key]
    else:
        data["stages"]["fine"][key] = value
    with pytest.raises(ValueError):
        model.from_dict(data)


def test_missing_noise_fails():
    data = copy.deepcopy(record())
    del data["noise"]["opamp"]
    with pytest.raises(ValueError):
        model.from_dict(data)
    data = copy.deepcopy(record())
    data["noise"]["opamp"] = [5e-9, 5e-9]
    with pytest.raises(ValueError):
        model.from_dict(data)


def test_windows_come_from_the_rtl():
    fast, restore_coarse, restore_fine = model_bench.windows()
    assert 1 <= fast < restore_coarse < restore_fine


def test_printed_value_must_be_a_number():
    assert model_bench.printed("gm                  =  -1.778159e-03\n", "gm", "run") == pytest.approx(-1.778159e-03)
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("gm = nan\n", "gm", "run")
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("gm = failed\n", "gm", "run")
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("r_track = 1e6\n", "gm", "run")
