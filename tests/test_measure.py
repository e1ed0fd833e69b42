"""Known-answer tests of the bench measurements."""

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def exponential(tau, start=10e-6, end=30e-6, points=4001):
    times = [start + (end - start) * index / (points - 1) for index in range(points)]
    return times, [1 - math.exp(-(time - start) / tau) for time in times]


# Settling time

def test_settle_time_of_a_first_order_step():
    times, values = exponential(1e-6)
    # Within 1 % of the end value after ln(100) time constants
    assert measure.settle_time(times, values, 10e-6, 0.01) == pytest.approx(math.log(100) * 1e-6, rel=0.01)


def test_settle_time_doubles_with_the_time_constant():
    times, fast = exponential(0.5e-6)
    _, slow = exponential(1e-6)
    assert measure.settle_time(times, slow, 10e-6, 0.01) == pytest.approx(2 * measure.settle_time(times, fast, 10e-6, 0.01), rel=0.02)


def test_settle_time_counts_from_the_start_given():
    times, values = exponential(1e-6)
    assert measure.settle_time(times, values, 12e-6, 0.01) == pytest.approx(math.log(100) * 1e-6 - 2e-6, rel=0.02)


def test_settle_time_sees_a_late_glitch():
    times, values = exponential(0.2e-6)
    values[3000] = 0.5
    assert measure.settle_time(times, values, 10e-6, 0.01) == pytest.approx(times[3000] - 10e-6, rel=1e-6)


def test_settle_time_fails_on_a_waveform_that_never_settles():
    times = [index * 1e-6 for index in range(31)]
    values = [(-1) ** index for index in range(31)]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 10e-6, 0.01)


@pytest.mark.parametrize("times, values", [([], []), ([0, 1e-6], [1.0]), ([0, 1e-6, 2e-6], [1, float("nan"), 1]), ([0, 2e-6, 1e-6], [1, 1, 1])])
def test_settle_time_fails_on_missing_or_garbled_input(times, values):
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 0, 0.01)


# Idle power

def test_idle_power_excludes_the_lines():
    # 2.5 V supply gives 20.2 mA, of which 20 mA go to the lines; logic draws 5 uA at 1.2 V
    power = measure.idle_power(2.5, 20.2e-3, [2.5e-3] * 8, 1.2, 5e-6)
    assert power == pytest.approx(2.5 * 0.2e-3 + 1.2 * 5e-6)


def test_idle_power_fails_on_a_reversed_current():
    with pytest.raises(measure.MeasureError):
        measure.idle_power(2.5, -20.2e-3, [2.5e-3] * 8, 1.2, 5e-6)


def test_average_of_a_ramp_and_of_a_constant():
    times = [0, 1e-6, 2e-6, 3e-6]
    assert measure.average(times, [0, 1, 2, 3], 0, 2e-6) == pytest.approx(1.0)
    assert measure.average(times, [4, 4, 4, 4], 0.5e-6, 2.5e-6) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError):
        measure.average(times, [0, 1, 2, 3], 1e-6, 5e-6)


# Input impedance from an .ac run

def test_impedance_of_a_resistor_with_a_capacitor():
    resistance, capacitance = 15.0, 20e-12
    frequencies = [10 ** (6 + index / 10) for index in range(31)]
    voltages, currents = [], []
    for frequency in frequencies:
        admittance = 1 / resistance + 2j * math.pi * frequency * capacitance
        currents.append(1e-3 + 0j)
        voltages.append(1e-3 / admittance)
    magnitude, phase = measure.impedance_at(frequencies, voltages, currents, 100e6)
    expected = 1 / (1 / resistance + 2j * math.pi * 100e6 * capacitance)
    assert magnitude == pytest.approx(abs(expected), rel=1e-6)
    assert phase == pytest.approx(math.degrees(cmath.phase(expected)), abs=0.01)
    assert phase < 0


def test_impedance_sign_follows_an_inductor():
    frequencies = [1e6, 1e8, 1e9]
    voltages = [complex(15, 2 * math.pi * frequency * 10e-9) for frequency in frequencies]
    magnitude, phase = measure.impedance_at(frequencies, voltages, [1.0] * 3, 1e8)
    assert phase > 0
    assert magnitude == pytest.approx(abs(complex(15, 2 * math.pi * 1e8 * 10e-9)))


def test_impedance_fails_outside_the_sweep_or_on_zero_current():
    with pytest.raises(measure.MeasureError):
        measure.impedance_at([1e6, 1e7], [1, 1], [1, 1], 1e8)
    with pytest.raises(measure.MeasureError):
        measure.impedance_at([1e6, 1e9], [1, 1], [1, 0], 1e8)


# Largest change, in both orders

def test_largest_change_picks_the_worst_in_either_order():
    assert measure.largest_change_pct(100.0, [97.0, 105.0]) == pytest.approx(5.0)
    assert measure.largest_change_pct(100.0, [105.0, 97.0]) == pytest.approx(5.0)
    assert measure.largest_change_pct(100.0, [92.0, 103.0]) == pytest.approx(8.0)
    assert measure.largest_change_pct(100.0, [103.0, 92.0]) == pytest.approx(8.0)


def test_largest_change_fails_without_values():
    with pytest.raises(measure.MeasureError):
        measure.largest_change_pct(100.0, [])
    with pytest.raises(measure.MeasureError):
        measure.largest_change_pct(0.0, [1.0])


# DC search for the best code

