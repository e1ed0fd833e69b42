"""Deck parts and ngspice runs shared by the command benches."""

import os
import re
import subprocess
from pathlib import Path

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CHANNELS = 8
CONTROLS = ["D4", "D3", "D2", "D1", "D0", "HALF", "BYP", "REN", "AZ", "STEP", "STROBE"]
LINE_PORTS = " ".join(f"BIAS{index}" for index in range(CHANNELS))
STEP_AT = 0.2e-6
STEP_END = 1.5e-6
STEP_SETTLED = 3e-6
# Longer steps across a control edge drive the kit HBT's self-heating node to NaN at -40 C
MAX_STEP = 1e-9
POWER_UP = 4e-6
LINES_END = 3.5e-6
LINES_SETTLED = 5e-4


class Corner:
    """The conditions that signoff hands a command bench."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddd = float(os.environ["SIGNOFF_VDDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
        self.seed = os.environ.get("SIGNOFF_SEED", "")


def preamble(corner, title):
    """Title, models, the bench's cells and the top level."""
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/cells/pulsebias.spice",
        f".param vddd={corner.vddd}",
        "",
    ])


def channels(source_ac=0):
    """Eight channels, each fed from a 15 Ohm source through an AC coupling capacitor, with an ammeter in its line."""
    lines = ["* channels"]
    for index in range(CHANNELS):
        lines += [
            f"VLINE{index} BIAS{index} X{index} 0",
            f"XCH{index} IN{index} X{index} VCAS VSS channel",
            f"VIN{index} IN{index} CIN{index} 0",
            f"CCPL{index} CIN{index} SRC{index} 1n",
            f"RSRC{index} SRC{index} GEN{index} 15",
            f"VGEN{index} GEN{index} 0 dc 0 ac {source_ac}",
        ]
    return "\n".join(lines) + "\n"


def resistor_pad():
    """The external 240 Ohm 0.1 % resistor returned to 1 V, with pad and board capacitance."""
    return "* external resistor\nRZQ ZQ ZQFAR 240\nVZQFAR ZQFAR 0 1.0\nCPAD ZQ 0 2p\n"


def frozen(corner, levels, waves=None):
    """The analog top with its control inputs held at logic levels, as the sequencer leaves them.

    waves gives a source value in place of a level, for a control that moves during a run."""
    waves = waves or {}
    missing = [name for name in CONTROLS if name not in levels]
    if missing:
        raise MeasureError(f"no level given for {', '.join(missing)}")
    lines = ["* frozen controls", "VSUPA VDDA 0 {vdd}", "VGND VSS 0 0", "VSUPD VDDD 0 {vddd}"]
    for name in CONTROLS:
        lines.append(f"VC{name} {name} 0 {waves.get(name, corner.vddd if levels[name] else 0)}")
    lines.append(f"XANA VDDA VSS VDDD {' '.join(CONTROLS)} DEC ZQ VCAS {LINE_PORTS} pulsebias_analog")
    return "\n".join(lines) + "\n"


def edge(corner, start, end, offset=0.0):
    """A control edge at STEP_AT after offset, from one logic level to the other."""
    low, high = (corner.vddd if start else 0), (corner.vddd if end else 0)
    return f"pwl(0 {low} {offset + STEP_AT} {low} {offset + STEP_AT + 10e-9} {high})"


