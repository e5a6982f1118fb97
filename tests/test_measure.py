# ------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "measure.py")


# ------------------------------------------------------------
# synthetic waveforms
# ------------------------------------------------------------

def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def strobe(time, starts, width):
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = 1.8
    return value


def cycle_table(red_results, ir_results, settle_garbage=0.3):
    """Outputs that hold each result through its sub strobe and read a
    different value just after the strobe rises and after it falls."""
    time = np.arange(0, len(red_results) * 1e-3 + 1e-3, 0.1e-6)
    table = {"time": time}
    for channel, results, offset in (("r", red_results, 0.3e-3), ("i", ir_results, 0.8e-3)):
        starts = [offset + k * 1e-3 for k in range(len(results))]
        differential = np.zeros_like(time)
        for start, result in zip(starts, results):
            window = (time >= start) & (time < start + 18e-6)
            differential[window] = result
            early = (time >= start) & (time < start + 3e-6)
            differential[early] = settle_garbage
        table[f"out{channel}_p"] = 0.75 + differential / 2
        table[f"out{channel}_n"] = 0.75 - differential / 2
        table[f"{channel}_sub"] = strobe(time, starts, 18e-6)
    return table


# ------------------------------------------------------------
# cycle
# ------------------------------------------------------------

def test_cycle_known_error(tmp_path):
    table = measure.read_table(write_table(tmp_path / "c.dat", cycle_table([0.40, 0.41], [0.40, 0.396])))
    figures = measure.cycle_error(table, 0.40, 0.40, 2)
    assert figures["err_pct"] == pytest.approx(2.5, rel=1e-3)
    assert figures["ir_err_pct"] == pytest.approx(-1.0, rel=1e-3)


@pytest.mark.parametrize("red, ir, worst", [(0.43, 0.41, 7.5), (0.41, 0.43, 7.5)])
def test_cycle_worse_channel_in_both_orders(tmp_path, red, ir, worst):
    table = measure.read_table(write_table(tmp_path / "c.dat", cycle_table([red, red], [ir, ir])))
    assert measure.cycle_error(table, 0.40, 0.40, 2)["err_pct"] == pytest.approx(worst, rel=1e-3)


def test_cycle_catches_double_gain_and_sign(tmp_path):
    table = measure.read_table(write_table(tmp_path / "c.dat", cycle_table([0.80, 0.80], [-0.40, -0.40])))
    figures = measure.cycle_error(table, 0.40, 0.40, 2)
    assert figures["red_err_pct"] == pytest.approx(100.0, rel=1e-3)
    assert figures["ir_err_pct"] == pytest.approx(-200.0, rel=1e-3)
    assert figures["err_pct"] == pytest.approx(200.0, rel=1e-3)