def falling(crossing_code):
    return lambda code: 150e-6 * (crossing_code - code)


@pytest.mark.parametrize("target", [0.3, 7.5, 16.25, 22.9, 30.6])
def test_crossing_finds_the_code(target):
    found, kept, seen = measure.crossing(falling(target))
    assert found == pytest.approx(target)
    assert kept == math.floor(target)
    assert len(seen) <= 8


def test_crossing_refuses_a_rising_difference():
    with pytest.raises(measure.MeasureError):
        measure.crossing(lambda code: 150e-6 * (code - 16.3))


def test_crossing_past_either_end():
    found, kept, _ = measure.crossing(falling(33.0))
    assert found == pytest.approx(33.0) and kept == 31
    found, kept, _ = measure.crossing(falling(-2.0))
    assert found == pytest.approx(-2.0) and kept == -1


def test_crossing_fails_on_a_failed_simulation():
    with pytest.raises(measure.MeasureError):
        measure.crossing(lambda code: float("nan"))


# Log values and tables

def test_printed_values_reads_the_last_value(tmp_path):
    text = "done_us = 8.45\nnoise\ncode = 15\ncode = 16\n"
    assert measure.printed_values(text, ["done_us", "code"]) == {"done_us": 8.45, "code": 16.0}


@pytest.mark.parametrize("text", ["done_us = 8.45\n", "done_us = 8.45\ncode = failed\n", ""])
def test_printed_values_fails_on_missing_or_garbled(text):
    with pytest.raises(measure.MeasureError):
        measure.printed_values(text, ["done_us", "code"])


def test_read_table_fails_on_a_short_or_garbled_file(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2\n3 4\n")
    assert measure.read_table(path, 2) == [(1.0, 2.0), (3.0, 4.0)]
    path.write_text("1 2\n3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 2)
    path.write_text("1 2\n3 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 2)
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 2)


def test_currents_agree_within_one_percent():
    assert measure.agree([2.5e-3, 2.6e-3], [2.51e-3, 2.59e-3], 0.01)
    assert not measure.agree([2.5e-3, 2.6e-3], [2.5e-3, 2.2e-3], 0.01)
    assert not measure.agree([2.5e-3, 2.2e-3], [2.5e-3, 2.6e-3], 0.01)
    with pytest.raises(measure.MeasureError):
        measure.agree([1.0], [1.0, 2.0], 0.01)


# Edges

def test_rising_edges_are_told_from_falling_ones():
    times = [index * 10e-9 for index in range(101)]
    clock = [1.2 if (index // 10) % 2 else 0.0 for index in range(101)]
    rises = measure.every_rise(times, clock, 0.6)
    assert rises == pytest.approx([95e-9, 295e-9, 495e-9, 695e-9, 895e-9])
    falling = [1.2 - value for value in clock]
    assert measure.every_rise(times, falling, 0.6) == pytest.approx([195e-9, 395e-9, 595e-9, 795e-9, 995e-9])
    assert measure.first_rise(times, clock, 0.6, after=300e-9) == pytest.approx(495e-9)
    assert measure.first_rise(times, [0.0] * 101, 0.6) is None


def test_value_at_interpolates():
    assert measure.value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    assert measure.value_at([0, 1, 2], [0, 10, 30], 0.25) == pytest.approx(2.5)


# Search from a first guess

@pytest.mark.parametrize("target", [0.3, 7.5, 16.25, 22.9, 30.6])
@pytest.mark.parametrize("guess", [0, 16, 31])
def test_crossing_from_a_guess_agrees_with_bisection(target, guess):
    found, kept, seen = measure.crossing_from(falling(target), guess, -150e-6)
    assert (found, kept) == pytest.approx(measure.crossing(falling(target))[:2])
    assert len(seen) <= 4


def test_crossing_from_a_guess_with_a_wrong_slope_and_curvature():
    def curved(code):
        return 150e-6 * (21.4 - code) - 2e-6 * (code - 16) ** 2
    found, kept, seen = measure.crossing_from(curved, 16, -40e-6)
    assert (found, kept) == pytest.approx(measure.crossing(curved)[:2])
    assert len(seen) <= 6


def test_crossing_from_a_guess_past_either_end():
    found, kept, _ = measure.crossing_from(falling(33.0), 16, -150e-6)
    assert found == pytest.approx(33.0) and kept == 31
    found, kept, _ = measure.crossing_from(falling(-2.0), 16, -150e-6)
    assert found == pytest.approx(-2.0) and kept == -1


def test_crossing_from_a_guess_refuses_a_rising_difference():
    with pytest.raises(measure.MeasureError):
        measure.crossing_from(lambda code: 150e-6 * (code - 16.3), 16, -150e-6)


def test_crossing_from_a_guess_is_bounded_by_a_count():
    with pytest.raises(measure.MeasureError):
        measure.crossing_from(falling(20.5), 0, -1.0, limit=2)


# Impedance from a port's reflection

@pytest.mark.parametrize("load", [15.0, 14.2 - 0.3j, 100.0, 1.0 + 5j])
def test_port_impedance_inverts_the_reflection(load):
    reflection = (load - 15) / (load + 15)
    assert measure.port_impedance(complex(reflection), 15) == pytest.approx(load)


def test_port_impedance_fails_on_an_open_or_a_nan():
    with pytest.raises(measure.MeasureError):
        measure.port_impedance(1 + 0j, 15)
    with pytest.raises(measure.MeasureError):
        measure.port_impedance(complex(float("nan"), 0), 15)
