#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/probes.py   Terminal nets of every kit transistor in vco24
# -----------------------------------------------------------------------------
"""Flattens the project's subcircuits and lists each kit transistor with its nets.

With --save FILE it writes control-section save commands for those nets, which
the osc bench includes after its .noise run. The file is generated: `make
probes` writes it again after any circuit change. A drawn cell's npn13G2s are
taken by name from its extracted netlist (signoff extract), because extraction
renames devices that share their nets.
"""

import argparse
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
TERMINALS = {"npn13g2": ("c", "b", "e"), "sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b")}
GROUND = {"0", "gnd"}


class ProbeError(ValueError):
    pass


def read_subcircuits(paths):
    """{name: (ports, [(instance, nets, model, parameters)], defaults)} from SPICE files.

    parameters and defaults map parameter names to their expressions as written.
    """
    found = {}
    for path in paths:
        lines = joined_lines(pathlib.Path(path).read_text())
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise ProbeError(f"{path}: nested .subckt {words[1]}")
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = words[1].lower()
                found[current] = (ports, [], assignments(" ".join(words[2:])))
            elif head == ".ends":
                current = None
            elif head == ".param" and current is not None:
                found[current][2].update(assignments(line[len(words[0]):]))
            elif current is not None and head[0] == "x":
                plain = [word for word in re.sub(r"\w+\s*=\s*('[^']*'|\{[^}]*\}|\S+)", " ", line).split()[1:]]
                if not plain:
                    raise ProbeError(f"{path}: instance {words[0]} has no model")
                found[current][1].append((head, [net.lower() for net in plain[:-1]], plain[-1].lower(), assignments(line)))
    return found


def assignments(text):
    """{name: expression} of the name=value pairs in a line, quotes and braces taken off."""
    return {name.lower(): value.strip("'{}") for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", text)}


def evaluate(expression, scope):
    """Value of a parameter expression of numbers, names and arithmetic."""
    text = re.sub(r"(?<=\d)([a-zA-Z]+)\b", lambda match: "e" + str(SCALE[match[1].lower()]) if match[1].lower() in SCALE else match[0], expression)
    if not re.fullmatch(r"[\w.+\-*/() ,]+", text):
        raise ProbeError(f"cannot evaluate {expression!r}")
    try:
        return float(eval(text, {"__builtins__": {}, "sqrt": math.sqrt}, dict(scope)))
    except Exception as error:
        raise ProbeError(f"cannot evaluate {expression!r}: {error}") from None


SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}


def flatten(subcircuits, top, instance, outer_nets, drawn=()):
    """Every kit transistor under instance of top: [(path, model, {terminal: net})].

    outer_nets are the bench's nets on the ports of top, in port order. An
    npn13G2 also carries its emitter count under the key nx. Below a cell named
    in drawn, the extracted netlist is flat: a net n of its instance x1 is x1_n.
    """
    devices = []
    drawn = {name.lower() for name in drawn}

    def scope_of(name, given, parent):
        """Parameters of a subcircuit instance; one that can't be evaluated is left out, and fails only where used."""
        scope = {}
        for key, expression in subcircuits[name][2].items():
            try:
                scope[key] = evaluate(given[key], parent) if key in given else evaluate(expression, scope)
            except ProbeError:
                continue
        return scope

    def walk(name, path, mapping, scope, flat=None):
        """flat is (path of the drawn cell, prefix of flat names, cell name) below a drawn cell."""
        if name not in subcircuits:
            raise ProbeError(f"subcircuit {name} is not defined")
        for child, nets, model, given in subcircuits[name][1]:
            here = f"{path}.{child}"
            local = f"{path}.{{}}" if flat is None else f"{flat[0]}.{flat[1]}{{}}"
            named = [mapping.get(net, net if net in GROUND else local.format(net)) for net in nets]
            if model in TERMINALS:
                terminals = TERMINALS[model]
                if len(named) < len(terminals):
                    raise ProbeError(f"{here}: {model} with {len(named)} nets")
                found = dict(zip(terminals, named))
                if model == "npn13g2":
                    found["nx"] = int(round(evaluate(given.get("nx", "1"), scope)))
                    if flat is not None:
                        found["drawn"] = (flat[2], None if flat[1] else flat[0], tuple(nets[:3]))
                devices.append((here, model, found))
            elif model in subcircuits:
                child_ports = subcircuits[model][0]
                if len(child_ports) != len(named):
                    raise ProbeError(f"{here}: {len(named)} nets for the {len(child_ports)} ports of {model}")
                if flat is not None:
                    inner = (flat[0], f"{flat[1]}{child}_", flat[2])
                elif model in drawn:
                    inner = (here, "", model)
                else:
                    inner = None
                walk(model, here, dict(zip(child_ports, named)), scope_of(model, given, scope), inner)

    top = top.lower()
    if top not in subcircuits:
        raise ProbeError(f"subcircuit {top} is not defined")
    ports = subcircuits[top][0]
    if len(outer_nets) != len(ports):
        raise ProbeError(f"{len(outer_nets)} bench nets for the {len(ports)} ports of {top}")
    walk(top, instance.lower(), dict(zip(ports, [net.lower() for net in outer_nets])), scope_of(top, {}, {}),
         (instance.lower(), "", top) if top in drawn else None)
    return devices


