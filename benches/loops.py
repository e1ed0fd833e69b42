#!/usr/bin/env python3
"""Loop bench: the front's and the bias chain's loop gains, each with its real source and load."""

import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from match import FIRST_GUESS  # noqa: E402
from measure import MeasureError  # noqa: E402

DECKS = ["loops_ptat.sp"]
BROKEN = {"channel": "channel_open", "replica": "replica_open"}
SETTLED = {"loops_ptat.sp"}
RAMP = 10e-6
RAMP_STOP = 30e-6
MARGINS = ["pm_deg", "pm_deg_ptat", "pm_deg_vcas", "pm_deg_vcasr"]
SWEEP = "dec 40 1e4 1e11"
# Front loops: state, injection pair and the node it drives, and whether the row judges the margin
FRONT = {
    "channel": ("done", "vinj0", "iinj0", "in0", True),
    "open": ("done", "vinj1", "iinj1", "in1", False),
    "autozero": ("autozero", "v.xana.vinj", "i.xana.iinj", "xana.rep_in", True),
    "compare": ("compare", "v.xana.vinj", "i.xana.iinj", "xana.rep_in", True),
}
# Largest difference of |Z_in| at 100 MHz between the channel's break copy and the cell
COPY_AT = 100e6
COPY_LIMIT_PCT = 0.01


def broken_copy(cell, copy):
    """The cell with the bases of its input devices moved to an extra port BASE, where the loop is broken."""
    text = (decks.ROOT / "cells" / f"{cell}.spice").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise MeasureError(f"cells/{cell}.spice has no subcircuit {cell}")
    ports, lines, moved = body[1].split(), [], 0
    for line in body[2].split("\n"):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "npn13g2" and words[2] == ports[0]:
            words[2] = "BASE"
            moved += 1
            line = " ".join(words)
        lines.append(line)
    if not moved:
        raise MeasureError(f"no npn13G2 base of {cell} sits on its input {ports[0]}")
    return "\n".join([f".subckt {copy} {' '.join(ports)} BASE", *lines, f".ends {copy}", ""])


def settled_state(corner, stem, body):
    """Node voltages of the deck's circuit after a supply ramp, as .nodeset lines.

    An operating point solved from scratch can land the PTAT loop in a wrong state at -40 C, so the .op of the
    loop deck starts from the state that a ramp reaches. The ramp runs isothermal, because it only gives the start,
    and from an operating point at zero supply: started with uic it stopped at 0.2 ns at slow_hot on the extracted
    core."""
    circuit = body.split(".control", 1)[0]
    ramped, count = re.subn(r"(?mi)^VDDA VDDA 0 \{vdd\}$", f"VDDA VDDA 0 pwl(0 0 {RAMP} {{vdd}})", circuit)
    if count != 1:
        raise MeasureError(f"{stem} has no supply line VDDA VDDA 0 {{vdd}} to ramp")
    name = f"{stem}_ramp"
    text = f"""* {stem} after a supply ramp
.include {corner.header}
.include {decks.isothermal_netlist(corner)}
{ramped}
.control
tran 20n {RAMP_STOP}
wrnodev {name}.ic
.endc
"""
    decks.run(corner, name, text)
    state = corner.folder / f"{name}.ic"
    if not state.exists():
        raise MeasureError(f"{name} wrote no state")
    return decks.as_nodeset(corner, state)


def loop_top():
    """The analog top as pulsebias_loop, with the replica's break copy and an injection pair at its input."""
    text = (decks.ROOT / "cells" / "pulsebias.spice").read_text()
    body = re.search(r"(?ms)^\.subckt pulsebias_analog\s.*?^\.ends pulsebias_analog\s*$", text)
    if not body:
        raise MeasureError("cells/pulsebias.spice has no subcircuit pulsebias_analog")
    replica = "XREP REP_IN REPL VCASR VSS replica"
    opened = ("XREP REP_IN REPL VCASR VSS REP_BASE replica_open\n"
              "VINJ REP_IN REP_BASE dc 0 ac 0\nIINJ VSS REP_IN dc 0 ac 0")
    loop, count = re.subn(rf"(?m)^{replica}$", opened, body[0])
    if count != 1:
        raise MeasureError(f"pulsebias_analog has no line '{replica}' to open")
    return loop.replace("pulsebias_analog", "pulsebias_loop") + "\n"


