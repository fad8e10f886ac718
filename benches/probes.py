#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# benches/probes.py   Terminal nets of every kit transistor in vco24
# -----------------------------------------------------------------------------
"""Flattens the project's subcircuits and lists each kit transistor with its nets.

With --save FILE it writes control-section save commands for those nets, which
the osc bench includes after its .noise run. The file is generated: `make
probes` writes it again after any circuit change.
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TERMINALS = {"npn13g2": ("c", "b", "e"), "sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b")}
GROUND = {"0", "gnd"}


class ProbeError(ValueError):
    pass


def read_subcircuits(paths):
    """{name: (ports, [(instance, nets, model)])} from SPICE files, continuation lines joined."""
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
                found[current] = (ports, [])
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "x":
                plain = [word for word in words[1:] if "=" not in word]
                if not plain:
                    raise ProbeError(f"{path}: instance {words[0]} has no model")
                found[current][1].append((head, [net.lower() for net in plain[:-1]], plain[-1].lower()))
    return found


def flatten(subcircuits, top, instance, outer_nets):
    """Every kit transistor under instance of top: [(path, model, {terminal: net})].

    outer_nets are the bench's nets on the ports of top, in port order.
    """
    devices = []

    def walk(name, path, mapping):
        if name not in subcircuits:
            raise ProbeError(f"subcircuit {name} is not defined")
        for child, nets, model in subcircuits[name][1]:
            here = f"{path}.{child}"
            named = [mapping.get(net, net if net in GROUND else f"{path}.{net}") for net in nets]
            if model in TERMINALS:
                terminals = TERMINALS[model]
                if len(named) < len(terminals):
                    raise ProbeError(f"{here}: {model} with {len(named)} nets")
                devices.append((here, model, dict(zip(terminals, named))))
            elif model in subcircuits:
                child_ports = subcircuits[model][0]
                if len(child_ports) != len(named):
                    raise ProbeError(f"{here}: {len(named)} nets for the {len(child_ports)} ports of {model}")
                walk(model, here, dict(zip(child_ports, named)))

    top = top.lower()
    if top not in subcircuits:
        raise ProbeError(f"subcircuit {top} is not defined")
    ports = subcircuits[top][0]
    if len(outer_nets) != len(ports):
        raise ProbeError(f"{len(outer_nets)} bench nets for the {len(ports)} ports of {top}")
    walk(top, instance.lower(), dict(zip(ports, [net.lower() for net in outer_nets])))
    return devices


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


def circuit_devices(deck, instance="xdut", folder=None):
    """Kit transistors under one instance of a bench deck, with the deck's nets."""
    folder = pathlib.Path(folder or ROOT / "circuits")
    subcircuits = read_subcircuits(sorted(folder.glob("*.sp")))
    nets, model = bench_instance(deck, instance)
    return flatten(subcircuits, model, instance, nets)


def save_commands(devices):
    """Control-section save commands, ten nets a line."""
    nets = sorted({net for _, _, terminals in devices for net in terminals.values() if net not in GROUND})
    return ["save " + " ".join(f"v({net})" for net in nets[start:start + 10]) for start in range(0, len(nets), 10)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True, help="bench deck that instantiates the circuit")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--save", required=True, help="file for the save commands")
    arguments = parser.parse_args()
    devices = circuit_devices(arguments.deck, arguments.instance)
    if not devices:
        raise ProbeError("no kit transistor found")
    lines = ["* Generated by benches/probes.py from circuits/*.sp; do not edit.",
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