def frozen_transient(corner, name, levels, moving, loads, probes, measures, temperature=None, supply=None, end=None):
    """A short transient of the frozen top in which the controls named in moving switch at STEP_AT.

    It starts from the operating point. Where that fails to converge, as it does at some codes at -40 C when the
    kit HBT's self-heating stalls, the run is repeated from a supply ramp, with every time shifted by POWER_UP,
    and with other step limits.
    measures(offset) gives the .meas lines. Returns the log, and the state at the end as .nodeset lines."""
    end = STEP_END if end is None else end
    # Each later attempt starts from a supply ramp; the step limits differ because a NaN in the HBT's self-heating
    # node at a control edge comes and goes with the exact time points
    attempts = [(0.0, MAX_STEP), (POWER_UP, MAX_STEP), (POWER_UP, 2 * MAX_STEP), (POWER_UP, MAX_STEP / 2)]
    for number, (offset, max_step) in enumerate(attempts):
        waves = {control: edge(corner, before, after, offset) for control, (before, after) in moving.items()}
        text = frozen(corner, levels, waves)
        analog = supply if supply is not None else "{vdd}"
        if offset:
            text = text.replace("VSUPA VDDA 0 {vdd}", f"VSUPA VDDA 0 pwl(0 0 {POWER_UP / 2} {analog})")
            text = text.replace("VSUPD VDDD 0 {vddd}", f"VSUPD VDDD 0 pwl(0 0 {POWER_UP / 2} {corner.vddd})")
        else:
            text = text.replace("VSUPA VDDA 0 {vdd}", f"VSUPA VDDA 0 {analog}")
        lines = f"""{preamble(corner, f"pulsebias frozen transient {name}")}
{text}
{loads}
{resistor_pad()}
.control
{"" if temperature is None else f"option temp={temperature}"}
save {probes}
tran 5n {offset + end + 20e-9} 0 {max_step}{" uic" if offset else ""}
{measures(offset)}
wrnodev {name}_state.ic
.endc
"""
        try:
            log = run(corner, f"{name}_try{number}" if number else name, lines)
            break
        except MeasureError:
            if number == len(attempts) - 1:
                raise
            print(f"note: {name} failed at attempt {number + 1}, so it is run again from a supply ramp", flush=True)
    state = corner.folder / f"{name}_state.ic"
    nodes = [line.replace(".ic ", ".nodeset ", 1) for line in state.read_text().split("\n") if line.startswith(".ic ")]
    if not nodes:
        raise MeasureError(f"{state} holds no node voltages")
    target = corner.folder / f"{name}_state.nodeset"
    target.write_text("* node voltages at the end of the run\n" + "\n".join(nodes) + "\n")
    return log, target


def settled_state(corner, levels, tag, temperature=None, with_channels=True, supply=None):
    """Node voltages of the frozen state as .nodeset lines, reached by a transient from the calibration state.

    An operating point solved from scratch with the replica off fails to converge at -40 C, where the kit HBT's
    self-heating stalls, so later runs start from these values."""
    # The filter bypass carries no DC current, so closing it here only settles the lines faster
    _, state = frozen_transient(corner, f"{tag}_state", levels | {"BYP": 1, "REN": 1}, {"REN": (1, levels["REN"])},
                                channels() if with_channels else line_loads(), "v(zq)", lambda offset: "",
                                temperature, supply)
    return state


def code_levels(code, **others):
    """Control levels for a DAC code (0 to 31) and the other controls by name."""
    if not 0 <= code <= 31:
        raise MeasureError(f"code {code} is outside 0 to 31")
    levels = {f"D{bit}": (code >> bit) & 1 for bit in range(5)}
    return levels | others


def run(corner, name, text, minutes=10):
    """Run one deck in the bench's folder and return its log. Any ngspice error fails the bench."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text if text.rstrip().endswith(".end") else text + "\n.end\n")
    log = corner.folder / f"{name}.log"
    print(f"running {name} at {corner.name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    trouble = [line for line in output.split("\n")
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!|no such vector", line)]
    if done.returncode != 0 or trouble:
        raise MeasureError(f"{name} failed at {corner.name}: {(trouble or ['exit code %d' % done.returncode])[0].strip()}; see {log}")
    return output


def small_signal(corner, code, temperature=None, tag="ac", sweep=True, measured=tuple(range(CHANNELS))):
    """Operating point and .ac of the channels with the controls that the sequencer leaves after DONE.

    Each channel's impedance comes from an .ac run in which its own source alone is driven, as a strip drives it."""
    levels = code_levels(code, HALF=1, BYP=0, REN=0, AZ=0, STEP=0, STROBE=0)
    state = settled_state(corner, levels, tag, temperature)
    lets = "\n".join(f"let line{index} = i(vline{index})\nprint line{index}" for index in range(CHANNELS))
    runs = []
    for index in measured:
        runs += [f"alter @vgen{index}[acmag] = 1", "ac dec 40 10meg 1g",
                 f"wrdata {tag}{index}.txt v(in{index}) i(vin{index})", f"alter @vgen{index}[acmag] = 0"]
    lines = f"""{preamble(corner, "pulsebias channels at the calibrated code")}
{frozen(corner, levels)}
{channels()}
{resistor_pad()}
.include {state}
.control
{"" if temperature is None else f"option temp={temperature}"}
op
{lets}
{chr(10).join(runs) if sweep else ""}
.endc
"""
    log = run(corner, tag, lines)
    lines_op = measure.printed_values(log, [f"line{index}" for index in range(CHANNELS)])
    if not sweep:
        return [lines_op[f"line{index}"] for index in range(CHANNELS)], []
    impedances = []
    for index in measured:
        rows = measure.read_table(corner.folder / f"{tag}{index}.txt", 6)
        frequencies = [row[0] for row in rows]
        voltages = [complex(row[1], row[2]) for row in rows]
        # The ammeter's current leaves the channel's input, so the input current is its negative
        currents = [-complex(row[4], row[5]) for row in rows]
        impedances.append([measure.impedance_at(frequencies, voltages, currents, frequency) for frequency in (100e6, 200e6)])
    return [lines_op[f"line{index}"] for index in range(CHANNELS)], impedances


