"""Deck parts and ngspice runs shared by the command benches."""

import cmath
import math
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
SUPPLY_LINE = "VSUPA VDDA 0 {vdd}"
THERMAL_DEVICE = re.compile(r"^(x\S+)\s.*\bnpn13g2\b", re.IGNORECASE | re.MULTILINE)
SOURCE = 15
COUPLING = 1e-9
# Control edges of the code switch and the supply bench's move
EDGE_AT = 20e-9
EDGE_RUN = 300e-9
EDGE_RISE = 10e-9
# A code switch only gives an operating point its start, so its bits move over a longer edge
CODE_RISE = 50e-9
# Temperature (C) above which every operating point needs gmin stepping
HOT = 100
# Temperature (C) below which the frozen top's operating points start from a supply ramp's state
COLD = 0
SUPPLY_MOVE = 100e-9
SUPPLY_RUN = 3.5e-6
SUPPLY_CHECK = 0.5e-6
SUPPLY_STEP = 50e-9
SUPPLY_TAIL = 50e-9
# Solved low states of the search below COLD, by folder, temperature and load
SOLVED = {}
# Supply ramp into a first state
RAMP = 2e-6
RAMP_RUN = 6e-6
RAMP_STEP = 10e-9
# Longer steps across a control edge drive the kit HBT's self-heating node to NaN at -40 C
MAX_STEP = 1e-9
# Newton iterations of an operating point started from a .nodeset at or below HOT, in place of ngspice's 100
NEWTON = ".options itl1=500"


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
        self.isothermal = False


def isothermal_netlist(corner, whole=True):
    """A copy of the bench's cells with npn13G2 instances at selft=0, which removes their thermal node: every
    instance, or with whole false only those of the core, the PTAT pair.

    The PTAT pair's self-heating at 10 uA or less a device is a few millikelvin, but its thermal node stalled the
    operating point of the whole circuit at some mismatch samples and at -40 C."""
    source = Path(corner.netlist)
    lines = source.read_text().split("\n")
    changed, inside = 0, whole
    for number, line in enumerate(lines):
        words = line.split()
        if not whole and words[:1] == [".subckt"]:
            inside = len(words) > 1 and words[1].lower() == "core"
        if inside and THERMAL_DEVICE.match(line):
            lines[number] = re.sub(r"\bnpn13g2\b", "npn13G2 selft=0", line, count=1, flags=re.IGNORECASE)
            changed += 1
    if not changed:
        raise MeasureError(f"{source} holds no npn13G2 instance to run isothermal")
    target = corner.folder / ("cells_isothermal.spice" if whole else "cells_pair_isothermal.spice")
    target.write_text("\n".join(lines))
    return target


def preamble(corner, title, isothermal=False):
    """Title, models, the bench's cells and the top level.

    The PTAT pair always runs isothermal, and with isothermal (or the corner's own flag) every npn13G2 does."""
    netlist = isothermal_netlist(corner, whole=corner.isothermal or isothermal)
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {netlist}",
        f".include {ROOT}/cells/pulsebias.spice",
        f".param vddd={corner.vddd}",
        "",
    ])


def channels(source_ac=0, ports=False):
    """Eight channels, each fed from a 15 Ohm source through an AC coupling capacitor, with an ammeter in its line.

    With ports, each source is an S-parameter port of 15 Ohm in place of the source and its resistor."""
    lines = ["* channels"]
    for index in range(CHANNELS):
        lines += [
            f"VLINE{index} BIAS{index} X{index} 0",
            f"XCH{index} IN{index} X{index} VCAS VSS channel",
            f"VIN{index} IN{index} CIN{index} 0",
            f"CCPL{index} CIN{index} SRC{index} {COUPLING}",
        ]
        if ports:
            lines.append(f"VGEN{index} SRC{index} 0 dc 0 ac 1 portnum {index + 1} z0 {SOURCE}")
        else:
            lines += [f"RSRC{index} SRC{index} GEN{index} {SOURCE}", f"VGEN{index} GEN{index} 0 dc 0 ac {source_ac}"]
    return "\n".join(lines) + "\n"