def front_loads(opened, drive=False):
    """The eight channels on their lines, those in opened as break copies with an injection pair at the input.

    Channel 1, where opened, also loses its strip. With drive, channel 0's source carries the AC signal."""
    text = decks.channels()
    for index in opened:
        cell = f"XCH{index} IN{index} X{index} VCAS VSS channel\n"
        if cell not in text:
            raise MeasureError(f"the channel loads hold no line '{cell.strip()}'")
        text = text.replace(cell, f"XCH{index} IN{index} X{index} VCAS VSS BASE{index} channel_open\n"
                                  f"VINJ{index} IN{index} BASE{index} dc 0 ac 0\nIINJ{index} 0 IN{index} dc 0 ac 0\n")
    if 1 in opened:
        text, count = re.subn(r"(?m)^(VIN1|CCPL1|RSRC1|VGEN1) .*\n", "", text)
        if count != 4:
            raise MeasureError("channel 1's strip is not the four lines that it should be")
    if drive:
        source = "VGEN0 GEN0 0 dc 0 ac 0\n"
        if source not in text:
            raise MeasureError(f"the channel loads hold no line '{source.strip()}'")
        text = text.replace(source, "VGEN0 GEN0 0 dc 0 ac 1\n")
    return text


# KLU at or below HOT. With the default solver the operating point after DONE went to NaN on its first step at ff,
# 2.25 V and -40 C, where KLU solved it through gmin stepping. Above HOT KLU fails in the gmin stepping that every
# operating point needs there.
SOLVER = ".options klu"


def deck(corner, name, levels, nodeset, control, loads):
    """A front deck: the loop top frozen at the levels, the channels, the start and the control lines.

    Started from nodeset, Newton may take up to 500 iterations before ngspice turns to gmin and source stepping."""
    top = decks.frozen(corner, levels)
    if " pulsebias_analog\n" not in top:
        raise MeasureError("the frozen top holds no instance of pulsebias_analog")
    return f"""{decks.preamble(corner, f"pulsebias loops {name}")}
{"" if decks.hot(corner) else SOLVER}
{"".join(broken_copy(cell, copy) for cell, copy in BROKEN.items())}
{loop_top()}
{top.replace(" pulsebias_analog", " pulsebias_loop")}
{loads}
{decks.resistor_pad()}
{"" if nodeset is None else decks.NEWTON}
{"" if nodeset is None else f".include {nodeset}"}
.control
{control}
.endc
"""


def front_states(corner, code):
    """Levels of the three states and the .nodeset each one's runs start from.

    At or below HOT the state after DONE and auto-zero are each solved from a supply ramp into their own levels, and
    compare from auto-zero with the changed controls' paths set. Above HOT every operating point goes through gmin
    stepping, which throws the start away. At slow_hot the channel, auto-zero and compare loops printed the same
    margins to six digits when solved from nothing as when solved from the ramp's state, in half the CPU time, so no
    ramp is run there."""
    levels = {"done": decks.after_done(code)}
    levels["autozero"] = decks.code_levels(code, HALF=0, BYP=1, REN=1, AZ=1, STEP=0, STROBE=0)
    levels["compare"] = levels["autozero"] | {"AZ": 0, "STEP": 1}
    if decks.hot(corner):
        return levels, dict.fromkeys(levels)

    # Start the state after DONE and auto-zero from their own ramps, compare from auto-zero
    nodesets = {}
    for state, before, switched in (("done", None, ()), ("autozero", None, ()), ("compare", "autozero", ("AZ", "STEP"))):
        if before is None:
            start = decks.ramped_state(corner, "loops" if state == "done" else f"loops_{state}", levels[state],
                                       decks.channels())
        else:
            start = decks.as_nodeset(corner, corner.folder / f"loops_{before}_op.ic", switched)
        written = corner.folder / f"loops_{state}_op.ic"
        decks.solved(corner, f"loops_{state}_op", deck(corner, f"{state} operating point", levels[state], start,
                                                       f"op\nwrnodev {written.name}", front_loads((0, 1))))
        nodesets[state] = exact_nodeset(written)
    return levels, nodesets


def exact_nodeset(state):
    """Every node voltage of a solved state, the self-heating nodes included, as a .nodeset for runs of that state.

    Started with the self-heating nodes at ambient, as decks.as_nodeset leaves them, the first Newton step of a run
    of the same state went to NaN in the kit HBT's temperature limiting, so ngspice fell back to gmin stepping,
    which failed at slow_cold. With every node set, the run converged at once."""
    voltages = decks.node_voltages(state)
    target = state.with_name(f"{state.stem}_exact.nodeset")
    target.write_text(f"* every node voltage from {state.name}\n"
                      + "".join(f".nodeset v({node}) = {value}\n" for node, value in voltages.items()))
    return target


