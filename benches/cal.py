#!/usr/bin/env python3
"""Calibration bench: supply ramp and search with the sequencer, then R_in and the best code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

RAMP_END = 10e-6
# The clock starts 0.95 us before reset is released, at the phase it would have had from 50 ns
CLOCK_START = 9.05e-6
# The clock stops at 19 us, after DONE, because its edges cost time steps through the idle window
CLOCK_CYCLES = 100
# Most time steps of the run follow the clock's edges, which the default chgtol of 1e-14 resolves far finer
# than any figure needs. At 1e-12 and 5e-13 the fast_cold run stalled at 3.7 and 5.1 us, during the ramp.
CHARGE_TOLERANCE = 3e-13
# Steps are held to 10 ns. A longer step across the PTAT core's start-up, where NB turns on the buffers' tails
# and the DAC, stopped the transient at 5.77 us at slow process, 2.75 V and -40 C with "timestep too small".
MAX_STEP = 10e-9
STOP = 22e-6
IDLE_WINDOW = (21e-6, 22e-6)
AGREEMENT = 0.01
# The sequencer runs in d_cosim and draws nothing from VDDD, so its idle power is added as an estimate: 21.1 uW
# from the flow's report_power at typical with only the 10 MHz clock toggling (make flow on commit 346559b)
LOGIC_IDLE = 21.1e-6
# Channel 0's input impedance over this band, for the datasheet's plot
SWEEP = (10e6, 1e9, 10)
# The code row judges the best-code search at typical alone
SEARCH_CORNERS = ("typ",)
# One code moves the step difference by about this much
SLOPE = -145e-6
REPLICA_NODES = {"x": "xdut.xana.repl", "t": "xdut.xana.xrep.t", "y": "xdut.xana.xrep.y", "in": "xdut.xana.rep_in",
                 "vcasr": "xdut.xana.vcasr"}
PROBES = ["v(done)", "v(err)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(xdut.step)",
          "v(xdut.xana.repl)", "v(xdut.xana.rep_in)", "v(xdut.d4)", "v(xdut.d3)", "v(xdut.d2)", "v(xdut.d1)", "v(xdut.d0)",
          "i(vsupa)", "i(vsupd)"] + [f"i(vline{index})" for index in range(decks.CHANNELS)]


def transient(corner):
    lines = f"""{decks.calibration_top(corner, "pulsebias calibration transient", RAMP_END, CLOCK_START, CLOCK_CYCLES,
                       CHARGE_TOLERANCE)}
.control
save {' '.join(PROBES)}
tran 20n {STOP} 0 {MAX_STEP} uic
wrdata tran.txt {' '.join(PROBES)}
wrnodev tran_end.ic
.endc
"""
    decks.run(corner, "tran", lines)
    rows = measure.read_table(corner.folder / "tran.txt", 2 * len(PROBES))
    times = [row[0] for row in rows]
    return times, {probe: [row[2 * index + 1] for row in rows] for index, probe in enumerate(PROBES)}


def read_code(times, waves, level, time):
    return sum((measure.value_at(times, waves[f"v(code{bit})"], time) > level) << bit for bit in range(5))


def main():
    corner = decks.Corner()
    level = corner.vddd / 2

    # Ramp and calibrate
    times, waves = transient(corner)
    done_at = measure.first_rise(times, waves["v(done)"], level)
    if done_at is None:
        raise MeasureError("DONE never rose")
    code = read_code(times, waves, level, STOP - 0.1e-6)
    error_flag = measure.value_at(times, waves["v(err)"], STOP - 0.1e-6) > level
    print(f"done_us = {(done_at - RAMP_END) * 1e6:.4f}")
    print(f"code = {code}")
    print(f"err = {int(error_flag)}")

    # Replica X in both step states
    steps = measure.every_rise(times, waves["v(xdut.step)"], level)
    if len(steps) != 5:
        raise MeasureError(f"the test current stepped {len(steps)} times, not 5")
    low = [measure.value_at(times, waves["v(xdut.xana.repl)"], time - 10e-9) for time in steps]
    high = [measure.value_at(times, waves["v(xdut.xana.repl)"], time + 140e-9) for time in steps]
    print(f"rep_x_low_v = {min(low):.4f}")
    print(f"rep_x_low_max_v = {max(low):.4f}")
    print(f"rep_x_high_v = {min(high):.4f}")
    print(f"rep_x_high_max_v = {max(high):.4f}")

    # Idle power after DONE, channel lines excluded
    lines_idle = [measure.average(times, waves[f"i(vline{index})"], *IDLE_WINDOW) for index in range(decks.CHANNELS)]
    analog = -measure.average(times, waves["i(vsupa)"], *IDLE_WINDOW)
    logic = -measure.average(times, waves["i(vsupd)"], *IDLE_WINDOW)
    power = measure.idle_power(corner.vdd, analog, lines_idle, corner.vddd, logic)
    print(f"power_measured_mw = {power * 1e3:.5f}")
    print(f"power_logic_estimate_mw = {LOGIC_IDLE * 1e3:.5f}")
    print(f"power_mw = {(power + LOGIC_IDLE) * 1e3:.5f}")

    # Idle replica at the end of the run
    state = decks.node_voltages(corner.folder / "tran_end.ic")
    idle = {}
    for name, node in REPLICA_NODES.items():
        if node not in state:
            raise MeasureError(f"tran_end.ic holds no voltage for {node}")
        idle[name] = float(state[node])
        print(f"rep_idle_{name}_v = {idle[name]:.4f}")
    print(f"rep_idle_q2_vbc_v = {idle['vcasr'] - idle['x']:.4f}")

    # Channels at the code found
    lines_done = [measure.value_at(times, waves[f"i(vline{index})"], done_at + 0.2e-6) for index in range(decks.CHANNELS)]
    lines_end = [measure.value_at(times, waves[f"i(vline{index})"], STOP) for index in range(decks.CHANNELS)]
    # Start the S-parameter run's operating point from the transient's end, not from a supply ramp of its own
    start = decks.frozen_state(corner, corner.folder / "tran_end.ic")
    lines_op, impedances = decks.small_signal(corner, code, nodeset=start, band=SWEEP)
    for index in range(decks.CHANNELS):
        print(f"line{index}_ma_done = {lines_done[index] * 1e3:.5f}")
        print(f"line{index}_ma_end = {lines_end[index] * 1e3:.5f}")
        print(f"line{index}_ma_op = {lines_op[index] * 1e3:.5f}")
    for index, [(magnitude, phase)] in enumerate(impedances):
        print(f"r_in_ohm = {magnitude:.4f}")
        print(f"r_in{index}_phase_deg = {phase:.3f}")
    if not (measure.agree(lines_op, lines_done, AGREEMENT) and measure.agree(lines_op, lines_end, AGREEMENT)):
        raise MeasureError("the line currents of the transient after DONE differ by more than 1 % from the "
                           "operating point of the .ac run, so R_in was not measured in the state the sequencer left")

    # Best code by a frozen-code search of the replica
    if corner.name not in SEARCH_CORNERS:
        print(f"note: the best-code search runs at {', '.join(SEARCH_CORNERS)} alone, where the code row judges it")
        return
    crossing, kept, seen = measure.crossing_from(lambda trial: decks.step_difference(corner, trial), code, SLOPE)
    for trial, difference in seen.items():
        print(f"step_difference_uv_code{trial} = {difference * 1e6:.3f}")
    print(f"best_crossing = {crossing:.3f}")
    print(f"best_code = {kept}")
    print(f"code_error_lsb = {abs(code - kept)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"cal bench: {problem}")