def calibration_top(corner, title, ramp, clock_start, clock_cycles=None, charge_tolerance=None):
    """The whole IP with its sequencer in d_cosim, supplies ramped over ramp, reset released at its end, the clock
    started at clock_start, the eight channels and the external resistor.

    clock_cycles stops the clock after that many cycles, and charge_tolerance sets ngspice's chgtol."""
    cosim = ROOT / "build/cosim/cal_seq.so"
    if not cosim.exists():
        raise MeasureError(f"{cosim} is missing: run make cosim")
    return f"""{preamble(corner, title)}
.model cal_seq_logic d_cosim simulation="{cosim}"

* supplies
VSUPA VDDA 0 pwl(0 0 {ramp} {{vdd}})
VGND VSS 0 0
VSUPD VDDD 0 pwl(0 0 {ramp} {{vddd}})

* clock and reset through 50 Ohm
VCLKGEN CLKGEN 0 pulse(0 {{vddd}} {clock_start} 1n 1n 49n 100n{"" if clock_cycles is None else f" {clock_cycles}"})
RCLK CLKGEN CLK 50
VRSTGEN RSTGEN 0 pwl(0 0 {ramp} 0 {ramp + 1e-9} {{vddd}})
RRST RSTGEN RST_N 50

XDUT VDDA VSS VDDD CLK RST_N ZQ {LINE_PORTS} VCAS DONE ERR CODE4 CODE3 CODE2 CODE1 CODE0 pulsebias

* read-back pads
CDONE DONE 0 1p
CERR ERR 0 1p
CCODE4 CODE4 0 1p
CCODE3 CODE3 0 1p
CCODE2 CODE2 0 1p
CCODE1 CODE1 0 1p
CCODE0 CODE0 0 1p

{channels()}
{resistor_pad()}
* KLU is a quarter faster here, and these decks run no .noise
.options klu{"" if charge_tolerance is None else f" chgtol={charge_tolerance:g}"}
"""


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


def code_levels(code, **others):
    """Control levels for a DAC code (0 to 31) and the other controls by name."""
    if not 0 <= code <= 31:
        raise MeasureError(f"code {code} is outside 0 to 31")
    levels = {f"D{bit}": (code >> bit) & 1 for bit in range(5)}
    return levels | others


