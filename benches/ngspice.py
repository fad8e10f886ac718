# -----------------------------------------------------------------------------
# benches/ngspice.py   Deck writing and ngspice runs for command benches
# -----------------------------------------------------------------------------
"""Runs the decks of the command benches in their run folder.

A deck starts with the sign-off header and netlist of the corner and sample,
then the project's fixture around vco24.
"""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixture.inc"
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                     r"Unable to open input file|failed!|^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


def folder():
    place = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench")
    place.mkdir(parents=True, exist_ok=True)
    return place


def header_lines(fixture=True):
    """The corner's models and parameters, and the cells, as sign-off hands them over."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this bench through signoff")
    return [f'.include "{header}"', f'.include "{netlist}"'] + ([f'.include "{FIXTURE}"'] if fixture else [])


def corner_parameters():
    """The corner's own .param lines, placed after the fixture so that they win."""
    lines = []
    for name in ("vdd", "vddo"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        lines.append(f".param {name}={value}")
    return lines


def run(name, body, control, fixture=True):
    """Write NAME.sp with the body and control lines, run it, and return its log text.

    Without the fixture the body brings its own sources and blocks.
    """
    place = folder()
    deck = place / f"{name}.sp"
    text = [f"vco24 {name}", *header_lines(fixture), *corner_parameters(), *body, ".control", *control, ".endc", ".end"]
    deck.write_text("\n".join(text) + "\n")
    log = place / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, stdout=handle, stderr=subprocess.STDOUT,
                              env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
    output = log.read_text(errors="replace")
    found = FAILURE.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {deck}: {reason}")
    return output