def tian(loop, voltage, current, node, judged):
    """Control lines that measure one loop gain by Tian's double injection and print its margin."""
    margin = f"pm_deg_{loop}" if judged else f"pm_{loop}_deg"
    return f"""echo loop {loop}
alter {voltage} acmag = 1
ac {SWEEP}
set voltage_run = $curplot
alter {voltage} acmag = 0
alter {current} acmag = 1
ac {SWEEP}
alter {current} acmag = 0
let va = {{$voltage_run}}.v({node})
let ia = {{$voltage_run}}.i({voltage})
let vb = v({node})
let ib = i({voltage})
let tl = -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))
let tl_db = db(tl)
let tl_deg = cph(tl) * 180 / pi
let dc_{loop} = tl_db[0]
meas ac ugf_{loop} when tl_db=0 cross=last
meas ac ph_{loop} find tl_deg at=ugf_{loop}
let ugf_{loop}_mhz = ugf_{loop} / 1e6
let pm_{loop} = 180 + ph_{loop}
echo dc_loop_gain_{loop}_db = $&dc_{loop}
echo ugf_{loop}_mhz = $&ugf_{loop}_mhz
echo {margin} = $&pm_{loop}
"""


def copy_check(corner, levels, nodeset):
    """|Z_in| at 100 MHz of channel 0 as the break copy, closed by its injection source, and as the cell.

    Both sit on the same line, because the drawn core's lines differ by up to 0.4 % in this figure."""
    impedances = []
    for name, opened in (("copy", (0, 1)), ("cell", (1,))):
        control = f"ac lin 1 {COPY_AT:g} {COPY_AT:g}\nlet z_in = mag(v(in0) / i(vin0))\necho z_in = $&z_in"
        log = decks.solved(corner, f"loops_{name}", deck(corner, f"channel 0 as the {name}", levels, nodeset,
                                                         control, front_loads(opened, drive=True)))
        impedances.append(measure.printed_values(log, ["z_in"])["z_in"])
    return impedances


def front(corner):
    """Margins of the channel's loop and of the replica's loop in both comparator phases, on the whole top."""
    code = FIRST_GUESS.get(corner.name, 16)
    print(f"code = {code}")
    levels, nodesets = front_states(corner, code)

    # Check the break copy
    copy, cell = copy_check(corner, levels["done"], nodesets["done"])
    error = 100 * (copy - cell) / cell
    print(f"copy_r_in_ohm = {copy:.4f}")
    print(f"cell_r_in_ohm = {cell:.4f}")
    print(f"copy_error_pct = {error:.3g}")
    if abs(error) > COPY_LIMIT_PCT:
        raise MeasureError(f"the channel's break copy differs from the cell by {error:.3g} % at 100 MHz")

    # Measure the loops of each state
    for state in levels:
        loops = {loop: spec for loop, spec in FRONT.items() if spec[0] == state}
        control = "\n".join(tian(loop, *spec[1:]) for loop, spec in loops.items())
        log = decks.solved(corner, f"loops_{state}", deck(corner, f"{state} loops", levels[state], nodesets[state],
                                                         control, front_loads((0, 1))))
        names = []
        for loop, spec in loops.items():
            names += [f"dc_loop_gain_{loop}_db", f"ugf_{loop}_mhz", f"pm_deg_{loop}" if spec[4] else f"pm_{loop}_deg"]
        found = measure.printed_values(log, names)
        for name in names:
            print(f"{name} = {found[name]:.4g}")
            if name.startswith("pm_deg_"):
                print(f"pm_deg = {found[name]:.4g}")


def main():
    corner = decks.Corner()
    front(corner)
    for name in DECKS:
        source = (decks.ROOT / "benches" / name).read_text()
        body = re.sub(r"(?m)^\.include\s+\.\./cells/", f".include {decks.ROOT}/cells/", source.split("\n", 1)[1])
        if name in SETTLED:
            state = settled_state(corner, Path(name).stem, body)
            body = body.replace(".control", f".include {state}\n\n.control", 1)
        text = f"* {name} with the bench's cells\n.include {corner.header}\n.include {decks.isothermal_netlist(corner, whole=False)}\n{body}"
        log = decks.run(corner, Path(name).stem, text)
        if re.search(r"(?mi)^error:", log):
            raise MeasureError(f"{name} reported an error; see {corner.folder}")
        for line in log.split("\n"):
            if re.match(r"\s*\w+\s*=\s*\S+", line) and not line.lstrip().startswith(("Index", "Doing")):
                print(line.strip())
        if name in SETTLED:
            missing = [margin for margin in MARGINS if not re.search(rf"(?m)^\s*{margin}\s*=\s*\S", log)]
            if missing:
                raise MeasureError(f"{name} printed no {', '.join(missing)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"loops bench: {problem}")
