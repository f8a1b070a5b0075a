"""Behavioural model of the lulvga channel: gain, offset loops, sequencer windows and noise.

Each stage is a V-I core: the input sits across the selected R2, its current flows into the load
R1 and the buffer follows the core node, so the stage gain is Abuf·2R1/R2. The offset loop senses
the stage output through R into X, whose capacitance is C1 multiplied by the Miller gain, and its
Gm pair injects Gm·X back into the core nodes. Every parameter comes from a block bench at the
corner (lulvga.model_bench); the channel bench's transistor runs are what it is compared with.
"""

import dataclasses
import json
import math

import numpy as np
from scipy import integrate, optimize

BOLTZMANN = 1.380649e-23
CODE_MAX = 42
COARSE_DB = 21
PASSBAND_HZ = 1e6
CLOCK_HZ = 20e6
SEQUENCER_LATENCY = 1.5

STAGE_KEYS = ("r1", "abuf", "gm", "r_sense", "r_bypass", "c1", "cx", "miller_high", "miller_low", "y_swing",
              "miller_pole_high", "miller_pole_low")
MODES = ("track", "low", "restore")


@dataclasses.dataclass(frozen=True)
class Stage:
    """One gain stage and its offset loop, in differential quantities per side.

    r2 maps a tap (coarse 0 or 1, fine 0 to 21) to the differential resistance between its taps.
    gm is the change of (core+ current - core- current) per volt of differential X.
    """
    r1: float
    abuf: float
    gm: float
    r_sense: float
    r_bypass: float
    c1: float
    cx: float
    miller_high: float
    miller_low: float
    y_swing: float
    miller_pole_high: float
    miller_pole_low: float
    r2: dict

    def gain(self, tap):
        """Stage gain from the R2 taps, R1 and the buffer: Abuf·2R1/R2."""
        return self.abuf * 2 * self.r1 / self.r2[tap]

    def loop_gain(self):
        """DC gain around the offset loop, L0 = Gm·R1·Abuf."""
        return self.gm * self.r1 * self.abuf

    def x_capacitance(self, mode):
        """X's differential capacitance per side: Cx + C1·(1 + A), A the Miller gain of the mode."""
        miller = self.miller_low if mode == "low" else self.miller_high
        return self.cx + self.c1 * (1 + miller)

    def x_resistance(self, mode):
        """R alone while tracking, R with its bypass in the restore window."""
        return self.r_bypass if mode == "restore" else self.r_sense

    def corner(self, mode="track"):
        """Stage high-pass corner (1 + L0)/(2π·R·C), the pole of the closed offset loop."""
        return (1 + self.loop_gain()) / (2 * math.pi * self.x_resistance(mode) * self.x_capacitance(mode))

    def advance(self, charge, miller, signal, gain, mode, step):
        """One time step of the offset loop; returns (charge, Miller output, stage output).

        X carries the charge Q = Cx·X + C1·(X + Y), which moves through R (R_bypass while
        restoring) at (out - X)/R with out = G·in - L0·X. Y follows A·X, clipped at ±y_swing,
        through the Miller amplifier's closed-loop pole of the mode. Through C1, Y feeds back on X
        with a gain near A, so the step is taken implicitly in Q, X and Y together. A gain change
        thus moves X as Y moves, and the charge stays.
        """
        plain = self.cx + self.c1
        resistance = self.x_resistance(mode)
        drive = 1 + self.loop_gain()
        miller_gain, pole = ((self.miller_low, self.miller_pole_low) if mode == "low"
                             else (self.miller_high, self.miller_pole_high))
        keep = math.exp(-2 * math.pi * pole * step)
        known = charge + step * gain * signal / resistance
        settled = plain + step * drive / resistance

        # Y linear, then Y held at its clip where A·X falls outside it
        x = (known - self.c1 * keep * miller) / (settled + self.c1 * (1 - keep) * miller_gain)
        clipped = np.abs(miller_gain * x) > self.y_swing
        limit = np.sign(x) * self.y_swing
        x = np.where(clipped, (known - self.c1 * (keep * miller + (1 - keep) * limit)) / settled, x)
        miller = keep * miller + (1 - keep) * np.where(clipped, limit, miller_gain * x)
        charge = plain * x + self.c1 * miller
        return charge, miller, gain * signal - self.loop_gain() * x

    def response(self, tap, frequency):
        """out/in = G·(1 + sτ)/(1 + L0 + sτ), τ = R·(Cx + C1·(1 + A)) while tracking."""
        s_tau = 2j * np.pi * np.asarray(frequency, dtype=float) * self.r_sense * self.x_capacitance("track")
        return self.gain(tap) * (1 + s_tau) / (1 + self.loop_gain() + s_tau)


