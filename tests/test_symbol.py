"""ip/ramix.sym and ip/ramix_iq.sym, the xschem symbols of the whole mixer
and of the I/Q mixer (each case runs on both; below, ramix stands for
either).

xschem's @pinlist follows the order of the symbol's pin boxes
(`B 5 ... {name=PIN dir=...}`), so that order must be the order of
`.subckt ramix` in ip/ramix.spice. There is no ramix.sch: without its
spice_sym_def, xschem would netlist an empty `.subckt ramix` that shadows
the real one; the symbol's spice_sym_def instead .includes the IP's block
files by absolute paths found beside the symbol (see the comment in the
symbol's `v` record).

The netlist test places the symbol as an integrator does: an rcfile written
in tmp_path puts ip/ and xschem's own devices library (lab_pin.sym) on
XSCHEM_LIBRARY_PATH, and tests/cases/symbol/place_ramix.sch (place_ramix_iq.sch) places
`ramix.sym` (`ramix_iq.sym`) once, as x1, with a labelled net on each pin. xschem runs in
batch with that rcfile only (--rcfile), from tmp_path, so that neither HOME
nor the working directory matters. A missing xschem fails the test.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ramix", "ramix_iq")
# each pin's direction, as the LEF's (architecture, "Drawn mixer (ramix)")
DIRS = {
    "ramix": {"RFIN": "in", "LOP": "in", "LON": "in", "IBIAS": "in",
              "IFOUTP": "out", "IFOUTN": "out",
              "SRC": "inout", "VDD": "inout", "VSS": "inout"},
    "ramix_iq": {"RFIN": "in", "LOIP": "in", "LOQP": "in", "LOIN": "in", "LOQN": "in",
                 "IBIAS": "in", "IFOUTIP": "out", "IFOUTIN": "out", "IFOUTQP": "out",
                 "IFOUTQN": "out", "SRC": "inout", "VDD": "inout", "VSS": "inout"},
}


def files(cell):
    """(symbol, its subcircuit's file, the schematic that places it)."""
    return (ROOT / "ip" / f"{cell}.sym", ROOT / "ip" / f"{cell}.spice",
            ROOT / "tests" / "cases" / "symbol" / f"place_{cell}.sch")


def nets(cell):
    """The net the schematic labels on each pin."""
    return {pin: "n_" + pin.lower() for pin in DIRS[cell]}


def spice_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt_pins(name):
    """Pins of `.subckt NAME` in ip/NAME.spice, in order."""
    SPICE = files(name)[1]
    for line in spice_lines(SPICE.read_text()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [w for w in words[2:] if "=" not in w and not w.lower().startswith("params:")]
    raise AssertionError(f"no .subckt {name} in {SPICE}")


def symbol_pins(cell):
    """Names of the pin boxes (layer 5) of ip/CELL.sym, in file order."""
    SYM = files(cell)[0]
    pins = []
    for line in SYM.read_text().splitlines():
        if re.match(r"B\s+5\s", line):
            props = line[line.index("{") + 1:line.rindex("}")]
            name = re.search(r"(?:^|\s)name=(\S+)", props)
            assert name, f"pin box without a name in {SYM}: {line}"
            pins.append(name.group(1))
    return pins


@pytest.mark.parametrize("cell", CELLS)
def test_pin_boxes_in_subckt_order(cell):
    pins = symbol_pins(cell)
    assert pins == subckt_pins(cell), (
        f"{cell}.sym pin boxes {pins} differ from .subckt {cell} {subckt_pins(cell)}")


@pytest.mark.parametrize("cell", CELLS)
def test_pin_directions(cell):
    SYM = files(cell)[0]
    want = DIRS[cell]
    got = {}
    for line in SYM.read_text().splitlines():
        if re.match(r"B\s+5\s", line):
            name = re.search(r"(?:^|\s|\{)name=(\S+)", line).group(1)
            direction = re.search(r"\sdir=(\w+)", line)
            got[name] = direction.group(1) if direction else None
    assert got == want


def run_xschem(tmp_path, cell):
    SCH = files(cell)[2]
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not installed (not on PATH): the symbol's netlist "
                    "check cannot run; install it (Debian: apt-get install xschem)")
    rc = tmp_path / "xschemrc"
    rc.write_text(
        "set XSCHEM_LIBRARY_PATH {}\n"
        "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n"
        f"append XSCHEM_LIBRARY_PATH :{ROOT / 'ip'}\n")
    out = tmp_path / "netlist"
    out.mkdir()
    # -n netlist, -s SPICE, -q quit when done, -x no X display
    cmd = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(out), str(SCH)]
    proc = subprocess.run(cmd, cwd=tmp_path, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)
    netlist = out / (SCH.stem + ".spice")
    assert netlist.is_file(), (
        f"xschem wrote no netlist (exit {proc.returncode}): {' '.join(cmd)}\n"
        f"{proc.stdout}\n{proc.stderr}")
    return netlist.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_of_placed_symbol(tmp_path, cell):
    SPICE = files(cell)[1]
    NETS = nets(cell)
    text = run_xschem(tmp_path, cell)
    lines = spice_lines(text)

    # (1) x1 lists its nets in the order of .subckt CELL
    inst = [line.split() for line in lines if line.split()[0].lower() == "x1"]
    assert len(inst) == 1, f"one x1 line expected in:\n{text}"
    words = inst[0]
    assert words[-1].lower() == cell, f"x1 is not a {cell}: {' '.join(words)}"
    assert words[1:-1] == [NETS[pin] for pin in subckt_pins(cell)], (
        f"x1 nets {words[1:-1]} not in the order of .subckt {cell} {subckt_pins(cell)}")

    # (2) every symbol was found
    assert "IS MISSING" not in text, text

    # (3) no empty .subckt CELL shadows the real one: the netlist defines
    # no CELL of its own and .includes ip/CELL.spice, by a path that exists
    assert not [line for line in lines
                if re.match(rf"\.subckt\s+{cell}(\s|$)", line, re.I)], (
        f"the netlist defines its own .subckt {cell}:\n{text}")
    includes = [Path(line.split(None, 1)[1].strip().strip('"'))
                for line in lines if line.lower().startswith(".include")]
    missing = [str(p) for p in includes if not p.is_file()]
    assert not missing, f"the netlist includes missing files {missing}"
    assert SPICE.resolve() in [p.resolve() for p in includes], (
        f"the netlist does not include {SPICE}:\n{text}")

    # every block that ip/CELL.spice instantiates, down the hierarchy, is
    # defined by one of the included files (the kit's devices come from the
    # kit's library, which the integrator's deck brings)
    defined, used = set(), set()
    for path in includes:
        for line in spice_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                defined.add(words[1].lower())
            elif words[0][0].lower() == "x":
                used.add([w for w in words if "=" not in w][-1].lower())
    used = {name for name in used if not name.startswith("sky130_fd_pr__")}
    assert used <= defined, f"blocks used but not included: {sorted(used - defined)}"