def test_cycle_reads_before_the_fall_not_after_the_rise(tmp_path):
    table = measure.read_table(write_table(tmp_path / "c.dat", cycle_table([0.40], [0.40], settle_garbage=0.9)))
    assert measure.cycle_error(table, 0.40, 0.40, 1)["err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_cycle_needs_enough_results(tmp_path):
    table = measure.read_table(write_table(tmp_path / "c.dat", cycle_table([0.40], [0.40])))
    with pytest.raises(measure.MeasureError):
        measure.cycle_error(table, 0.40, 0.40, 2)


def test_cycle_uses_its_own_expected_value_per_channel(tmp_path):
    table = measure.read_table(write_table(tmp_path / "c.dat", cycle_table([0.30, 0.30], [0.55, 0.55])))
    assert measure.cycle_error(table, 0.30, 0.55, 2)["err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert measure.cycle_error(table, 0.55, 0.30, 2)["err_pct"] == pytest.approx(83.333, rel=1e-3)


# ------------------------------------------------------------
# ambient
# ------------------------------------------------------------

@pytest.mark.parametrize("red, ir, worst", [
    ([0.400, 0.401, 0.4015, 0.399], [0.400, 0.4005, 0.400, 0.400], 2.5),
    ([0.400, 0.4005, 0.400, 0.400], [0.400, 0.401, 0.4015, 0.399], 2.5),
])
def test_ambient_shift_worse_channel(tmp_path, red, ir, worst):
    table = measure.read_table(write_table(tmp_path / "a.dat", cycle_table([0.2] + red, [0.2] + ir)))
    figures = measure.ambient_shift(table, 4)
    assert figures["shift_mv"] == pytest.approx(worst, rel=1e-3)
    assert figures["red_level2_mv"] == pytest.approx(1e3 * red[1], rel=1e-6)


# ------------------------------------------------------------
# full scale
# ------------------------------------------------------------

LEVELS = {"r": [0.4, 0.9], "i": [0.9, 0.4]}


def test_full_scale_known_compression(tmp_path):
    table = measure.read_table(write_table(tmp_path / "f.dat", cycle_table([0.4, 0.9 * 0.99], [0.9, 0.4])))
    figures = measure.gain_linearity(table, LEVELS)
    assert figures["red_gain_err_pct"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["ir_gain_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain_err_pct"] == pytest.approx(-1.0, rel=1e-3)


@pytest.mark.parametrize("red, ir, worst", [(0.9 * 0.995, 0.9 * 1.02, 2.0), (0.9 * 1.02, 0.9 * 0.995, 2.0)])
def test_full_scale_worse_channel_in_both_orders(tmp_path, red, ir, worst):
    table = measure.read_table(write_table(tmp_path / "f.dat", cycle_table([0.4, red], [ir, 0.4])))
    assert measure.gain_linearity(table, LEVELS)["gain_err_pct"] == pytest.approx(worst, rel=1e-3)


def test_full_scale_catches_levels_taken_in_the_wrong_order(tmp_path):
    table = measure.read_table(write_table(tmp_path / "f.dat", cycle_table([0.4, 0.9], [0.9, 0.4])))
    swapped = {"r": [0.9, 0.4], "i": [0.9, 0.4]}
    assert measure.gain_linearity(table, swapped)["red_gain_err_pct"] == pytest.approx(100 * (0.4 / 0.9 / (0.9 / 0.4) - 1), rel=1e-3)


@pytest.mark.parametrize("levels", [{"r": [0.4], "i": [0.9, 0.4]}, {"r": [0.4, 0.4], "i": [0.9, 0.4]},
                                    {"r": [0.0, 0.9], "i": [0.9, 0.4]}])
def test_full_scale_bad_levels_fail(tmp_path, levels):
    table = measure.read_table(write_table(tmp_path / "f.dat", cycle_table([0.4, 0.9], [0.9, 0.4])))
    with pytest.raises(measure.MeasureError):
        measure.gain_linearity(table, levels)


def test_full_scale_garbled_levels_fail():
    with pytest.raises(measure.MeasureError):
        measure.parse_levels("0.4;0.9")


# ------------------------------------------------------------
# wake-up
# ------------------------------------------------------------

def wake_table(phases):
    """phases: (rise, hold, final, tau) of each wake; the output rises
    from 0 towards final while awake and run rises 5 us after pd_n."""
    last = max(rise + hold for rise, hold, _, _ in phases)
    time = np.arange(0, last + 10e-6, 0.02e-6)
    pd_n = np.zeros_like(time)
    run = np.zeros_like(time)
    differential = np.zeros_like(time)
    for rise, hold, final, tau in phases:
        awake = (time >= rise) & (time < rise + hold)
        pd_n[awake] = 1.8
        run[awake & (time >= rise + 5e-6)] = 1.8
        differential[awake] = final * (1 - np.exp(-(time[awake] - rise) / tau))
    return {"time": time, "tia_p": 0.75 + differential / 2, "tia_n": 0.75 - differential / 2,
            "pd_n": pd_n, "run": run}


def wake_figures(tmp_path, phases, steady, wakes):
    table = measure.read_table(write_table(tmp_path / "w.dat", wake_table(phases)))
    return measure.wakeup(table, steady, wakes, len(phases))


@pytest.mark.parametrize("final", [0.5, -0.5])
def test_wakeup_known_exponential(tmp_path, final):
    phases = [(20e-6, 60e-6, final, 2e-6), (300e-6, 200e-6, final, 1e-6)]
    figures = wake_figures(tmp_path, phases, [("led", 2, 190e-6)], [("first", 1, "led")])
    assert figures["settle_us"] == pytest.approx(2.0 * math.log(100.0), rel=0.01)
    assert figures["release_first_us"] == pytest.approx(5.0, rel=0.01)
    assert figures["steady_led_mv"] == pytest.approx(1e3 * final, rel=1e-4)


def test_wakeup_judges_against_the_steady_phase_not_its_own_end(tmp_path):
    # 0.6 % short of the steady value: settled by its own end after 4.6 tau,
    # but only after ln(0.497 / 0.002) = 5.5 tau against the steady phase
    phases = [(20e-6, 60e-6, 0.497, 2e-6), (300e-6, 200e-6, 0.5, 1e-6)]
    figures = wake_figures(tmp_path, phases, [("led", 2, 190e-6)], [("first", 1, "led")])
    assert figures["settle_us"] == pytest.approx(2.0 * math.log(0.497 / 0.002), rel=0.01)


def test_wakeup_each_kind_has_its_own_steady_output(tmp_path):
    phases = [(20e-6, 60e-6, 0.5, 2e-6), (270e-6, 60e-6, 0.3, 2e-6),
              (520e-6, 200e-6, 0.5, 1e-6), (770e-6, 200e-6, 0.3, 1e-6)]
    steady = [("led", 3, 190e-6), ("dark", 4, 190e-6)]
    figures = wake_figures(tmp_path, phases, steady, [("led", 1, "led"), ("dark", 2, "dark")])
    assert figures["settle_dark_us"] == pytest.approx(2.0 * math.log(100.0), rel=0.01)
    swapped = wake_figures(tmp_path, phases, steady, [("led", 1, "dark")])
    assert swapped["unsettled_led"] == 1


@pytest.mark.parametrize("taus", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_wakeup_worst_of_the_wakes_in_both_orders(tmp_path, taus):
    phases = [(20e-6, 60e-6, 0.5, taus[0]), (270e-6, 60e-6, 0.5, taus[1]), (520e-6, 200e-6, 0.5, 1e-6)]
    figures = wake_figures(tmp_path, phases, [("led", 3, 190e-6)], [("a", 1, "led"), ("b", 2, "led")])
    assert figures["settle_us"] == pytest.approx(3.0 * math.log(100.0), rel=0.01)


def test_wakeup_that_never_settles_counts_its_whole_window(tmp_path):
    phases = [(20e-6, 60e-6, 0.5, 20e-6), (300e-6, 200e-6, 0.5, 1e-6)]
    figures = wake_figures(tmp_path, phases, [("led", 2, 190e-6)], [("slow", 1, "led")])
    assert figures["settle_us"] == pytest.approx(60.0, rel=1e-3)
    assert figures["unsettled_slow"] == 1


def test_wakeup_schedule_errors_fail(tmp_path):
    phases = [(20e-6, 60e-6, 0.5, 2e-6), (300e-6, 200e-6, 0.5, 1e-6)]
    table = measure.read_table(write_table(tmp_path / "w.dat", wake_table(phases)))
    with pytest.raises(measure.MeasureError):
        measure.wakeup(table, [("led", 2, 190e-6)], [("first", 1, "led")], 3)
    with pytest.raises(measure.MeasureError):
        measure.wakeup(table, [("led", 2, 250e-6)], [("first", 1, "led")], 2)
    with pytest.raises(measure.MeasureError):
        measure.wakeup(table, [("led", 2, 190e-6)], [("first", 1, "dark")], 2)


@pytest.mark.parametrize("text", ["led:0:190e-6", "led:2", "led:x:1e-6", "led:2:-1"])
def test_wakeup_garbled_steady_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.parse_steady(text)


def test_settle_band_is_relative_to_the_final_value():
    time = np.linspace(0, 100e-6, 100001)
    value = 0.436 * (1 - np.exp(-time / 2e-6))
    assert measure.settle_time(time, value, 0.0, 100e-6, 0.436, 0.01) == pytest.approx(2e-6 * math.log(100.0), rel=0.01)


# ------------------------------------------------------------
# tester
# ------------------------------------------------------------

@pytest.mark.parametrize("red, ir, worst", [(0.51, 0.495, 2.0), (0.495, 0.51, 2.0), (0.485, 0.5, -3.0)])
def test_tester_ratio(tmp_path, red, ir, worst):
    # external current in the first two cycles, test mode in the last two
    table = measure.read_table(write_table(tmp_path / "t.dat",
                                           cycle_table([0.50, 0.50, red, red], [0.50, 0.50, ir, ir])))
    assert measure.tester_error(table, 2.0e-3, 1)["zt_err_pct"] == pytest.approx(worst, rel=1e-3)


def test_tester_keeps_the_two_readings_apart(tmp_path):
    table = measure.read_table(write_table(tmp_path / "t.dat",
                                           cycle_table([0.25, 0.50, 1.00, 0.50], [0.25, 0.50, 1.00, 0.50])))
    figures = measure.tester_error(table, 2.0e-3, 1)
    assert figures["red_ext_v"] == pytest.approx(0.50)
    assert figures["red_test_v"] == pytest.approx(0.50)
    assert measure.tester_error(table, 2.0e-3, 2)["zt_err_pct"] == pytest.approx(100 * (0.75 / 0.375 - 1), rel=1e-3)


# ------------------------------------------------------------
# stability
# ------------------------------------------------------------

def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_pole():
    frequency = np.logspace(1, 9, 2001)
    loop = two_pole(frequency, 1e4, 1e2, 1e6)
    margin, crossing = measure.phase_margin(frequency, loop)
    # crossing where |T| = 1, margin = 180 - atan(f/p1) - atan(f/p2)
    expect = 180 - math.degrees(math.atan(crossing / 1e2) + math.atan(crossing / 1e6))
    assert margin == pytest.approx(expect, abs=0.3)
    assert 40 < margin < 60


def test_phase_margin_rejects_a_loop_that_never_crosses():
    frequency = np.logspace(1, 3, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1e6, 1e9, 1e9))


@pytest.mark.parametrize("first, second", [((1e6, 1e6), (1e6, 3e6)), ((1e6, 3e6), (1e6, 1e6))])
def test_stab_worst_of_group_in_both_orders(tmp_path, first, second):
    frequency = np.logspace(1, 9, 2001)
    for name, (pole1, pole2) in (("a.dat", (1e2, first[1])), ("b.dat", (1e2, second[1]))):
        loop = two_pole(frequency, 1e4, pole1, pole2)
        write_table(tmp_path / name, {"frequency": frequency, "t.re": loop.real, "t.im": loop.imag})
    figures = measure.stab(str(tmp_path), ["diff:a.dat", "diff:b.dat"])
    assert figures["pm_diff_deg"] == pytest.approx(min(figures["a_deg"], figures["b_deg"]))
    assert figures["a_deg"] != pytest.approx(figures["b_deg"], abs=1.0)


# ------------------------------------------------------------
# broken inputs
# ------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "no_such_file.dat"])
def test_broken_input_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name))


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, TOOL, "cycle", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing data file" in result.stderr
    assert "err_pct" not in result.stdout


def test_command_line_prints_figures(tmp_path):
    write_table(tmp_path / "cycle.dat", cycle_table([0.40, 0.40], [0.40, 0.40]))
    result = subprocess.run([sys.executable, TOOL, "cycle", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "\nerr_pct = 0.00000\n" in result.stdout


def test_strobe_that_never_switches_fails(tmp_path):
    table = cycle_table([0.40], [0.40])
    table["r_sub"] = np.zeros_like(table["time"])
    table = measure.read_table(write_table(tmp_path / "c.dat", table))
    with pytest.raises(measure.MeasureError):
        measure.cycle_error(table, 0.40, 0.40, 1)