def taps(code):
    """(coarse tap, fine tap) for a 6-bit code, as the sequencer decodes it; codes above 42 act as 42."""
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is not a 6-bit value")
    setting = min(code, CODE_MAX)
    coarse = int(setting >= COARSE_DB)
    return coarse, setting - COARSE_DB * coarse


@dataclasses.dataclass(frozen=True)
class Channel:
    coarse: Stage
    fine: Stage
    temperature: float
    noise_frequency: np.ndarray
    opamp_noise: np.ndarray
    coarse_loop_noise: np.ndarray
    fine_loop_noise: np.ndarray
    fast_cycles: int
    restore_coarse_cycles: int
    restore_fine_cycles: int

    def stages(self, code):
        coarse_tap, fine_tap = taps(code)
        return ((self.coarse, coarse_tap, self.coarse_loop_noise), (self.fine, fine_tap, self.fine_loop_noise))

    # gain and response

    def response(self, code, frequency):
        result = 1.0
        for stage, tap, _ in self.stages(code):
            result = result * stage.response(tap, frequency)
        return result

    def gain_db(self, code):
        """Passband gain, at 1 MHz as the channel bench reads it."""
        return 20 * math.log10(abs(self.response(code, PASSBAND_HZ)))

    def hpf_corner(self, code):
        """Frequency at which the response is 3 dB under its 1 MHz value."""
        passband = abs(self.response(code, PASSBAND_HZ))
        target = passband * 10 ** (-3 / 20)
        return optimize.brentq(lambda f: abs(self.response(code, f)) - target, 1.0, PASSBAND_HZ, xtol=1e-3)

    # noise

    def stage_noise(self, stage, tap, loop_noise, frequency):
        """Input-referred noise density of one stage, V/rtHz.

        The two V-I op-amps' input noise and R2's thermal noise sit in series with the input. R1's
        thermal noise and the loop's injected current (X-referred noise times Gm) reach the core
        node, and return to the input through the V-I transconductance 2/R2.
        """
        kt4 = 4 * BOLTZMANN * (self.temperature + 273.15)
        r2 = stage.r2[tap]
        opamps = 2 * np.interp(np.log(frequency), np.log(self.noise_frequency), self.opamp_noise) ** 2
        loop = np.interp(np.log(frequency), np.log(self.noise_frequency), loop_noise) * stage.gm * r2 / 2
        r1_thermal = kt4 * 2 * stage.r1 * (r2 / (2 * stage.r1)) ** 2
        return np.sqrt(opamps + kt4 * r2 + r1_thermal + loop ** 2)

    def input_noise(self, code, frequency):
        """Channel input-referred noise density: the fine stage's noise divided by the coarse gain."""
        (coarse, coarse_tap, coarse_loop), (fine, fine_tap, fine_loop) = self.stages(code)
        first = self.stage_noise(coarse, coarse_tap, coarse_loop, frequency)
        second = self.stage_noise(fine, fine_tap, fine_loop, frequency) / coarse.gain(coarse_tap)
        return np.sqrt(first ** 2 + second ** 2)

    def integrated_noise(self, code, low=10e3, high=10e6, points=400):
        """RMS input noise between low and high, integrated on a log grid."""
        frequency = np.geomspace(low, high, points)
        density = self.input_noise(code, frequency)
        return math.sqrt(integrate.trapezoid(density ** 2, frequency))

    # settling

    def settle(self, first, second, offset, step=1e-9, span=20e-6):
        """Output offset after a code change from the converged point, as the sequencer runs it.

        first and second are arrays of codes (one pair each). Returns (time, output, final): the
        differential output against time, and the operating point at the second code. Each stage
        keeps the charge on X and its Miller output as states (Stage.advance). Any change of the
        setting runs both stages' windows, each stage's restore with its own length. Stage outputs
        are not clipped, so the excursion in the low-gain window reads larger than on transistors.
        """
        first, second = np.atleast_1d(first), np.atleast_1d(second)
        # the code is taken on the next rising edge and the switches change on the one after
        latency = SEQUENCER_LATENCY / CLOCK_HZ
        fast = latency + self.fast_cycles / CLOCK_HZ
        restore_ends = (fast + self.restore_coarse_cycles / CLOCK_HZ, fast + self.restore_fine_cycles / CLOCK_HZ)
        changed = np.minimum(first, CODE_MAX) != np.minimum(second, CODE_MAX)
        stages = (self.coarse, self.fine)
        gains = [[np.array([stage.gain(taps(code)[index]) for code in codes]) for codes in (first, second)]
                 for index, stage in enumerate(stages)]

        # converged point at the first code: X equals the stage output
        states, signal = [], offset
        for stage, gain in zip(stages, gains):
            signal = gain[0] * signal / (1 + stage.loop_gain())
            miller = np.clip(stage.miller_high * signal, -stage.y_swing, stage.y_swing)
            states.append(((stage.cx + stage.c1) * signal + stage.c1 * miller, miller))
        final = offset
        for stage, gain in zip(stages, gains):
            final = gain[1] * final / (1 + stage.loop_gain())

        times = np.arange(0, span + step / 2, step)
        trace = np.empty((times.size, first.size))
        for index, now in enumerate(times):
            signal = offset
            for number, (stage, gain) in enumerate(zip(stages, gains)):
                mode = ("track" if now < latency else "low" if now < fast else
                        "restore" if now < restore_ends[number] else "track")
                charge, miller = states[number]
                stage_gain = gain[1] if now >= latency else gain[0]
                moved = stage.advance(charge, miller, signal, stage_gain, mode, step)
                if mode != "track":
                    # a pair whose code stays keeps tracking through the windows
                    track = stage.advance(charge, miller, signal, stage_gain, "track", step)
                    moved = (np.where(changed, new, old) for new, old in zip(moved, track))
                charge, miller, signal = moved
                states[number] = (charge, miller)
            trace[index] = signal
        return times, trace, final

    def settling_time(self, first, second, offset, tolerance=10e-3, **kwargs):
        """Time after the change at which the output last leaves the band about the new point;
        infinite for a pair still outside it at the end of the span."""
        times, trace, final = self.settle(first, second, offset, **kwargs)
        outside = np.abs(trace - final) >= tolerance
        last = np.where(outside.any(axis=0), times.size - 1 - np.argmax(outside[::-1], axis=0), -1)
        settled = np.where(last >= 0, times[np.minimum(last + 1, times.size - 1)], 0.0)
        return np.where(outside[-1], np.inf, settled)


