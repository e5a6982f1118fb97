#!/usr/bin/env python3
# ------------------------------------------------------------
# measure.py  figures of the receiver's benches from ngspice data
# ------------------------------------------------------------
"""Reads the tables that the benches write with wrdata and prints figures as
'name = value' lines for the sign-off tool. Every failure to find what a
figure needs raises MeasureError, so a broken run never prints a figure."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------
# data files
# ------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, by name. Complex columns come as NAME.re and NAME.im
    when the deck writes real() and imag() itself."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}") from None


# ------------------------------------------------------------
# waveform helpers
# ------------------------------------------------------------

def crossings(time, value, level, rising):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    result = []
    for i in index:
        t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
        result.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return result


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"sample time {when:.3e} s outside the run")
    return float(np.interp(when, time, value))


def logic_edges(table, name, rising):
    strobe = column(table, name)
    level = 0.5 * (np.max(strobe) + np.min(strobe))
    if np.max(strobe) - np.min(strobe) < 0.5:
        raise MeasureError(f"strobe {name} never switches")
    return crossings(column(table, "time"), strobe, level, rising)


# ------------------------------------------------------------
# subtracted outputs
# ------------------------------------------------------------

READ_BEFORE_FALL = 5e-6


def channel_readings(table, channel):
    """(time, result) of each subtracted result of a channel ('r' or 'i'),
    read 5 us before its sub strobe falls, inside the converter's read
    window; time is that of the fall."""
    time = column(table, "time")
    output = column(table, f"out{channel}_p") - column(table, f"out{channel}_n")
    falls = logic_edges(table, f"{channel}_sub", rising=False)
    if not falls:
        raise MeasureError(f"no fall of {channel}_sub")
    return [(fall, value_at(time, output, fall - READ_BEFORE_FALL)) for fall in falls]


def channel_results(table, channel):
    return [value for _, value in channel_readings(table, channel)]


def last(results, count, what):
    if len(results) < count:
        raise MeasureError(f"{what}: {len(results)} results, {count} needed")
    return results[-count:]


def cycle_error(table, expect_red, expect_ir, cycles):
    """Worse channel's error from its expected result, in percent."""
    worst = 0.0
    figures = {}
    for channel, expect in (("r", expect_red), ("i", expect_ir)):
        results = last(channel_results(table, channel), cycles, channel)
        errors = [100.0 * (value - expect) / expect for value in results]
        channel_worst = max(errors, key=abs)
        figures[f"{'red' if channel == 'r' else 'ir'}_v"] = results[-1]
        figures[f"{'red' if channel == 'r' else 'ir'}_err_pct"] = channel_worst
        worst = max(worst, abs(channel_worst))
    figures["err_pct"] = worst
    return figures


def ambient_shift(table, levels):
    """Largest minus smallest result of each channel over the last `levels`
    pairs, worse channel, in mV."""
    worst = 0.0
    figures = {}
    for channel in ("r", "i"):
        results = last(channel_results(table, channel), levels, channel)
        name = "red" if channel == "r" else "ir"
        for number, result in enumerate(results, start=1):
            figures[f"{name}_level{number}_mv"] = 1e3 * result
        shift = 1e3 * (max(results) - min(results))
        figures[f"{name}_shift_mv"] = shift
        worst = max(worst, shift)
    figures["shift_mv"] = worst
    return figures


def gain_linearity(table, levels):
    """Each channel's gain at its highest level against its gain at its
    lowest, in percent, from its last results. levels maps 'r' and 'i' to
    the net LED input of each of those results in order."""
    figures = {}
    worst = None
    for channel, name in (("r", "red"), ("i", "ir")):
        inputs = levels[channel]
        if len(inputs) < 2 or min(inputs) <= 0.0 or min(inputs) == max(inputs):
            raise MeasureError(f"{name}: needs two different positive levels")
        results = last(channel_results(table, channel), len(inputs), name)
        low, high = inputs.index(min(inputs)), inputs.index(max(inputs))
        if abs(results[low]) < 1e-3:
            raise MeasureError(f"{name}: no result at {inputs[low]}")
        error = 100.0 * ((results[high] / inputs[high]) / (results[low] / inputs[low]) - 1.0)
        figures[f"{name}_low_v"] = results[low]
        figures[f"{name}_high_v"] = results[high]
        figures[f"{name}_gain_err_pct"] = error
        if worst is None or abs(error) > abs(worst):
            worst = error
    figures["gain_err_pct"] = worst
    return figures


def parse_levels(text):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise MeasureError(f"levels {text!r} are not numbers separated by commas") from None