def line_loads():
    """Resistors in place of the channels, holding each X near its working level, for runs that need no channel."""
    return "* channel stand-ins\n" + "".join(f"RLOAD{index} BIAS{index} VSS 550\n" for index in range(CHANNELS)) + "CVCAS VCAS VSS 1p\n"


def step_difference(corner, code, temperature=None, with_channels=True):
    """Replica step less the resistor's step, in volts, at a frozen code without the half-unit leg.

    The low state is the operating point. The high state is reached by a short transient from it, because a fresh
    operating point of the high state fails to converge at some codes at -40 C."""
    levels = code_levels(code, HALF=0, BYP=1, REN=1, AZ=1, STEP=0, STROBE=0)

    def measures(offset):
        times = {"low": offset + STEP_AT, "high": offset + STEP_END, "early": offset + STEP_END - 0.5e-6}
        return "\n".join(f"meas tran {kind}{state} find v({node}) at={time}"
                         for state, time in times.items() for kind, node in (("rep", "xana.rep_in"), ("zq", "zq")))

    log, _ = frozen_transient(corner, f"dc_code{code}", levels, {"STEP": (0, 1)},
                              channels() if with_channels else line_loads(), "v(xana.rep_in) v(zq)", measures, temperature)
    found = measure.printed_values(log, ["replow", "zqlow", "rephigh", "zqhigh", "repearly", "zqearly"])
    late = (found["rephigh"] - found["replow"]) - (found["zqhigh"] - found["zqlow"])
    early = (found["repearly"] - found["replow"]) - (found["zqearly"] - found["zqlow"])
    if abs(late - early) > STEP_SETTLED:
        raise MeasureError(f"the step difference at code {code} still moves by {abs(late - early) * 1e6:.1f} uV "
                           f"in the last 0.5 us")
    return late


def settled_lines(corner, code, supply=None):
    """Line currents in the state after DONE at one supply.

    They are read at the end of a transient that walks REN low from the calibration state with the filter bypass
    closed, which carries no DC current. Where they still move by more than LINES_SETTLED over its last
    microsecond, an operating point started from the transient's end state gives them. A DC sweep of VDDA loses its
    operating point at -40 C, where the kit HBT's self-heating stalls, so each supply is solved on its own."""
    supply = corner.vdd if supply is None else supply
    levels = code_levels(code, HALF=1, BYP=0, REN=0, AZ=0, STEP=0, STROBE=0)
    tag = f"lines_code{code}_{supply * 1000:.0f}mv"

    def measures_until(end):
        return lambda offset: "\n".join(f"meas tran late{index} find i(vline{index}) at={offset + end}\n"
                                        f"meas tran early{index} find i(vline{index}) at={offset + end - 1e-6}"
                                        for index in range(CHANNELS))

    saves = " ".join(f"i(vline{index})" for index in range(CHANNELS))
    # A run that had to start from a supply ramp may still be settling, so a longer one follows before the fallback
    for end in (LINES_END, 3 * LINES_END):
        log, state = frozen_transient(corner, f"{tag}_state" if end == LINES_END else f"{tag}_long", levels | {"BYP": 1, "REN": 1},
                                      {"REN": (1, 0)}, channels(), saves, measures_until(end), supply=supply, end=end)
        found = measure.printed_values(log, [f"{kind}{index}" for kind in ("late", "early") for index in range(CHANNELS)])
        late = [found[f"late{index}"] for index in range(CHANNELS)]
        if measure.agree(late, [found[f"early{index}"] for index in range(CHANNELS)], LINES_SETTLED):
            return late

    print(f"note: the line currents at code {code} and {supply} V were still moving, so an operating point gives them", flush=True)
    lets = "\n".join(f"let line{index} = i(vline{index})\nprint line{index}" for index in range(CHANNELS))
    lines = f"""{preamble(corner, f"pulsebias line currents at code {code}, VDDA {supply} V")}
{frozen(corner, levels).replace("VSUPA VDDA 0 {vdd}", f"VSUPA VDDA 0 {supply}")}
{channels()}
{resistor_pad()}
.include {state}
.control
op
{lets}
.endc
"""
    log = run(corner, tag, lines)
    found = measure.printed_values(log, [f"line{index}" for index in range(CHANNELS)])
    return [found[f"line{index}"] for index in range(CHANNELS)]