def drawn_cells(config=ROOT / "signoff" / "vco24.toml"):
    """Names of the cells that the sign-off configuration simulates from their layout."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    return [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]


def bench_instance(deck, instance):
    """(nets, model) of one instance line of a deck."""
    for line in joined_lines(pathlib.Path(deck).read_text()):
        words = line.split()
        if words[0].lower() == instance.lower():
            plain = [word for word in words[1:] if "=" not in word]
            return [net.lower() for net in plain[:-1]], plain[-1].lower()
    raise ProbeError(f"{deck}: no instance {instance}")


def joined_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s[;$]\s|\s;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def circuit_devices(deck, instance="xdut", folder=None, drawn=None):
    """Kit transistors under one instance of a bench deck, with the deck's nets.

    drawn defaults to the cells that signoff/vco24.toml takes from a layout.
    """
    folder = pathlib.Path(folder or ROOT / "circuits")
    subcircuits = read_subcircuits(sorted(folder.glob("*.sp")))
    nets, model = bench_instance(deck, instance)
    return flatten(subcircuits, model, instance, nets, drawn_cells() if drawn is None else drawn)


def collector_current(path):
    """An npn13G2's collector current as a save command names it."""
    return f"@q.{path}.qnpn13g2[ic]"


def collector_vector(path):
    """The same current as ngspice names it in a raw file."""
    return f"i({collector_current(path)})"


def extracted_npn(cell, folder=EXTRACTED):
    """[(name, (c, b, e), nx)] of the npn13G2s in a drawn cell's extracted netlist."""
    path = pathlib.Path(folder) / f"{cell}.spice"
    if not path.exists():
        raise ProbeError(f"{path} is missing; run signoff extract on {cell} first")
    found = []
    for line in joined_lines(path.read_text()):
        words = line.split()
        plain = [word for word in words if "=" not in word]
        if words[0].lower().startswith("x") and plain[-1].lower() == "npn13g2":
            nx = assignments(line).get("nx", "1")
            found.append((words[0].lower(), tuple(net.lower() for net in plain[1:4]), int(float(nx))))
    return found


def collector_vectors(path, terminals, folder=EXTRACTED):
    """(raw-file current vectors whose sum is the device's collector current, their emitter count).

    A drawn device has no name of its own: every extracted npn13G2 on its nets is summed, and
    so are its parallel schematic twins, over their emitters together."""
    if "drawn" not in terminals:
        return [collector_vector(path)], terminals["nx"]
    cell, cell_path, nets = terminals["drawn"]
    if cell_path is None:
        raise ProbeError(f"{path}: an npn13G2 below a subcircuit of drawn cell {cell} has no known name")
    group = [(name, nx) for name, found, nx in extracted_npn(cell, folder) if found == tuple(net.lower() for net in nets)]
    if not group:
        raise ProbeError(f"{path}: no npn13G2 on {'/'.join(nets)} in the extracted {cell}")
    return [f"i(@q.{cell_path}.{name}.qnpn13g2[ic])" for name, _ in group], sum(nx for _, nx in group)


def save_commands(devices, folder=EXTRACTED):
    """Control-section save commands, ten vectors a line: every terminal net and every
    collector current of an npn13G2."""
    nets = sorted({net for _, _, terminals in devices for key, net in terminals.items()
                   if key in ("c", "b", "e", "d", "g", "s") and net not in GROUND})
    currents = []
    for path, model, terminals in devices:
        if model == "npn13g2":
            for vector in collector_vectors(path, terminals, folder)[0]:
                name = vector[2:-1]
                if name not in currents:
                    currents.append(name)
    vectors = [f"v({net})" for net in nets] + currents
    return ["save " + " ".join(vectors[start:start + 10]) for start in range(0, len(vectors), 10)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True, help="bench deck that instantiates the circuit")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--save", required=True, help="file for the save commands")
    arguments = parser.parse_args()
    devices = circuit_devices(arguments.deck, arguments.instance)
    if not devices:
        raise ProbeError("no kit transistor found")
    lines = ["* Generated by benches/probes.py from circuits/*.sp and build/extracted/; do not edit.",
             f"* {len(devices)} transistors under {arguments.instance} of {arguments.deck}"] + save_commands(devices)
    out = pathlib.Path(arguments.save)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"{out}: {len(devices)} transistors")


if __name__ == "__main__":
    try:
        main()
    except ProbeError as error:
        sys.exit(f"probes: {error}")
