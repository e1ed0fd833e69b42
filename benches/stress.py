"""Junction stress of every npn13G2 in a flattened netlist."""

import re

DEVICE = "npn13g2"
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


class StressError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case as ngspice names nodes."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def instance(words):
    """Nodes and subcircuit of an X line, dropping parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise StressError(f"instance {words[0]} names no subcircuit")
    return plain[:-1], plain[-1]


def subcircuits(texts):
    """Every .subckt of the texts as name -> (ports, instance lines), and the lines outside any."""
    found, top, current = {}, [], None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
                continue
            if words[0] == ".ends":
                if current is None:
                    raise StressError(f".ends without .subckt: {line}")
                found[current[0]] = (current[1], current[2])
                current = None
                continue
            if words[0].startswith("x"):
                (current[2] if current else top).append(words)
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return found, top


def devices(texts):
    """Every npn13G2 as (path, collector, base, emitter), with nodes named as ngspice names them after flattening."""
    found, top = subcircuits(texts)
    result = []

    def walk(lines, prefix, mapping):
        for words in lines:
            nodes, cell = instance(words)
            name = prefix + words[0]
            full = []
            for node in nodes:
                if node == "0" or node in mapping:
                    full.append(mapping.get(node, node))
                else:
                    full.append(prefix + node)
            if cell == DEVICE:
                if len(full) < 3:
                    raise StressError(f"{name} has fewer than three terminals")
                result.append((name, full[0], full[1], full[2]))
                continue
            if cell in KIT_DEVICES:
                continue
            if cell not in found:
                raise StressError(f"{name} uses {cell}, which is neither defined nor a known kit device")
            inner_ports, inner_lines = found[cell]
            if len(inner_ports) != len(full):
                raise StressError(f"{name} connects {len(full)} nodes to {cell}, which has {len(inner_ports)} ports")
            walk(inner_lines, name + ".", dict(zip(inner_ports, full)))

    walk(top, "", {})
    if not result:
        raise StressError("the netlist holds no npn13G2")
    return result


def distinct(found):
    """One device of each terminal set, named by the first instance that has it."""
    seen, kept = set(), []
    for path, collector, base, emitter in found:
        if (collector, base, emitter) not in seen:
            seen.add((collector, base, emitter))
            kept.append((path, collector, base, emitter))
    return kept


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def control_lines(found):
    """ngspice lines that print the largest V_CE and V_CB of each device as vce_N and vcb_N."""
    lines = []
    for index, (_, collector, base, emitter) in enumerate(found):
        lines.append(f"let vce_{index} = vecmax({voltage(collector)} - {voltage(emitter)})")
        lines.append(f"let vcb_{index} = vecmax({voltage(collector)} - {voltage(base)})")
        lines.append(f"print vce_{index} vcb_{index}")
    return lines


def saved_nodes(found):
    return sorted({node for _, *nodes in found for node in nodes if node != "0"})


def printed(log, found):
    """Largest V_CE and V_CB of each device from the printed lines, as path -> (vce, vcb)."""
    values = {}
    for match in re.finditer(r"(?m)^\s*(vc[eb])_(\d+)\s*=\s*(\S+)\s*$", log):
        try:
            values[(match[1], int(match[2]))] = float(match[3])
        except ValueError:
            raise StressError(f"{match[1]}_{match[2]} printed as {match[3]}") from None
    result = {}
    for index, (path, *_) in enumerate(found):
        missing = [kind for kind in ("vce", "vcb") if (kind, index) not in values]
        if missing:
            raise StressError(f"no {' or '.join(missing)} printed for {path}")
        result[path] = (values[("vce", index)], values[("vcb", index)])
    return result


def worst(stress, column):
    """The device with the largest value in column (0 for V_CE, 1 for V_CB) and that value."""
    if not stress:
        raise StressError("no device stress to rank")
    path = max(stress, key=lambda name: stress[name][column])
    return path, stress[path][column]
