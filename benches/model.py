#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's code and R_in, and R_in on transistors."""

import re
import resource
import sys
from pathlib import Path

# Import the model package ahead of the benches, since this file shares its name
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks  # noqa: E402
from model.predict import Bias, Stage, error_pct, predict, worst_error_pct  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from match import SLOPE  # noqa: E402
from measure import MeasureError  # noqa: E402

CODES = 32
# Points of the block sweep between codes. At one point a code the bits jump, and the sweep fell back to gmin
# stepping at most codes (90 s at typ in place of 4 s). At eight it still did so at fast_cold (134 s against 9 s).
POINTS_PER_CODE = 16
CHANNEL_DEVICES = [f"xq1{letter}" for letter in "abcdefgh"]
REPLICA_DEVICES = [f"xq1{letter}" for letter in "abcd"]
STAND_IN = 550
# Least DAC current at code 0 of a running PTAT core, about half of the value at every corner
PTAT_ON = 10e-6
PROBE = 0.2
SENSE_CURRENT = 40e-6
# Comparator run: auto-zero opens, both inputs step, and the preamplifier is read when the latch would strobe
AUTOZERO_OPENS = 20e-9
STEP_AT = 70e-9
STROBE_AT = 120e-9
EDGE = 1e-9
STEP_VOLTS = 9.6e-3
TEST_DIFFERENCE = 50e-6


def sweep_path():
    """The block sweep's states in order: code, STEP and HALF levels. The code rises with the test current low,
    STEP rises at code 31, the code falls with it high, and at code 0 STEP falls as HALF rises."""
    path = [(code, 0, 0) for code in range(CODES)]
    path += [(code, 1, 0) for code in reversed(range(CODES))]
    path.append((0, 0, 1))
    return path


def control_source(name, node, levels):
    """A control held at VDDA times a level that moves linearly between the sweep's states."""
    points = ", ".join(f"{position},{level}" for position, level in enumerate(levels))
    return f"B{name} {node} 0 V=v(vdda)*pwl(v(u), {points})"


def bias_circuit(corner):
    """The bias chain with ammeters on every reference and line, the replica on its line and the test pair, channel
    0 on its line and the other lines on stand-in resistors."""
    path = sweep_path()
    controls = [control_source(f"D{bit}", f"HD{bit}", [(code >> bit) & 1 for code, _, _ in path]) for bit in range(5)]
    controls += [control_source("STEP", "HSTEP", [step for _, step, _ in path]),
                 "BSTEPB HSTEP_B 0 V=v(vdda)-v(hstep)",
                 control_source("HALF", "HHALF", [half for _, _, half in path]),
                 "BREN HREN 0 V=v(vdda)", "VRENB HREN_B 0 0", "BBYP HBYP 0 V=v(vdda)", "VBYPB HBYP_B 0 0"]
    lines = "\n".join(f"VLINE{index} BIAS{index} X{index} 0\nRLOAD{index} X{index} VSS {STAND_IN}"
                      for index in range(1, decks.CHANNELS))
    return f"""
* supplies and the sweep's position
VSUPA VDDA 0 {{vdd}}
VGND VSS 0 0
VU U 0 0

* controls at the sweep's states
{chr(10).join(controls)}

* bias chain
XPTAT PA PB PG VBP IPDAC IPCTAT IPCASC VDDA VSS ptat_core
XCORE PG VBP PA PB PGL PGC PGR VBPC BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 REPL
+ TPG TNG REP_IN ZQ SINKR SINKZ VDDA VSS core
XDAC IPDAC HD0 HD1 HD2 HD3 HD4 HHALF VCAS DACL DACR VSS trim_dac
VMDAC DACL PGL 0
VMDACR DACR IREFR 0
XCTAT IPCTAT CTL CTR ICTT VCAS VSS ctat_ref
VMCT CTL PGL 0
VMCTR CTR IREFR 0
XCASC IPCASC IPDAC HREN HREN_B VCAS VCAS VCASR VCASR VBPC VDDA VSS casc_bias
XDIST PGL PGC PGR IREFR BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 REPL
+ HBYP HBYP_B HREN HREN_B VDDA VSS dist_mirror
XTEST REP_IN ZQ HSTEP HSTEP_B HREN HREN_B IPDAC ICTT TPG TNG SINKR SINKZ IBCMP VDDA VSS test_pair

* comparator bias load, the preamplifier's input diode
VMCMP IBCMP ICMP 0
XPCMP ICMP ICMP VDDA VDDA sg13_hv_pmos w=20u l=1u ng=2

* replica
VMREP REP_IN RIN 0
VMREPL REPL RX 0
XREP RIN RX VCASR VSS replica

* channel 0 and the stand-ins
VLINE0 BIAS0 X0 0
XCH0 IN0 X0 VCAS VSS channel
CCPL0 IN0 SRC0 {decks.COUPLING}
RSRC0 SRC0 VSS {decks.SOURCE}
{lines}

{decks.resistor_pad()}"""


