"""Settling time, end drift and start error of each step of the settling bench."""

import argparse
import sys

import numpy as np

from lulvga import wrdata


def settling_time(time, error, start, end, tolerance):
    """Last time in [start, end] at which |error| >= tolerance, less start; 0 if it never leaves the band.

    The crossing back into the band is interpolated. Raises ValueError if the error is still outside
    the band at end.
    """
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    e = np.abs(np.concatenate([[np.interp(start, time, error)], error[inside], [np.interp(end, time, error)]]))
    outside = np.flatnonzero(e >= tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise ValueError(f"still {e[-1]:.4g} off at {end:.4g} s, outside the {tolerance:.4g} band")
    crossing = t[last] + (t[last + 1] - t[last]) * (e[last] - tolerance) / (e[last] - e[last + 1])
    return crossing - start


def judge(time, output, step, tolerance, min_window, drift_span):
    """Figures of one step: settling time and end error against the new operating point, the drift
    over the window's last drift_span, and the output's distance from the old operating point just
    before the step. Times in seconds, voltages in volts."""
    slack = 1e-9 * (time[-1] - time[0])
    if step.end - step.start < min_window - slack:
        raise ValueError(f"window {step.end - step.start:.4g} s is shorter than {min_window:.4g} s")
    if step.start < time[0] + slack or step.end > time[-1] + slack:
        raise ValueError(f"data from {time[0]:.4g} to {time[-1]:.4g} s does not cover the step at {step.start:.4g} s "
                         f"and its window to {step.end:.4g} s")
    if not 0 < drift_span < step.end - step.start:
        raise ValueError(f"drift span {drift_span:.4g} s does not fit the window")

    error = output - step.target
    return {
        "settle": settling_time(time, error, step.start, step.end, tolerance),
        "end_error": np.interp(step.end, time, error),
        "drift": np.interp(step.end, time, output) - np.interp(step.end - drift_span, time, output),
        "start_error": np.interp(step.start, time, output) - step.before,
    }


class Step:
    """NAME=FILE:T_STEP:T_END:BEFORE_V:TARGET_V, the output's operating points at the old and new code."""

    def __init__(self, text):
        try:
            self.name, rest = text.split("=", 1)
            self.file, *numbers = rest.split(":")
            self.start, self.end, self.before, self.target = (float(number) for number in numbers)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not NAME=FILE:T_STEP:T_END:BEFORE_V:TARGET_V") from None
        if not self.name.isidentifier() or not np.isfinite([self.start, self.end, self.before, self.target]).all():
            raise argparse.ArgumentTypeError(f"{text!r} is not NAME=FILE:T_STEP:T_END:BEFORE_V:TARGET_V")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=Step, action="append", required=True,
                        metavar="NAME=FILE:T_STEP:T_END:BEFORE_V:TARGET_V",
                        help="a wrdata file of the differential output, one vector")
    parser.add_argument("--tol", type=float, required=True, help="error band in V")
    parser.add_argument("--min-window", type=float, required=True, help="shortest judged window in s")
    parser.add_argument("--drift-span", type=float, required=True, help="end part of the window for the drift, in s")
    parser.add_argument("--start-tol", type=float, required=True,
                        help="largest distance in V from the old operating point just before the step")
    args = parser.parse_args(argv)

    figures = {}
    try:
        if len({step.name for step in args.step}) != len(args.step):
            raise ValueError("two steps share a name")
        for step in args.step:
            time, values = wrdata.read(step.file)
            if values.shape[1] != 1:
                raise ValueError(f"{step.file}: expected one vector, found {values.shape[1]}")
            try:
                figures[step.name] = judge(time, values[:, 0], step, args.tol, args.min_window, args.drift_span)
            except ValueError as problem:
                raise ValueError(f"step {step.name}: {problem}") from None
            if abs(figures[step.name]["start_error"]) > args.start_tol:
                raise ValueError(f"step {step.name}: starts {figures[step.name]['start_error'] * 1e3:.3f} mV from "
                                 f"the operating point of its first code")
    except (OSError, ValueError) as problem:
        print(f"settling: {problem}", file=sys.stderr)
        sys.exit(1)

    for name, figure in figures.items():
        print(f"settle_{name}_us = {figure['settle'] * 1e6:.4f}")
        print(f"drift_{name}_mv = {figure['drift'] * 1e3:.4f}")
        print(f"end_error_{name}_mv = {figure['end_error'] * 1e3:.4f}")
        print(f"start_error_{name}_mv = {figure['start_error'] * 1e3:.4f}")
    print(f"settle_us = {max(figure['settle'] for figure in figures.values()) * 1e6:.4f}")


if __name__ == "__main__":
    main()
