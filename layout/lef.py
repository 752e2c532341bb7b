"""ramix layout: the integrator's abstract (LEF) of a drawn top, written by
Magic from its GDS, each pin with its DIRECTION and USE.

    write_lef(gds, out, cell, pins)     -> OUT/CELL.lef

Magic's `lef write` gives a pin DIRECTION and USE only from the port's class
and use, and a label read from GDS has neither, so a placer's power grid
cannot tell VDD and VSS from a signal. write_lef sets each port's class and
use in Magic (`port NAME class ...`, `port NAME use ...`) before `lef write
CELL -hide` (the pins on their metal, everything else as obstruction), then
reads the LEF back and stops the build on a pin without its DIRECTION and
USE, or with others than the table's.

The tables {port: (direction, use)} of the tops, as the architecture's "Drawn
mixer (ramix)" section lists them: VDD USE POWER and VSS USE GROUND, both
INOUT; the RF input, the LO inputs and the bias input INPUT; the IF outputs
OUTPUT; SRC (the board's Ls) INOUT; the RF, LO, IF and bias pins USE ANALOG.
layout/top.py writes ramix's with RAMIX_PINS, the I/Q top ramix_iq's with
RAMIX_IQ_PINS (the LO and IF pins as ramix's); tests/test_lef.py checks each
built LEF against its table and its subcircuit's ports.
"""
import os
import re
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")

SUPPLIES = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
RAMIX_PINS = {
    "RFIN": ("INPUT", "ANALOG"),
    "SRC": ("INOUT", "ANALOG"),
    "LOP": ("INPUT", "ANALOG"),
    "LON": ("INPUT", "ANALOG"),
    "IFOUTP": ("OUTPUT", "ANALOG"),
    "IFOUTN": ("OUTPUT", "ANALOG"),
    "IBIAS": ("INPUT", "ANALOG"),
    **SUPPLIES,
}
RAMIX_IQ_PINS = {
    "RFIN": ("INPUT", "ANALOG"),
    "SRC": ("INOUT", "ANALOG"),
    **{p: ("INPUT", "ANALOG") for p in ("LOIP", "LOQP", "LOIN", "LOQN")},
    **{p: ("OUTPUT", "ANALOG") for p in ("IFOUTIP", "IFOUTIN", "IFOUTQP", "IFOUTQN")},
    "IBIAS": ("INPUT", "ANALOG"),
    **SUPPLIES,
}

LEF_TCL = """
gds read {gds}
load {cell}
box values 0 0 0 0
{ports}
lef write {lef} -hide
quit -noprompt
"""
# each port: set its class and use, then print them back for the log
PORT_TCL = """if {{[port {name} index] eq ""}} {{ puts "lef: no port {name}"; exit 1 }}
port {name} class {cls}
port {name} use {use}
puts "lef: port {name} [port {name} class] [port {name} use]"
"""


def read_pins(text, macro):
    """{pin: {"DIRECTION": value or None, "USE": value or None, "rects": n}}
    of the MACRO of that name in a LEF's text (the statements at the pin's
    own level; a PORT's LAYER and RECT lines counted as its rectangles).
    A LEF without that MACRO gives {}."""
    pins = {}
    state, pin = "out", None
    for raw in text.splitlines():
        words = raw.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        if state == "out":
            if words[:2] == ["MACRO", macro]:
                state = "macro"
        elif state == "macro":
            if words[0] == "PIN" and len(words) == 2:
                pin, state = words[1], "pin"
                pins[pin] = {"DIRECTION": None, "USE": None, "rects": 0}
            elif words[0] == "OBS":
                state = "obs"
            elif words[0] == "END" and words[1:] == [macro]:
                break
        elif state == "obs":
            if words == ["END"]:
                state = "macro"
        elif state == "pin":
            if words[0] in ("DIRECTION", "USE") and len(words) >= 2:
                pins[pin][words[0]] = words[1]
            elif words == ["PORT"]:
                state = "port"
            elif words[0] == "END":
                state = "macro"
        elif state == "port":
            if words == ["END"]:
                state = "pin"
            elif words[0] == "RECT":
                pins[pin]["rects"] += 1
    return pins


def problems(text, macro, table, ports=None):
    """What is wrong with the pins of MACRO in a LEF's text, one line each:
    a pin without DIRECTION or USE, a direction or use other than the
    table's, a pin without a rectangle, a pin not in the table, a port of
    the table (or of PORTS, the subcircuit's, when given) with no pin."""
    pins = read_pins(text, macro)
    if not pins:
        return [f"no MACRO {macro} with pins"]
    out = []
    for name, got in pins.items():
        if name not in table:
            out.append(f"PIN {name} is not in the table of {macro}'s pins")
            continue
        want = dict(zip(("DIRECTION", "USE"), table[name]))
        for key in ("DIRECTION", "USE"):
            if got[key] is None:
                out.append(f"PIN {name} has no {key} (the table: {want[key]})")
            elif got[key] != want[key]:
                out.append(f"PIN {name} has {key} {got[key]}, the table {want[key]}")
        if not got["rects"]:
            out.append(f"PIN {name} has no RECT")
    for name in list(table) + [p for p in (ports or []) if p not in table]:
        if name not in pins:
            out.append(f"the port {name} has no PIN")
    return out


def write_lef(gds, out, cell, pins):
    """OUT/CELL.lef written by Magic from the GDS, each port of PINS
    ({port: (direction, use)}, LEF's words) given its class and use first;
    stops the build when Magic fails or the LEF's pins differ from PINS."""
    for name, (direction, use) in pins.items():
        if direction not in DIRECTIONS or use not in USES:
            raise SystemExit(f"layout: pin {name} of {cell}: ({direction}, {use}) is no LEF "
                             "direction and use")
    path = os.path.join(out, cell + ".lef")
    tcl = os.path.join(out, f"lef_{cell}.tcl")
    ports = "".join(PORT_TCL.format(name=n, cls=d.lower(), use=u.lower())
                    for n, (d, u) in pins.items())
    with open(tcl, "w") as f:
        f.write(LEF_TCL.format(gds=os.path.abspath(gds), cell=cell, ports=ports,
                               lef=os.path.abspath(path)))
    if os.path.exists(path):
        os.remove(path)
    rc = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc,
                          os.path.abspath(tcl)], cwd=out, capture_output=True,
                         text=True, timeout=600)
    said = re.findall(r"^lef: .*$", run.stdout, re.M)
    if run.returncode != 0 or not os.path.isfile(path):
        raise SystemExit("layout: Magic wrote no %s (exit %d)%s"
                         % (path, run.returncode, "".join("\n  " + s for s in said)))
    with open(path) as f:
        wrong = problems(f.read(), cell, pins)
    if wrong:
        raise SystemExit("layout: %s:\n  %s" % (path, "\n  ".join(wrong)))
    print("layout: wrote", path)
    return path