# parameter file

def load(path):
    with open(path) as handle:
        return from_dict(json.load(handle))


def from_dict(data):
    """A Channel from the bench's parameter record; a missing, extra or non-positive value fails."""
    try:
        stages = {}
        for name, taps_expected in (("coarse", 2), ("fine", 22)):
            record = dict(data["stages"][name])
            r2 = {int(tap): float(value) for tap, value in record.pop("r2").items()}
            if not r2 or set(r2) - set(range(taps_expected)):
                raise ValueError(f"{name} stage has taps {sorted(r2)}")
            values = {key: float(record.pop(key)) for key in STAGE_KEYS}
            if record:
                raise ValueError(f"{name} stage has unknown parameters {sorted(record)}")
            for key, value in [*values.items(), *((f"r2[{tap}]", value) for tap, value in r2.items())]:
                if not math.isfinite(value) or value <= 0:
                    raise ValueError(f"{name} stage parameter {key} is {value}")
            stages[name] = Stage(r2=r2, **values)
        noise = data["noise"]
        arrays = {key: np.asarray(noise[key], dtype=float) for key in ("frequency", "opamp", "coarse_loop", "fine_loop")}
        sizes = {array.size for array in arrays.values()}
        if len(sizes) != 1 or sizes.pop() < 2 or not all(np.all(np.isfinite(a) & (a > 0)) for a in arrays.values()):
            raise ValueError("noise spectra are missing, unequal or not positive")
        return Channel(coarse=stages["coarse"], fine=stages["fine"], temperature=float(data["temperature"]),
                       noise_frequency=arrays["frequency"], opamp_noise=arrays["opamp"],
                       coarse_loop_noise=arrays["coarse_loop"], fine_loop_noise=arrays["fine_loop"],
                       fast_cycles=int(data["fast_cycles"]), restore_coarse_cycles=int(data["restore_coarse_cycles"]),
                       restore_fine_cycles=int(data["restore_fine_cycles"]))
    except (KeyError, TypeError) as problem:
        raise ValueError(f"parameter record is incomplete: {problem!r}") from problem