def sweep_vectors():
    names = [f"i(vline{index})" for index in range(decks.CHANNELS)]
    names += ["i(vmdac)", "i(vmdacr)", "i(vmct)", "i(vmctr)", "i(vmrep)", "i(vmrepl)", "i(vzqfar)", "i(vmcmp)",
              "v(rin)", "v(zq)"]
    for cell, devices in (("xch0", CHANNEL_DEVICES), ("xrep", REPLICA_DEVICES)):
        names += [f"@q.{cell}.{device}.qnpn13g2[ic]" for device in devices]
        names += [f"@q.{cell}.{device}.qnpn13g2[gm]" for device in devices]
        names += [f"v({cell}.{device}.t)" for device in devices]
    return names


def start_state(corner, circuit):
    """A .nodeset for the block sweep below COLD: a supply ramp, then an isothermal operating point from it.

    ngspice solves a DC sweep's first point from scratch and loads no .nodeset there, but its fallback, the
    transient operating point, does. Started from scratch at -40 C, that fallback stopped on its time step."""
    ramped, count = re.subn(r"(?m)^VSUPA VDDA 0 \{vdd\}$", f"VSUPA VDDA 0 pwl(0 0 {decks.RAMP} {{vdd}})", circuit)
    if count != 1:
        raise MeasureError("the block circuit has no supply line to ramp")
    ramp_state = corner.folder / "blocks_ramp.ic"
    decks.solved(corner, "blocks_ramp", f"""{decks.preamble(corner, "pulsebias model blocks after a supply ramp", True)}
{ramped}
.control
save v(zq)
tran 10n {decks.RAMP_RUN} 0 {decks.RAMP_STEP} uic
wrnodev {ramp_state.name}
.endc
""")
    solved_state = corner.folder / "blocks_isothermal.ic"
    decks.solved(corner, "blocks_isothermal", f"""{decks.preamble(corner, "pulsebias model blocks isothermal", True)}
{circuit}
.include {decks.as_nodeset(corner, ramp_state)}
.control
op
wrnodev {solved_state.name}
.endc
""")
    return decks.as_nodeset(corner, solved_state)


def bias_sweep(corner):
    """Every block figure of the bias chain, the replica and the channel at each state of the sweep path."""
    names = sweep_vectors()
    last = len(sweep_path()) - 1
    # Below COLD the sweep's first point needs the transient operating point, which starts from the .nodeset. The
    # sweep holds no latch, and the PTAT core's state is checked below, so the fallback is allowed in this deck alone.
    circuit = bias_circuit(corner)
    start = start_state(corner, circuit) if decks.cold(corner) else None
    log = decks.run(corner, "blocks", f"""{decks.preamble(corner, "pulsebias model blocks against the code")}
{circuit}
{"" if start is None else f".include {start}"}
.control
set wr_singlescale
save {" ".join(names)}
dc vu 0 {last} {1 / POINTS_PER_CODE:g}
wrdata blocks.txt {" ".join(names)}
showmod q.xch0.xq1a.qnpn13g2 : re xre nf tnf tnom
showmod q.xrep.xq1a.qnpn13g2 : re xre nf tnf tnom
.endc
""")
    rows = measure.read_table(corner.folder / "blocks.txt", 1 + len(names), least=last * POINTS_PER_CODE + 1)
    states = {}
    for row in rows:
        position = row[0] * POINTS_PER_CODE
        if abs(position - round(position)) < 1e-6 and round(position) % POINTS_PER_CODE == 0:
            states[round(row[0])] = dict(zip(names, row[1:]))
    if sorted(states) != list(range(last + 1)):
        raise MeasureError(f"the block sweep gave {len(states)} of its {last + 1} states")
    if "transient op" in log.lower():
        print(f"note: the block sweep's first point at {corner.name} was solved as a transient operating point")
    cards = device_cards(log)
    if len(cards) != 2:
        raise MeasureError(f"the block sweep printed {len(cards)} device cards, not 2")
    path = sweep_path()
    if -states[0]["i(vmdac)"] < PTAT_ON:
        raise MeasureError(f"the DAC draws {-states[0]['i(vmdac)'] * 1e6:.3f} uA at code 0, so the PTAT core is off")
    low = {path[position][0]: states[position] for position in range(CODES)}
    high = {path[position][0]: states[position] for position in range(CODES, 2 * CODES)}
    return low, high, states[last], cards[0], cards[1]