def run(corner, name, text):
    """Run one deck in the bench's folder and return its log. Any ngspice error fails the bench."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text if text.rstrip().endswith(".end") else text + "\n.end\n")
    log = corner.folder / f"{name}.log"
    print(f"running {name} at {corner.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    trouble = [line for line in output.split("\n")
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!|no such vector", line)]
    if done.returncode != 0 or trouble:
        raise MeasureError(f"{name} failed at {corner.name}: {(trouble or ['exit code %d' % done.returncode])[0].strip()}; see {log}")
    return output


def line_loads():
    """Resistors in place of the channels, holding each X near its working level, for runs that need no channel."""
    return "* channel stand-ins\n" + "".join(f"RLOAD{index} BIAS{index} VSS 550\n" for index in range(CHANNELS)) + "CVCAS VCAS VSS 1p\n"


def hot(corner, temperature=None):
    """Whether a run at the corner, or at temperature where one is given, lies above HOT."""
    return (corner.temp if temperature is None else temperature) > HOT


def cold(corner, temperature=None):
    """Whether a run at the corner, or at temperature where one is given, lies below COLD."""
    return (corner.temp if temperature is None else temperature) < COLD


def operating_point(corner, name, levels, loads, control, temperature=None, solve=True, options="", nodeset=None):
    """Log of one run that solves the frozen top at the given levels with the HBT self-heating on.

    control follows the operating point (or stands in its place, with solve false), and options holds more lines
    for the deck. The run starts from nodeset where one is given, or else from scratch. Below COLD the isothermal
    top is solved from nodeset first, and the run starts from that state: started straight from a ramp's state,
    with every thermal node at ambient, the first Newton step went to NaN at three slow_cold samples. From a
    nodeset at or below HOT, Newton may take up to 500 iterations before ngspice turns to gmin and source
    stepping."""
    def deck(title, isothermal, start, body):
        return f"""{preamble(corner, title, isothermal)}
{frozen(corner, levels)}
{loads}
{resistor_pad()}
{options}
{"" if start is None or hot(corner, temperature) else NEWTON}
{"" if start is None else f".include {start}"}
.control
{"" if temperature is None else f"option temp={temperature}"}
{body}
.endc
"""
    if nodeset is not None and cold(corner, temperature) and not corner.isothermal:
        state = corner.folder / f"{name}_isothermal.ic"
        solved(corner, f"{name}_isothermal", deck(f"pulsebias isothermal operating point {name}", True, nodeset,
                                                  f"op\nwrnodev {state.name}"))
        nodeset = as_nodeset(corner, state)
    return solved(corner, name, deck(f"pulsebias operating point {name}", False, nodeset,
                                     ("op\n" if solve else "") + control))


def solved(corner, name, text):
    """Run a deck and fail where ngspice fell back to a transient operating point, which may leave latches anywhere."""
    log = run(corner, name, text)
    if "transient op" in log.lower():
        raise MeasureError(f"{name} at {corner.name} converged only as a transient operating point; see {corner.folder / name}.log")
    return log


def ramped_state(corner, name, levels, loads, temperature=None, supply=None):
    """The .nodeset file of a state reached by a supply ramp with the controls held at its levels.

    Below COLD an operating point solved from scratch fails at some samples and codes, so a chain of states starts
    from the supply ramp that powers the chip up. The filter bypass is held closed throughout, because it carries
    no DC current and settles the lines faster. Opening it within the run
    stopped the transient at the edge, so the bypass's control path takes the open level's values in the .nodeset
    instead."""
    analog = "{vdd}" if supply is None else str(supply)
    text = frozen(corner, levels).replace(SUPPLY_LINE, f"VSUPA VDDA 0 pwl(0 0 {RAMP} {analog})")
    text = text.replace("VSUPD VDDD 0 {vddd}", f"VSUPD VDDD 0 pwl(0 0 {RAMP} {corner.vddd})")
    for control in CONTROLS:
        if levels[control] or control == "BYP":
            level = corner.vddd if levels[control] else 0
            text = text.replace(f"VC{control} {control} 0 {level}\n", f"VC{control} {control} 0 pwl(0 0 {RAMP} {corner.vddd})\n")
    state = corner.folder / f"{name}_ramped.ic"
    solved(corner, f"{name}_ramp", f"""{preamble(corner, f"pulsebias supply ramp into {name}", isothermal=True)}
{text}
{loads}
{resistor_pad()}
.control
{"" if temperature is None else f"option temp={temperature}"}
save v(zq)
tran 10n {RAMP_RUN} 0 {RAMP_STEP} uic
wrnodev {state.name}
.endc
""")
    return as_nodeset(corner, state, switched=() if levels["BYP"] else ("BYP",))



def frozen_state(corner, state):
    """The node voltages that wrnodev wrote in a calibration top, as a .nodeset file for the frozen top.

    The sequencer's outputs become the control nodes that the frozen top drives from sources. The clock, reset,
    bridge and read-back nodes have no counterpart there and are dropped."""
    controls = {name.lower() for name in CONTROLS} | {"dec"}
    dropped = {"clk", "clkgen", "rst_n", "rstgen", "done", "err"} | {f"code{bit}" for bit in range(5)}
    lines = []
    for line in state.read_text().split("\n"):
        found = re.match(r"\.ic v\((\S+)\)(.*)$", line)
        if not found:
            continue
        node = found[1]
        if node.startswith("xdut.xana."):
            node = node[len("xdut."):]
        elif node.startswith("xdut."):
            if node[len("xdut."):] not in controls:
                continue
            node = node[len("xdut."):]
        elif node in dropped:
            continue
        lines.append(f".ic v({node}){found[2]}")
    if not lines:
        raise MeasureError(f"{state} holds no node voltages")
    target = state.with_name(f"{state.stem}_frozen.ic")
    target.write_text(f"* {state.name} renamed for the frozen top\n" + "\n".join(lines) + "\n")
    return as_nodeset(corner, target)


def after_done(code):
    """Control levels that the sequencer leaves after DONE."""
    return code_levels(code, HALF=1, BYP=0, REN=0, AZ=0, STEP=0, STROBE=0)


def small_signal(corner, code, temperature=None, tag="ac", sweep=True, measured=tuple(range(CHANNELS)),
                 frequencies=(100e6,), nodeset=None, band=None):
    """Line currents and each measured channel's input impedance in the state after DONE.

    An S-parameter run drives each channel's port alone with the others terminated in 15 Ohm, as a strip drives
    it, from a single operating point, which is kept for the line currents. The impedance seen at a port less the
    coupling capacitor's is the channel's input impedance.
    Returns the eight line currents and, for each measured channel, a (magnitude, phase) pair at each frequency.
    With band (start, stop, points a decade), channel 0's impedance over that band is written to {tag}_band.csv.
    The operating point starts from nodeset where one is given, else below COLD from a supply ramp of its own,
    and else from scratch. Solved from scratch, the 47 such operating points of the CI run of commit e56db4a at typ
    and slow_hot all converged with the same line currents to eight digits, where one started from a ramp had
    failed, but at slow_cold 7 of 30 failed."""
    levels = after_done(code)
    if nodeset is None and cold(corner, temperature):
        nodeset = ramped_state(corner, tag, levels, channels(), temperature)
    parameters = " ".join(f"s_{index + 1}_{index + 1}" for index in measured)
    control = []
    for number, frequency in enumerate(frequencies if sweep else (1e6,)):
        control += [f"sp lin 1 {frequency:g} {frequency:g}", f"wrdata {tag}_{number}.txt {parameters}"]
    if band is not None:
        control += [f"sp dec {band[2]} {band[0]:g} {band[1]:g}", f"wrdata {tag}_band.txt s_1_1"]
    # The first run leaves its operating point in the plot op1
    control += [f"let line{index} = op1.i(vline{index})\nprint line{index}" for index in range(CHANNELS)]
    log = operating_point(corner, tag, levels, channels(ports=True), "\n".join(control), temperature,
                          solve=False, options=".option keepopinfo", nodeset=nodeset)
    found = measure.printed_values(log, [f"line{index}" for index in range(CHANNELS)])
    lines = [found[f"line{index}"] for index in range(CHANNELS)]
    impedances = [[] for _ in measured]
    for number, frequency in enumerate(frequencies if sweep else ()):
        row = measure.read_table(corner.folder / f"{tag}_{number}.txt", 3 * len(measured), least=1)[-1]
        if abs(row[0] / frequency - 1) > 1e-6:
            raise MeasureError(f"the S-parameter run gave {row[0]:g} Hz in place of {frequency:g} Hz")
        for position in range(len(measured)):
            reflection = complex(row[3 * position + 1], row[3 * position + 2])
            impedance = measure.port_impedance(reflection, SOURCE) - 1 / (2j * math.pi * frequency * COUPLING)
            impedances[position].append((abs(impedance), math.degrees(cmath.phase(impedance))))
    if band is not None:
        rows = measure.read_table(corner.folder / f"{tag}_band.txt", 3, least=2)
        with open(corner.folder / f"{tag}_band.csv", "w") as table:
            table.write("frequency_hz,magnitude_ohm,phase_deg\n")
            for frequency, real, imaginary in rows:
                impedance = measure.port_impedance(complex(real, imaginary), SOURCE) - 1 / (2j * math.pi * frequency * COUPLING)
                table.write(f"{frequency:.6g},{abs(impedance):.5f},{math.degrees(cmath.phase(impedance)):.4f}\n")
    return lines, impedances


def step_states(corner, code, temperature=None, with_channels=True):
    """REP_IN and ZQ in both states of the test step, and the mean line current, at a frozen code without the
    half-unit leg, each from its own operating point.

    At or above COLD the low state is solved from scratch, which converged at all 127 low states of the CI run of
    commit e56db4a at typ and slow_hot. Below it 21 of 82 failed from scratch at slow_cold, so the first code's low
    state starts from a supply ramp and a later code's from the end of a short isothermal transient that switches
    the code bits from the nearest code already solved. With its self-heating on, that transient stopped at the
    replica's diode at fast_cold sample 27. The high state is solved from the low one, with the step's driver and
    level shifter set as for the other level."""
    low = code_levels(code, HALF=0, BYP=1, REN=1, AZ=1, STEP=0, STROBE=0)
    high = low | {"STEP": 1}
    loads = channels() if with_channels else line_loads()
    name = f"dc_code{code}" if temperature is None else f"dc_code{code}_{temperature:g}c"
    if with_channels:
        mean_line = "(" + " + ".join(f"i(vline{index})" for index in range(CHANNELS)) + f") / {CHANNELS}"
    else:
        mean_line = "(" + " + ".join(f"v(bias{index})" for index in range(CHANNELS)) + f") / {CHANNELS * 550}"
    reads = f"let rep = v(xana.rep_in)\nlet zq = v(zq)\nlet line = {mean_line}\nprint rep zq line"
    known = SOLVED.setdefault((corner.folder, temperature, with_channels), {})

    # Reach the low state
    nodeset = None
    if cold(corner, temperature) and known:
        nearest = min(known, key=lambda solved_code: (abs(solved_code - code), solved_code))
        before = code_levels(nearest, **{control: low[control] for control in CONTROLS if not control.startswith("D")})
        waves = {f"D{bit}": edge(corner, before[f"D{bit}"], low[f"D{bit}"], CODE_RISE) for bit in range(5)}
        reached = corner.folder / f"{name}_reached.ic"
        solved(corner, f"{name}_switch", f"""{preamble(corner, f"pulsebias code {nearest} switched to {code}", True)}
{frozen(corner, before, waves)}
{loads}
{resistor_pad()}
.include {as_nodeset(corner, known[nearest])}
.control
{"" if temperature is None else f"option temp={temperature}"}
save v(zq)
tran 1n {EDGE_RUN} 0 {MAX_STEP}
wrnodev {reached.name}
.endc
""")
        nodeset = as_nodeset(corner, reached)
    elif cold(corner, temperature):
        nodeset = ramped_state(corner, name, low, loads, temperature)

    # Solve it, then the high state from it
    exact = corner.folder / f"{name}_low.ic"
    log = operating_point(corner, f"{name}_low", low, loads, f"{reads}\nwrnodev {exact.name}", temperature,
                          nodeset=nodeset)
    found = {f"{key}_low": value for key, value in measure.printed_values(log, ["rep", "zq", "line"]).items()}
    if cold(corner, temperature):
        known[code] = exact
    log = operating_point(corner, f"{name}_high", high, loads, reads, temperature,
                          options=f".include {as_nodeset(corner, exact, switched=('STEP',))}")
    found |= {f"{key}_high": value for key, value in measure.printed_values(log, ["rep", "zq", "line"]).items()}
    return found


def edge(corner, start, end, rise=EDGE_RISE):
    """A control source from one logic level to the other at EDGE_AT, over rise."""
    low, high = (corner.vddd if start else 0), (corner.vddd if end else 0)
    return f"pwl(0 {low} {EDGE_AT} {low} {EDGE_AT + rise} {high})"


def as_nodeset(corner, state, switched=()):
    """The node voltages that wrnodev wrote, as a .nodeset file beside it, without the self-heating nodes.

    A .nodeset on the HBTs' and resistors' thermal nodes made the operating point with the channels fail at -40 C
    (NaN in the kit HBT's temperature limiting) or take five times longer, so those nodes start from ambient.
    Controls in switched have the other level in the run that uses the file, so their drivers and level shifters
    take the values of another control that has that level in the state. Left without a value, such a path sent
    the first Newton step astray, which cost gmin stepping and failed at -40 C."""
    devices = {name.lower() for name in THERMAL_DEVICE.findall(Path(corner.netlist).read_text())}
    voltages = node_voltages(state)

    # Drop the thermal nodes and the paths of the controls that change
    changing = [control.lower() for control in switched]
    kept = {}
    for node, value in voltages.items():
        path = node.split(".")
        if path[-1] == "dt" or (path[-1] == "t" and len(path) > 1 and path[-2] in devices):
            continue
        if any(control_path(node, control) is not None for control in changing):
            continue
        kept[node] = value

    # Give a switched control's path the values of a control at its new level
    for control in (control.lower() for control in switched):
        if control not in voltages:
            raise MeasureError(f"{state} holds no level for {control}")
        rising = float(voltages[control]) < corner.vddd / 2
        donor = next((other.lower() for other in CONTROLS if other.lower() not in changing and other.lower() in voltages
                      and (float(voltages[other.lower()]) > corner.vddd / 2) == rising), None)
        if donor is None:
            raise MeasureError(f"{state} holds no control at the level that {control} takes")
        for node, value in voltages.items():
            rest = control_path(node, donor)
            if rest is not None:
                kept[rest[0] + control + rest[1]] = value

    target = state.with_suffix(".nodeset")
    target.write_text(f"* node voltages from {state.name}\n" + "".join(f".nodeset v({node}) = {value}\n"
                                                                       for node, value in kept.items()))
    return target


def node_voltages(state):
    """The node voltages that wrnodev wrote, by node name, as the text it wrote them in."""
    voltages = {}
    for line in state.read_text().split("\n"):
        found = re.match(r"\.ic v\((\S+)\) = (\S+)", line)
        if found:
            voltages[found[1]] = found[2]
    if not voltages:
        raise MeasureError(f"{state} holds no node voltages")
    return voltages


def control_path(node, control):
    """The parts of a node's name around the control's name, where the node is on that control's driver or level
    shifter path, or None."""
    for prefix, tails in (("xana.xdrv", None), ("xana.xup", None), ("xana.l", ("", "_b")), ("xana.h", ("", "_b")),
                          ("", ("",))):
        if node.startswith(prefix + control):
            rest = node[len(prefix + control):]
            if (tails is None and rest.startswith(".")) or (tails is not None and rest in tails):
                return prefix, rest
    return None


def step_difference(corner, code, temperature=None, with_channels=True):
    """Replica step less the resistor's step, in volts, at a frozen code without the half-unit leg."""
    found = step_states(corner, code, temperature, with_channels)
    return (found["rep_high"] - found["rep_low"]) - (found["zq_high"] - found["zq_low"])


def lines_at_supplies(corner, code, supplies):
    """Line currents in the state after DONE at each supply, code frozen, in the order given, and the largest
    movement of any line over the last SUPPLY_CHECK before each reading at a moved supply, as a share.

    One transient from the operating point at the corner's supply, solved from the end of a supply ramp, gives every
    figure. Its first point is that operating point. The filter bypass then closes, which carries no DC current, and
    VDDA walks through the other supplies, each held SUPPLY_RUN after its move and read at the end of the hold.
    Operating points at the moved supplies failed at -40 C from every start tried, and a DC sweep of VDDA lost its
    operating point between supplies.

    The operating point starts below COLD from the code's own supply ramp (started from another code's ramp, codes
    0 and 31 failed at slow_cold) and else from scratch, because the ramp of code 31 stopped at 0.6 us at typ in the
    CI run of commit e56db4a."""
    levels = after_done(code)
    name = f"lines_code{code}"
    nodeset = ramped_state(corner, name, levels, channels()) if cold(corner) else None

    # Walk the other supplies from the end nearest the corner's own
    others = sorted(supply for supply in supplies if supply != corner.vdd)
    if not others:
        raise MeasureError(f"no supply other than {corner.vdd} V to move to")
    if abs(others[-1] - corner.vdd) < abs(others[0] - corner.vdd):
        others.reverse()
    points = [(0, corner.vdd), (EDGE_AT, corner.vdd)]
    readings = []
    for supply in others:
        moved = points[-1][0] + SUPPLY_MOVE
        points += [(moved, supply), (moved + SUPPLY_RUN, supply)]
        readings.append(moved + SUPPLY_RUN)
    wave = " ".join(f"{time:.9g} {value:g}" for time, value in points)
    text = frozen(corner, levels, {"BYP": edge(corner, 0, 1)}).replace(SUPPLY_LINE, f"VSUPA VDDA 0 pwl({wave})")

    # Read the operating point from the run's first point, each moved supply at the end of its hold
    reads = [f"let line{index} = i(vline{index})[0]\nprint line{index}" for index in range(CHANNELS)]
    for number, end in enumerate(readings):
        reads += [f"meas tran late{number}_{index} find i(vline{index}) at={end:.9g}\n"
                  f"meas tran early{number}_{index} find i(vline{index}) at={end - SUPPLY_CHECK:.9g}"
                  for index in range(CHANNELS)]
    # Longer steps across a control edge drive the HBT self-heating node to NaN at -40 C, so only an isothermal run
    # takes the long step
    step = SUPPLY_STEP if corner.isothermal else MAX_STEP
    log = solved(corner, f"{name}_supplies", f"""{preamble(corner, f"pulsebias VDDA through {len(others)} supplies at code {code}")}
{text}
{channels()}
{resistor_pad()}
{"" if nodeset is None else f".include {nodeset}"}
.control
save {" ".join(f"i(vline{index})" for index in range(CHANNELS))}
tran 1n {readings[-1] + SUPPLY_TAIL:.9g} 0 {step}
{chr(10).join(reads)}
.endc
""")
    names = [f"line{index}" for index in range(CHANNELS)]
    names += [f"{kind}{number}_{index}" for number in range(len(readings)) for kind in ("late", "early")
              for index in range(CHANNELS)]
    found = measure.printed_values(log, names)
    solved_lines = {corner.vdd: [found[f"line{index}"] for index in range(CHANNELS)]}
    movement = 0.0
    for number, supply in enumerate(others):
        late = [found[f"late{number}_{index}"] for index in range(CHANNELS)]
        early = [found[f"early{number}_{index}"] for index in range(CHANNELS)]
        solved_lines[supply] = late
        movement = max([movement] + [abs(last - before) / abs(last) for last, before in zip(late, early)])
    return [solved_lines[supply] for supply in supplies], movement
