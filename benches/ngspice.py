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

from meas import rawfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixture.inc"
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                     r"Unable to open input file|failed!|^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


class OperatingPointLost(SimulationError):
    """A run of several points lost an operating point under KLU with nodesets."""


def folder():
    place = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench")
    place.mkdir(parents=True, exist_ok=True)
    return place


def header_lines(fixture=FIXTURE):
    """The corner's models and parameters, and the cells, as sign-off hands them over."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run this bench through signoff")
    return [f'.include "{header}"', f'.include "{netlist}"'] + ([f'.include "{fixture}"'] if fixture else [])


def supply_vdd():
    """The corner's VCC in volts."""
    return float(corner_parameters()[0].split("=")[1])


def corner_parameters():
    """The corner's own .param lines, placed after the fixture so that they win."""
    lines = []
    for name in ("vdd", "vddo"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        lines.append(f".param {name}={value}")
    return lines


# KLU factors these matrices about five times faster than Sparse 1.3 and gives the
# same waveforms. Neither finds every operating point: KLU fails on ff devices at
# -40 C, and Sparse on ss devices with bcs HBTs and on some mismatch samples (a NaN
# in the HBT's self-heating). A run is tried with KLU. One that loses its operating
# point is run again with nodesets from a one-step transient of the same deck under
# whichever solver finds it, and last wholly with Sparse. A run whose operating point
# neither solver finds fails there. Noise runs use Sparse, since KLU has none.
# When gmin and source stepping fail, ngspice by default tries a transient from zero
# and, if that ends, goes on from its last point as if it were the operating point.
# That point can leave latches and the VVAR replica in a state the circuit does not
# rest in: with the BAND and ITRIM pins held through resistors, ff_cold ran so, and cv
# read 0.14 local step above 0.75 V against 2.06 from the operating point found with
# nodesets. Every run therefore deselects that transient (OPTRAN_OFF, a zero step), so
# a lost operating point fails at once; a log that still shows one counts as lost.
OPTRAN_OFF = "optran 1 1 1 0 1u 0"
OPERATING_POINT = re.compile(r"operating point could not be simulated|Transient op failed|Transient op started|"
                             r"KLU mode cannot create a new element|doAnalyses: out of memory")
SOLVERS = {"sparse": [], "klu": [".option klu"], "power_up": [".option klu"]}
# A failed operating point costs up to three minutes, so once KLU alone has failed in
# a bench's run at one temperature, later runs of that bench at that temperature go
# straight to the nodesets, and the solver that last found an operating point for
# them is tried first. A run with nodesets to fall back on skips KLU alone for ff
# devices below 0 C, where it has failed in every such run. A run that loses its operating point with nodesets
# falls back to Sparse alone by itself, and later runs still take nodesets. A run of
# several points that asks for it (split) raises OperatingPointLost there instead,
# so that its caller can run the points in smaller groups, each from its own
# operating point: Sparse alone over the 16 codes of an AC guide took six minutes at
# ff_cold under the load of CI.
KLU = {}
OPERATING_POINT_ORDER = ["sparse", "klu"]
# the coil's nodes carry only the inductor's branch rows, where KLU takes no nodeset
NODESET_SKIP = ("v(xdut.coilp)", "v(xdut.coiln)")


def run(name, body, control, fixture=FIXTURE, solver="klu", operating_point=None, appended=(), split=False):
    """Write NAME.sp with the body and control lines, run it, and return its log text.

    fixture is the deck of sources and loads around the cells; with none, the
    body brings its own. solver "klu" falls back as described above; operating_point
    holds the control lines (alterparam ..., reset, a one-step tran) that reach the
    run's own operating point, for the nodesets. appended names the files that the
    run writes with appendwrite, which each attempt starts afresh. split raises
    OperatingPointLost where the nodesets fail, in place of the run under Sparse.
    """
    place = folder()
    head = [f"vco24 {name}", *header_lines(fixture), *corner_parameters()]
    klu = KLU.setdefault(temperature_of(body), {"alone": True})
    alone = klu["alone"] and not (operating_point is not None and fast_and_cold(body))

    def execute_fresh(lines):
        for file in appended:
            (place / file).unlink(missing_ok=True)
        return execute(place, name, lines, control)

    if solver == "klu" and alone:
        output, code = execute_fresh(head + [".option klu", *body])
        if not OPERATING_POINT.search(output):
            return checked(place / f"{name}.sp", output, code)
        (place / f"{name}.log").rename(place / f"{name}.klu.log")
        klu["alone"] = False
    if solver == "klu" and operating_point is not None:
        nodesets = settled_nodes(place, f"{name}_op", head + list(body), operating_point)
        if nodesets is None:
            raise SimulationError(f"neither KLU nor Sparse finds the operating point of {place / name}.sp; "
                                  f"see {name}.klu.log, {name}_op.klu.log, {name}_op.sparse.log and {name}_op.power_up.log")
        output, code = execute_fresh(head + [".option klu", *body, *nodesets])
        if not OPERATING_POINT.search(output):
            return checked(place / f"{name}.sp", output, code)
        (place / f"{name}.log").rename(place / f"{name}.nodeset.log")
        if split:
            raise OperatingPointLost(f"KLU with nodesets lost an operating point of {place / name}.sp; "
                                     f"see {name}.nodeset.log")
    output, code = execute_fresh(head + list(body))
    if OPERATING_POINT.search(output):
        raise SimulationError(f"ngspice found no operating point of {place / name}.sp in its last attempt, under "
                              f"Sparse; see {name}.log")
    return checked(place / f"{name}.sp", output, code)


def fast_and_cold(body):
    """True for ff MOS devices below 0 C, where KLU alone finds no operating point."""
    header = pathlib.Path(os.environ.get("SIGNOFF_HEADER", ""))
    text = header.read_text(errors="replace") if header.is_file() else ""
    temperature = temperature_of(body) or next((line.split()[1] for line in text.splitlines()
                                                if line.lower().startswith(".temp") and len(line.split()) > 1), "27")
    return re.search(r"\bmos_ff", text) is not None and float(temperature) < 0


def temperature_of(body):
    """The last .temp of a deck's body, or None for the corner's own."""
    found = [line.split()[1] for line in body if line.lower().startswith(".temp") and len(line.split()) > 1]
    return found[-1] if found else None


def execute(place, name, lines, control):
    """(log text, exit code) of one ngspice run of NAME.sp."""
    deck = place / f"{name}.sp"
    deck.write_text("\n".join([*lines, ".control", OPTRAN_OFF, *control, ".endc", ".end"]) + "\n")
    log = place / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, stdout=handle, stderr=subprocess.STDOUT,
                              env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
    return log.read_text(errors="replace"), done.returncode


def checked(deck, output, code):
    found = FAILURE.search(output)
    if code != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {code}"
        raise SimulationError(f"ngspice failed in {deck}: {reason}")
    return output


# Some mismatch samples lose the operating point under both solvers, on a NaN in the
# self-heating of the first Newton steps from zero. A power-up transient from zero
# (uic) with KLU gets near enough that its last point serves as the nodesets.
POWER_UP = "tran 2p 3n uic"


def settled_nodes(place, name, lines, operating_point):
    """.nodeset lines for every node of the DUT at the deck's operating point, less the
    nodes that the deck holds by .ic; None if neither solver nor a power-up run finds
    that point."""
    held = set(re.findall(r"v\([^)]+\)", " ".join(line.lower() for line in lines if line.lower().startswith(".ic"))))
    lines = [line for line in lines if not line.lower().startswith(".save")]
    settings = [command for command in operating_point if not command.startswith("tran")]
    attempts = [(solver, operating_point) for solver in OPERATING_POINT_ORDER] + [("power_up", [*settings, POWER_UP])]
    for solver, control in attempts:
        output, code = execute(place, name, lines[:1] + SOLVERS[solver] + lines[1:],
                               [*control, "set filetype=binary", f"write {name}.raw all"])
        if code == 0 and not FAILURE.search(output) and (solver == "power_up" or not OPERATING_POINT.search(output)):
            if solver in OPERATING_POINT_ORDER:
                OPERATING_POINT_ORDER.remove(solver)
                OPERATING_POINT_ORDER.insert(0, solver)
            vectors = rawfile.last(place / f"{name}.raw", "transient")
            point = -1 if solver == "power_up" else 0
            return [f".nodeset {node}={float(values[point]):.9g}" for node, values in vectors.items()
                    if node.startswith("v(xdut.") and "#" not in node and node not in NODESET_SKIP and node not in held]
        (place / f"{name}.log").rename(place / f"{name}.{solver}.log")
    return None


def printed(output, name):
    """The one value that a run echoed as 'name = value'."""
    found = [line.split("=", 1)[1] for line in output.splitlines() if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(found) != 1:
        raise SimulationError(f"the run printed {name} {len(found)} times")
    return float(found[0])