def device_cards(log):
    """The model parameters that showmod printed, one dictionary a device."""
    cards = []
    for block in re.split(r"VBIC models", log)[1:]:
        card = {}
        for name in ("re", "xre", "nf", "tnf", "tnom"):
            found = re.search(rf"(?m)^\s*{name}\s+({measure.NUMBER})\s*$", block)
            if not found:
                raise MeasureError(f"showmod printed no {name}")
            card[name] = float(found[1])
        cards.append(card)
    return cards


def passives(corner):
    """R_F and R_b of the channel and the replica, read with their input devices off, and the replica device's
    V_BE temperature slope at its own current density."""
    log = decks.solved(corner, "passives", f"""{decks.preamble(corner, "pulsebias model passives")}
VGND VSS 0 0
VOFF OFF 0 0
VPCH INCH 0 {PROBE}
XCH INCH XCH OFF VSS channel
VPREP INREP 0 {PROBE}
XREP INREP XREP OFF VSS replica

* V_BE at one kelvin apart, self-heating off
ISENSE0 0 B0 {SENSE_CURRENT}
XQS0 B0 B0 VSS VSS npn13G2 Nx=1 selft=0
ISENSE1 0 B1 {SENSE_CURRENT}
XQS1 B1 B1 VSS VSS npn13G2 Nx=1 selft=0 dtemp=1
.control
op
let ch_feedback = ({PROBE} - v(xch.t)) / -i(vpch)
let ch_lower = v(xch.t) / -i(vpch)
let rep_feedback = ({PROBE} - v(xrep.t)) / -i(vprep)
let rep_lower = v(xrep.t) / -i(vprep)
let vbe_slope = v(b1) - v(b0)
print ch_feedback ch_lower rep_feedback rep_lower vbe_slope
.endc
""")
    return measure.printed_values(log, ["ch_feedback", "ch_lower", "rep_feedback", "rep_lower", "vbe_slope"])


def comparator_threshold(corner, common_replica, common_resistor, bias):
    """The step difference at which the auto-zeroed preamplifier's output crosses zero when the latch strobes.

    Two copies run side by side from the auto-zero state: one with equal steps on both inputs, one with the
    replica's step TEST_DIFFERENCE larger, which gives the gain. The latch's own offset is divided by that gain and
    is not simulated."""
    def wave(level, step):
        return f"pwl(0 {level} {STEP_AT} {level} {STEP_AT + EDGE} {level + step})"
    copies = []
    for index, extra in enumerate((0, TEST_DIFFERENCE)):
        copies.append(f"""VREP{index} SR{index} 0 {wave(common_replica, STEP_VOLTS + extra)}
RREP{index} SR{index} INP{index} 240
XCREP{index} INP{index} VSS cap_cmim w=63.3u l=63.3u
VZQ{index} SZ{index} 0 {wave(common_resistor, STEP_VOLTS)}
RZQ{index} SZ{index} INN{index} 240
CPAD{index} INN{index} VSS 2p
IBIAS{index} IB{index} 0 {bias}
XPRE{index} INP{index} INN{index} OUTP{index} OUTN{index} AZ AZ_B IB{index} VDDA VSS comp_preamp
XARM{index} OUTP{index} OUTN{index} VSS Q{index} QB{index} VDDA VSS strongarm""")
    decks.solved(corner, "comparator", f"""{decks.preamble(corner, "pulsebias model comparator threshold")}
VSUPA VDDA 0 {{vdd}}
VSUPD VDDD 0 {{vddd}}
VGND VSS 0 0

* auto-zero control through a driver's resistance
VAZ AZL 0 dc {corner.vddd} pwl(0 {corner.vddd} {AUTOZERO_OPENS} {corner.vddd} {AUTOZERO_OPENS + EDGE} 0)
RAZ AZL AZD 2k
XUAZ AZD AZ AZ_B VDDD VDDA VSS level_up
{chr(10).join(copies)}
.control
set wr_singlescale
save v(outp0) v(outn0) v(outp1) v(outn1)
tran 0.2n {STROBE_AT + 10e-9:g} 0 0.2n
wrdata comparator.txt v(outp0) v(outn0) v(outp1) v(outn1)
.endc
""")
    rows = measure.read_table(corner.folder / "comparator.txt", 5)
    times = [row[0] for row in rows]
    equal, larger = (measure.value_at(times, [row[1 + 2 * copy] - row[2 + 2 * copy] for row in rows], STROBE_AT)
                     for copy in (0, 1))
    if times[-1] < STROBE_AT:
        raise MeasureError(f"the comparator run ended at {times[-1]:g} s, before the strobe")
    found = {"equal": equal, "larger": larger}
    gain = (found["larger"] - found["equal"]) / TEST_DIFFERENCE
    if abs(gain) < 10:
        raise MeasureError(f"the preamplifier's gain at the strobe is {gain:.3g}, so the comparator did not resolve")
    return -found["equal"] / gain, gain