# ------------------------------------------------------------
# wake-up
# ------------------------------------------------------------

def settle_time(time, value, start, end, final, band_fraction):
    """Time from start until value stays within band_fraction of final up
    to end. An output still outside the band at the end counts as the whole
    window, end - start, which is then a lower bound."""
    band = band_fraction * abs(final)
    if band <= 0.0:
        raise MeasureError("final value is zero, so the band is empty")
    if end <= start or end > time[-1]:
        raise MeasureError(f"settling window {start:.3e} to {end:.3e} s outside the run")
    window = (time >= start) & (time <= end)
    outside = np.nonzero(window & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    i = outside[-1]
    if time[i + 1] > end:
        return end - start
    # interpolate the last exit from the band
    v0, v1 = value[i] - final, value[i + 1] - final
    edge = band if v0 > 0 else -band
    t_exit = time[i] + (edge - v0) * (time[i + 1] - time[i]) / (v1 - v0) if v1 != v0 else time[i + 1]
    return t_exit - start


def parse_wake(text):
    """NAME:RISE:KIND, RISE counting pd_n's rising edges from 1."""
    fields = text.split(":")
    if len(fields) != 3 or not fields[1].isdigit() or int(fields[1]) < 1:
        raise MeasureError(f"wake {text!r} is not NAME:RISE:KIND")
    return fields[0], int(fields[1]), fields[2]


def parse_steady(text):
    """KIND:RISE:DELAY, the steady output of KIND read DELAY after that rise."""
    fields = text.split(":")
    try:
        kind, rise, delay = fields[0], int(fields[1]), float(fields[2])
    except (IndexError, ValueError):
        raise MeasureError(f"steady {text!r} is not KIND:RISE:DELAY") from None
    if len(fields) != 3 or rise < 1 or delay <= 0.0:
        raise MeasureError(f"steady {text!r} is not KIND:RISE:DELAY")
    return kind, rise, delay


def wakeup(table, steady, wakes, rises_expected):
    """Settling of each wake against the steady output of its kind.

    steady: (KIND, RISE, DELAY) triples, the output DELAY after pd_n's
    RISE-th rising edge, read while still awake. wakes: (NAME, RISE, KIND)
    triples, each judged from its rise until pd_n falls again."""
    time = column(table, "time")
    output = column(table, "tia_p") - column(table, "tia_n")
    rises = logic_edges(table, "pd_n", rising=True)
    falls = logic_edges(table, "pd_n", rising=False)
    runs = logic_edges(table, "run", rising=True)
    if len(rises) != rises_expected:
        raise MeasureError(f"pd_n rises {len(rises)} times, the schedule has {rises_expected}")

    def awake_until(number):
        rise = rises[number - 1]
        later = [fall for fall in falls if fall > rise]
        if not later:
            raise MeasureError(f"pd_n never falls after rise {number}")
        return rise, later[0]

    figures = {}
    finals = {}
    for kind, number, delay in steady:
        rise, fall = awake_until(number)
        if rise + delay >= fall:
            raise MeasureError(f"steady {kind} read at {delay:.3e} s, after pd_n falls")
        finals[kind] = value_at(time, output, rise + delay)
        figures[f"steady_{kind}_mv"] = 1e3 * finals[kind]

    worst = 0.0
    for name, number, kind in wakes:
        if kind not in finals:
            raise MeasureError(f"wake {name}: no steady output of kind {kind}")
        rise, fall = awake_until(number)
        settle = settle_time(time, output, rise, fall, finals[kind], 0.01)
        if settle >= fall - rise:
            figures[f"unsettled_{name}"] = 1
        release = [edge for edge in runs if rise < edge < fall]
        if not release:
            raise MeasureError(f"wake {name}: run never rises while awake")
        figures[f"settle_{name}_us"] = 1e6 * settle
        figures[f"release_{name}_us"] = 1e6 * (release[0] - rise)
        figures[f"pre_release_{name}_mv"] = 1e3 * value_at(time, output, release[0] - 50e-9)
        worst = max(worst, settle)
    figures["settle_us"] = 1e6 * worst
    return figures


# ------------------------------------------------------------
# test mode against an external current
# ------------------------------------------------------------

def tester_error(table, split, cycles):
    """Worse channel's transimpedance error of the test-mode reading (after
    `split`) against the reading with the external current (before it), in
    percent."""
    figures = {}
    worst = None
    for channel, name in (("r", "red"), ("i", "ir")):
        readings = channel_readings(table, channel)
        external = last([value for when, value in readings if when < split], cycles, "external")
        test = last([value for when, value in readings if when > split], cycles, "test mode")
        test_mean, external_mean = float(np.mean(test)), float(np.mean(external))
        if abs(external_mean) < 1e-3:
            raise MeasureError(f"{name}: no reading with the external current")
        error = 100.0 * (test_mean / external_mean - 1.0)
        figures[f"{name}_test_v"] = test_mean
        figures[f"{name}_ext_v"] = external_mean
        figures[f"{name}_err_pct"] = error
        if worst is None or abs(error) > abs(worst):
            worst = error
    figures["zt_err_pct"] = worst
    return figures


# ------------------------------------------------------------
# loop stability
# ------------------------------------------------------------

def phase_margin(frequency, gain):
    """Phase margin in degrees of the loop gain `gain` (complex, positive at
    low frequency for negative feedback) at its first unity crossing."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 1")
    i = below[0]
    # log-log interpolation of the crossing
    f0, f1 = math.log(frequency[i - 1]), math.log(frequency[i])
    m0, m1 = math.log(magnitude[i - 1]), math.log(magnitude[i])
    share = (0.0 - m0) / (m1 - m0)
    phase = np.unwrap(np.angle(gain))
    at_crossing = phase[i - 1] + share * (phase[i] - phase[i - 1])
    return 180.0 + math.degrees(at_crossing), math.exp(f0 + share * (f1 - f0))


def stab(directory, cases):
    """Worst phase margin of each group of loops. Each case is GROUP:FILE,
    whose table holds frequency, t.re and t.im."""
    worst = {}
    figures = {}
    for case in cases:
        group, _, name = case.partition(":")
        table = read_table(os.path.join(directory, name))
        gain = column(table, "t.re") + 1j * column(table, "t.im")
        margin, crossing = phase_margin(column(table, "frequency"), gain)
        label = os.path.splitext(name)[0]
        figures[f"{label}_deg"] = margin
        figures[f"{label}_ugf_khz"] = crossing / 1e3
        worst[group] = min(worst.get(group, margin), margin)
    for group, margin in worst.items():
        figures[f"pm_{group}_deg"] = margin
    return figures


# ------------------------------------------------------------
# command line
# ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["cycle", "ambient", "wakeup", "tester", "stab", "fullscale"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--data", default=None, help="data file, default BENCH.dat")
    parser.add_argument("--expect-red", type=float, default=0.40)
    parser.add_argument("--expect-ir", type=float, default=0.40)
    parser.add_argument("--cycles", type=int, default=2)
    parser.add_argument("--levels", type=int, default=4)
    parser.add_argument("--steady", action="append", default=[],
                        help="wakeup: KIND:RISE:DELAY, the steady output of KIND")
    parser.add_argument("--wake", action="append", default=[],
                        help="wakeup: NAME:RISE:KIND, a wake judged against KIND")
    parser.add_argument("--rises", type=int, default=0,
                        help="wakeup: rising edges of pd_n in the schedule")
    parser.add_argument("--case", action="append", default=[])
    parser.add_argument("--red-levels", default="0.4,0.9",
                        help="fullscale: red LED input of each result, in order")
    parser.add_argument("--ir-levels", default="0.9,0.4",
                        help="fullscale: infrared LED input of each result, in order")
    parser.add_argument("--split", type=float, default=2.0e-3,
                        help="tester: time that ends the external-current readings")
    args = parser.parse_args(argv)

    data = os.path.join(args.dir, args.data or f"{args.bench}.dat")
    try:
        if args.bench == "cycle":
            figures = cycle_error(read_table(data), args.expect_red, args.expect_ir, args.cycles)
        elif args.bench == "ambient":
            figures = ambient_shift(read_table(data), args.levels)
        elif args.bench == "wakeup":
            if not args.wake or not args.steady:
                raise MeasureError("wakeup needs --steady and --wake")
            figures = wakeup(read_table(data), [parse_steady(text) for text in args.steady],
                             [parse_wake(text) for text in args.wake], args.rises)
        elif args.bench == "fullscale":
            levels = {"r": parse_levels(args.red_levels), "i": parse_levels(args.ir_levels)}
            figures = gain_linearity(read_table(data), levels)
        elif args.bench == "tester":
            figures = tester_error(read_table(data), args.split, args.cycles)
        else:
            if not args.case:
                raise MeasureError("stab needs at least one --case GROUP:FILE")
            figures = stab(args.dir, args.case)
    except MeasureError as error:
        print(f"measure.py {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
