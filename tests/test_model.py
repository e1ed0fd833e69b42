"""Known-answer tests of the error model and the model bench's readers."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402
from model.blocks import ModelError  # noqa: E402
from model.predict import Bias, Stage, error_pct, predict, worst_error_pct  # noqa: E402

# Load the bench under its own name, since it shares the package's
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

ROOM = 27.0


# Block equations

def test_thermal_voltage_at_room_temperature():
    assert blocks.thermal_voltage(ROOM) == pytest.approx(25.865e-3, rel=1e-4)
    assert blocks.thermal_voltage(126.85) / blocks.thermal_voltage(-73.15) == pytest.approx(2.0)


def test_inverse_transconductance_of_the_channel():
    # 2 mA over 64 emitters of 28.5 Ohm, no high injection
    assert blocks.inverse_transconductance(2e-3, 1.0, ROOM, 0.0, 28.5, 64) == pytest.approx(12.933 + 0.4453, abs=1e-3)


def test_inverse_transconductance_halves_with_twice_the_current():
    first = blocks.inverse_transconductance(1e-3, 1.018, ROOM, 0.0, 0.0, 64)
    second = blocks.inverse_transconductance(2e-3, 1.018, ROOM, 0.0, 0.0, 64)
    assert first == pytest.approx(2 * second)


def test_high_injection_raises_the_inverse_transconductance():
    plain = blocks.inverse_transconductance(2e-3, 1.0, ROOM, 0.0, 0.0, 64)
    assert blocks.inverse_transconductance(2e-3, 1.0, ROOM, 0.5, 0.0, 64) == pytest.approx(2 * plain)


def test_high_injection_from_an_operating_point_round_trip():
    collector, emission = 2e-3, 1.018
    transconductance = collector * (1 - 0.013) / (emission * blocks.thermal_voltage(ROOM))
    assert blocks.high_injection(transconductance, collector, emission, ROOM) == pytest.approx(0.013)


def test_input_resistance_known_answer():
    # R_F = 150, R_b = 1460 and 1/g' = 13.8 give 15.07 Ohm
    assert blocks.input_resistance(150.0, 1460.0, 1 / 13.8) == pytest.approx(1610 / (1 + 1460 / 13.8))
    assert blocks.input_resistance(150.0, 1460.0, 1 / 13.8) == pytest.approx(15.07, abs=0.01)


def test_input_resistance_falls_as_transconductance_rises():
    assert blocks.input_resistance(150.0, 1460.0, 2 / 13.8) < blocks.input_resistance(150.0, 1460.0, 1 / 13.8)


def test_line_and_collector_currents():
    line = blocks.line_current(32e-6, 8e-6, 63.5)
    assert line == pytest.approx(2.54e-3)
    assert blocks.collector_current(line, 0.52e-3) == pytest.approx(2.02e-3)
    with pytest.raises(ModelError):
        blocks.collector_current(0.5e-3, 0.52e-3)


def test_temperature_laws_of_the_card():
    assert blocks.emitter_resistance(28.5, -0.42, ROOM, ROOM) == pytest.approx(28.5)
    assert blocks.emitter_resistance(28.5, -0.42, -40, ROOM) == pytest.approx(28.5 * (233.15 / 300.15) ** -0.42)
    assert blocks.emission_coefficient(1.018, 1.5e-4, 125, ROOM) == pytest.approx(1.018 * (1 + 1.5e-4 * 98))


def test_interpolate_inside_and_past_the_ends():
    table = [(3.0, 30.0), (1.0, 10.0), (2.0, 20.0)]
    assert blocks.interpolate(table, 1.5) == pytest.approx(15.0)
    assert blocks.interpolate(table, 4.0) == pytest.approx(40.0)
    assert blocks.interpolate(table, 0.0) == pytest.approx(0.0)


@pytest.mark.parametrize("table", [[(1.0, 2.0)], [(1.0, 2.0), (1.0, 3.0)], [(1.0, float("nan")), (2.0, 3.0)]])
def test_interpolate_fails_on_a_short_or_garbled_table(table):
    with pytest.raises(ModelError):
        blocks.interpolate(table, 1.5)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "15", None])
def test_equations_fail_on_garbled_numbers(bad):
    with pytest.raises(ModelError):
        blocks.input_resistance(150.0, bad, 0.07)
    with pytest.raises(ModelError):
        blocks.inverse_transconductance(bad, 1.0, ROOM, 0.0, 28.5, 64)


def test_equations_fail_outside_their_range():
    with pytest.raises(ModelError):
        blocks.inverse_transconductance(-1e-3, 1.0, ROOM, 0.0, 28.5, 64)
    with pytest.raises(ModelError):
        blocks.inverse_transconductance(1e-3, 1.0, ROOM, 1.2, 28.5, 64)
    with pytest.raises(ModelError):
        blocks.thermal_voltage(-300)


@pytest.mark.parametrize("crossing", [0.4, 7.5, 15.2, 30.9])
def test_search_keeps_the_largest_code_above(crossing):
    assert blocks.search(lambda code: code < crossing) == math.floor(crossing)


def test_search_at_the_ends():
    assert blocks.search(lambda code: True) == 31
    assert blocks.search(lambda code: False) == 0


# Prediction

def flat_stage(feedback, lower_leg, instances, share):
    """A stage with no high injection, no self-heating and no emitter resistance."""
    currents = [(1e-6, 0.0), (1.0, 0.0)]
    return Stage(feedback, lower_leg, instances, 0.0, 0.0, 1.0, 0.0, ROOM, currents, currents,
                 [(1e-6, share), (1.0, share)])


def test_chord_of_a_small_step_is_the_small_signal_value():
    replica = flat_stage(2288.0, 23360.0, 4, 30e-6)
    collector = 120e-6
    small = replica.input_resistance(collector, ROOM)
    assert replica.chord(collector, 1e-9, ROOM) == pytest.approx(small, rel=1e-5)


def test_chord_of_the_test_step_lies_between_its_ends():
    replica = flat_stage(2288.0, 23360.0, 4, 30e-6)
    low = 100e-6
    chord = replica.chord(low, 40e-6, ROOM)
    # The step lifts I_C by about 45 uA, so the chord lies below the low state's value and above the high one's
    assert replica.input_resistance(150e-6, ROOM) < chord < replica.input_resistance(low, ROOM)


def test_chord_fails_on_a_falling_step():
    with pytest.raises(ModelError):
        flat_stage(2288.0, 23360.0, 4, 30e-6).chord(100e-6, -40e-6, ROOM)


def scaled_bias(threshold=0.0, codes=32):
    dac = [24e-6 + 0.52e-6 * code for code in range(codes)]
    return Bias(dac, dac, 0.26e-6, 8e-6, 8e-6, [[63.5] * 8 for _ in range(codes)], [63.5 / 16] * codes,
                [40e-6] * codes, [40e-6] * codes, threshold=threshold)


# The replica's share is taken in the low state of the test step, about half the step's 45 uA of collector current
# above its share at rest
LOW_STATE_SHARE = 0.52e-3 / 16 + 22e-6


def test_prediction_is_the_largest_code_above_the_resistor():
    channel = flat_stage(143.0, 1460.0, 8, 0.52e-3)
    replica = flat_stage(143.0 * 16, 1460.0 * 16, 4, LOW_STATE_SHARE)
    prediction = predict(scaled_bias(), channel, replica, ROOM)
    assert 0 < prediction.code < 31
    assert prediction.differences[prediction.code] > 0 >= prediction.differences[prediction.code + 1]
    assert prediction.code <= prediction.crossing < prediction.code + 1
    # With the channel at 16 times the replica's current, R_in near the code is near 240 / 16
    assert prediction.r_in[0] == pytest.approx(15.0, rel=0.05)


def test_a_positive_comparator_threshold_lowers_the_code():
    channel = flat_stage(143.0, 1460.0, 8, 0.52e-3)
    replica = flat_stage(143.0 * 16, 1460.0 * 16, 4, LOW_STATE_SHARE)
    plain = predict(scaled_bias(), channel, replica, ROOM)
    shifted = predict(scaled_bias(threshold=600e-6), channel, replica, ROOM)
    assert shifted.code < plain.code
    assert shifted.crossing == pytest.approx(plain.crossing - 4, abs=1)


def test_bias_fails_with_a_missing_code():
    with pytest.raises(ModelError):
        scaled_bias(codes=31)


def test_error_is_signed_against_the_transistors():
    assert error_pct(15.3, 15.0) == pytest.approx(2.0)
    assert error_pct(14.7, 15.0) == pytest.approx(-2.0)
    with pytest.raises(ModelError):
        error_pct(15.0, 0.0)


def test_worst_error_in_either_order():
    assert worst_error_pct([15.3, 14.4], [15.0, 15.0]) == (pytest.approx(-4.0), 1)
    assert worst_error_pct([14.4, 15.3], [15.0, 15.0]) == (pytest.approx(-4.0), 0)
    assert worst_error_pct([15.6, 14.7], [15.0, 15.0]) == (pytest.approx(4.0), 0)
    with pytest.raises(ModelError):
        worst_error_pct([15.0], [15.0, 15.0])


# Readers of the model bench

SHOWMOD = """ VBIC models (Vertical Bipolar Inter-Company Model)
      model xch0.xq1a:npn13g2_nx_

         re                 3.565
        xre                 -0.42
         nf                 1.018
        tnf               0.00015
       tnom                    27
"""


def test_device_cards_read_showmod():
    cards = bench.device_cards(SHOWMOD + SHOWMOD.replace("3.565", "28.52"))
    assert [card["re"] for card in cards] == [3.565, 28.52]
    assert cards[0]["xre"] == -0.42 and cards[0]["tnom"] == 27


def test_device_cards_fail_on_a_missing_parameter():
    with pytest.raises(bench.MeasureError):
        bench.device_cards(SHOWMOD.replace("tnf", "tnx"))


def test_sweep_path_visits_every_code_in_both_step_states():
    path = bench.sweep_path()
    assert [state[0] for state in path[:32] if state[1] == 0] == list(range(32))
    assert sorted(state[0] for state in path[32:64] if state[1] == 1) == list(range(32))
    assert path[-1] == (0, 0, 1)
    # Every neighbouring pair of states differs in one code step or one control
    for before, after in zip(path, path[1:]):
        assert abs(before[0] - after[0]) <= 1