def stage_tables(states, cell, devices, line_vector):
    """h and the temperature rise against the total collector current, and the divider's share against the line."""
    injection, heating, share = [], [], []
    for state in states:
        collector = sum(state[f"@q.{cell}.{device}.qnpn13g2[ic]"] for device in devices)
        conductance = sum(state[f"@q.{cell}.{device}.qnpn13g2[gm]"] for device in devices)
        rise = sum(state[f"v({cell}.{device}.t)"] for device in devices) / len(devices)
        injection.append((collector, conductance, rise))
        heating.append((collector, rise))
        share.append((state[line_vector], state[line_vector] - collector))
    return injection, heating, share


def make_stage(corner, card, feedback, lower_leg, instances, measured, vbe_slope=0.0):
    injection, heating, share = measured
    emission = lambda rise: blocks.emission_coefficient(card["nf"], card["tnf"], corner.temp + rise, card["tnom"])
    table = [(collector, blocks.high_injection(conductance, collector, emission(rise), corner.temp + rise))
             for collector, conductance, rise in injection]
    return Stage(feedback, lower_leg, instances, card["re"], card["xre"], card["nf"], card["tnf"], card["tnom"],
                 table, heating, share, vbe_slope)


def main():
    corner = decks.Corner()

    # Block runs
    resistors = passives(corner)
    low, high, half_state, channel_card, replica_card = bias_sweep(corner)
    codes = range(CODES)
    dac = [-low[code]["i(vmdac)"] for code in codes]
    dac_replica = [-low[code]["i(vmdacr)"] for code in codes]
    ctat = -sum(low[code]["i(vmct)"] for code in codes) / CODES
    ctat_replica = -sum(low[code]["i(vmctr)"] for code in codes) / CODES
    line_ratios = [[low[code][f"i(vline{index})"] / (dac[code] + -low[code]["i(vmct)"]) for index in range(decks.CHANNELS)]
                   for code in codes]
    replica_ratios = [low[code]["i(vmrepl)"] / (dac_replica[code] + -low[code]["i(vmctr)"]) for code in codes]
    step_replica = [high[code]["i(vmrep)"] - low[code]["i(vmrep)"] for code in codes]
    step_resistor = [high[code]["i(vzqfar)"] - low[code]["i(vzqfar)"] for code in codes]
    half = -half_state["i(vmdac)"] - dac[0]

    channel = make_stage(corner, channel_card, resistors["ch_feedback"], resistors["ch_lower"], len(CHANNEL_DEVICES),
                         stage_tables([low[code] for code in codes], "xch0", CHANNEL_DEVICES, "i(vline0)"))
    replica_states = [low[code] for code in codes] + [high[code] for code in codes]
    injection, heating, _ = stage_tables(replica_states, "xrep", REPLICA_DEVICES, "i(vmrepl)")
    _, _, share_low = stage_tables([low[code] for code in codes], "xrep", REPLICA_DEVICES, "i(vmrepl)")
    replica = make_stage(corner, replica_card, resistors["rep_feedback"], resistors["rep_lower"], len(REPLICA_DEVICES),
                         (injection, heating, share_low), resistors["vbe_slope"])

    # Comparator at the levels of the middle code
    middle = low[CODES // 2]
    comparator_bias = -middle["i(vmcmp)"]
    threshold, comparator_gain = comparator_threshold(corner, middle["v(rin)"], middle["v(zq)"], comparator_bias)

    bias = Bias(dac, dac_replica, half, ctat, ctat_replica, line_ratios, replica_ratios, step_replica, step_resistor,
                threshold=threshold)
    prediction = predict(bias, channel, replica, corner.temp)

    # Block figures
    print("figures from the model's block runs at this corner, schematic blocks and the extracted core")
    print(f"r_f_ohm = {channel.feedback:.4f}")
    print(f"r_b_ohm = {channel.lower_leg:.3f}")
    print(f"rep_r_f_ohm = {replica.feedback:.3f}")
    print(f"rep_r_b_ohm = {replica.lower_leg:.2f}")
    print(f"n_f = {blocks.emission_coefficient(channel.emission, channel.emission_slope, corner.temp, channel.nominal_celsius):.5f}")
    print(f"r_e_instance_ohm = {channel_card['re']:.4f}")
    print(f"rep_r_e_instance_ohm = {replica_card['re']:.4f}")
    print(f"r_e_over_n_ohm = {blocks.emitter_resistance(channel_card['re'], channel_card['xre'], corner.temp, channel_card['tnom']) / len(CHANNEL_DEVICES):.4f}")
    print(f"vbe_slope_mv_per_k = {resistors['vbe_slope'] * 1e3:.4f}")
    for code in (0, CODES // 2, CODES - 1):
        collector, h = channel.injection[code]
        print(f"ch_ic_ma_code{code} = {collector * 1e3:.5f}")
        print(f"ch_h_code{code} = {h:.5f}")
        print(f"ch_inv_gprime_ohm_code{code} = {channel.inverse_gprime(collector, corner.temp):.4f}")
        print(f"ch_share_ma_code{code} = {channel.share[code][1] * 1e3:.5f}")
        print(f"ch_rise_k_code{code} = {channel.heating[code][1]:.4f}")
        collector, h = replica.injection[code]
        print(f"rep_ic_ua_low_code{code} = {collector * 1e6:.4f}")
        print(f"rep_h_low_code{code} = {h:.5f}")
        print(f"rep_rise_k_low_code{code} = {replica.heating[code][1]:.4f}")
        print(f"rep_share_ua_code{code} = {replica.share[code][1] * 1e6:.4f}")
    for code in codes:
        print(f"dac_ua_code{code} = {dac[code] * 1e6:.5f}")
    for code in (0, CODES // 2, CODES - 1):
        print(f"dac_replica_ua_code{code} = {dac_replica[code] * 1e6:.5f}")
        print(f"line_ratio_code{code} = {line_ratios[code][0]:.5f}")
        print(f"replica_ratio_code{code} = {replica_ratios[code]:.5f}")
        print(f"step_replica_ua_code{code} = {step_replica[code] * 1e6:.5f}")
        print(f"step_resistor_ua_code{code} = {step_resistor[code] * 1e6:.5f}")
    print(f"half_leg_ua = {half * 1e6:.5f}")
    print(f"ctat_ua = {ctat * 1e6:.5f}")
    print(f"ctat_replica_ua = {ctat_replica * 1e6:.5f}")
    print(f"comparator_bias_ua = {comparator_bias * 1e6:.4f}")
    print(f"comparator_gain = {comparator_gain:.2f}")
    print(f"comparator_threshold_uv = {threshold * 1e6:.3f}")

    # Prediction
    print("figures from the model")
    for code in range(max(prediction.code - 1, 0), min(prediction.code + 2, CODES)):
        print(f"model_rep_r_in_ohm_code{code} = {prediction.replica_ohm[code]:.3f}")
        print(f"model_step_difference_uv_code{code} = {prediction.differences[code] * 1e6:.3f}")
    print(f"model_crossing = {prediction.crossing:.3f}")
    print(f"model_code = {prediction.code}")
    for index in range(decks.CHANNELS):
        print(f"model_line{index}_ma = {prediction.lines[index] * 1e3:.5f}")
        print(f"model_r_in{index}_ohm = {prediction.r_in[index]:.4f}")

    # Transistors
    print("figures from the transistors, the whole analog top at this corner")
    crossing, code, seen = measure.crossing_from(
        lambda trial: decks.step_difference(corner, trial, with_channels=False), prediction.code, SLOPE)
    for trial, value in seen.items():
        print(f"step_difference_uv_code{trial} = {value * 1e6:.3f}")
    print(f"crossing = {crossing:.3f}")
    if not 0 <= code <= 31:
        raise MeasureError(f"the transistors' crossing at {crossing:.3f} lies outside the codes")
    print(f"cal_code = {code}")
    print(f"code_difference_lsb = {prediction.code - code}")
    lines, impedances = decks.small_signal(corner, code)
    transistors = [magnitude for [(magnitude, _)] in impedances]
    for index, current in enumerate(lines):
        print(f"line{index}_ma = {current * 1e3:.5f}")
    for index, magnitude in enumerate(transistors):
        print(f"r_in{index}_ohm = {magnitude:.4f}")

    # Agreement
    for index in range(decks.CHANNELS):
        error = error_pct(prediction.r_in[index], transistors[index])
        print(f"r_in{index}_error_signed_pct = {error:.4f}")
        print(f"r_in_error_pct = {abs(error):.4f}")
    worst, index = worst_error_pct(prediction.r_in, transistors)
    print(f"worst_r_in_error_pct = {worst:.4f} at channel {index}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, blocks.ModelError) as problem:
        sys.exit(f"model bench: {problem}")
