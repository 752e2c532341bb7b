"""The ramix system model: its fit, its netlist and its two benches.

architecture.md, Model and Drawn mixer; design review DR-4, DR-5, DR-10,
DR-12 to DR-15, DR-17.

Every MOS device of the mixer becomes one instance of model/ramix.va
(ramix_mos, a bulk-referenced EKV equation), compiled by OpenVAF into
build/model/ramix.osdi (`make model`). The network around the devices is
the whole mixer's flat extraction ($SIGNOFF_NETLIST, one subckt ramix, a
block's nets named by their paths: xcore_g, xcore_xmir_pd): each extracted
device is matched by its nets to its device in the whole mixer's schematic
(ip/, flattened with the same names), which gives its role and kind; an
extracted device with no counterpart is an error. Each MIM and res_high_po
becomes an ideal C or R whose value a run of that kit device at the corner
gives, and every wiring capacitor of the extraction is copied by net pair.
The LO buffers' devices become pulse sources at their outputs (LOPI, LONI)
with the levels, edges and delay that the extracted buffers show in the
transistor run of the same bench. The IF followers and the bias mirror are
fitted devices like the rest (DR-5, DR-12).

`python -m ramix.model bench model` is the command bench `model` of
signoff/ramix.toml and runs once a corner in $SIGNOFF_DIR:

1. kit runs (the whole mixer extracted, as $SIGNOFF_NETLIST holds it, on the
   kit from $SIGNOFF_HEADER): the mixer with its switches held (operating
   point and .ac at 403 MHz), the mixer at -40 dBm (transient), DC sweeps
   of one unit of each device kind (VSB stepped for the switch and the
   follower), each device at its operating point (its capacitances, gm/ID),
   each MIM and res_high_po at the corner, the drawn follower pair and
   switch pair as blocks;
2. the fit (k, vt0, n, sigma, theta a device kind; ln iD over the kind's
   range, with gm/ID at the operating point as a constraint, DR-15), written
   as the corner's parameter file ramix_model_CORNER.spice in the run folder;
3. model runs: the same blocks and the mixer held, the mixer at -40 dBm, a
   power sweep and two tones 25 to 10 dB under its compression point.

It prints the figures as "name = number" and writes model_sweep.csv and
model_twotone.csv. `python -m ramix.model bench model_p1db` (tt) repeats the
fit and runs the model and the transistor circuit on the same power levels
(p1db_compare.csv). Nothing is read from another bench or an earlier run:
the folder holds only what this run made. Any failed simulation, missing
file or unparsed line is an error (exit 1), never a figure.
"""
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import least_squares

from ramix import spectrum as sp
from ramix import sweep as sw

ROOT = pathlib.Path.cwd()
OSDI = pathlib.Path("build/model/ramix.osdi")
F_RF, F_LO, F_IF = 403e6, 393e6, 10e6
IQ = 200e-6                   # Mgm's quiescent current (ip/ramix_gm.spice)
P_CLASS_AB = -15.0            # class_ab bench level, dBm
P_GAIN = -40.0                # downconv bench level, dBm
SWEEP_DBM = [-40, -30, -25, -22, -20, -18, -17, -16, -15, -14, -13, -12, -11, -10, -9, -8, -7]
TWOTONE_UNDER_DB = (25, 20, 15, 10)   # two-tone levels under P1dB (>= 10 dB, architecture.md)
TRAN = ".tran 25p 2.5u 1.5u 25p"    # as benches/p1db.sp: window 1 us after 1.5 us (> 4 tau, DR-1)
TRAN_GAIN = ".tran 25p 1.5u 0.5u 25p"  # as benches/downconv.sp
KB_Q = 8.617333262e-5          # Boltzmann constant over the electron charge, V/K


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlists

def join_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ModelError(f"continuation with nothing before it: {raw}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(text):
    """{name: (ports, lines)} of every .subckt in a netlist (names lower case)."""
    out, cur = {}, None
    for line in join_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            tok = low.split()
            ports = [t for t in tok[2:] if "=" not in t]
            cur = (tok[1], ports, [])
        elif low.startswith(".ends"):
            if cur is None:
                raise ModelError(".ends without .subckt")
            out[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(low)
    if cur is not None:
        raise ModelError(f"subckt {cur[0]} has no .ends")
    return out


def instance(line):
    """An X line: name, nodes, model and parameters (floats where they parse)."""
    tok = line.split()
    pos = [t for t in tok if "=" not in t]
    par = {}
    for t in tok:
        if "=" in t:
            k, v = t.split("=", 1)
            try:
                par[k] = float(v)
            except ValueError:
                par[k] = v
    return {"name": pos[0], "nodes": pos[1:-1], "model": pos[-1], "par": par}


def mos_kind(inst):
    """Device kind: polarity, finger width and length, e.g. n_2.4_0.5."""
    m = inst["model"]
    pol = "n" if "nfet_01v8" in m else "p" if "pfet_01v8" in m else None
    if pol is None:
        return None
    nf = inst["par"].get("nf", 1.0)
    return f"{pol}_{inst['par']['w'] / nf:g}_{inst['par']['l']:g}"


def card_name(kind):
    return "ramix_" + kind.replace(".", "p")


# Each MOS device of the schematic blocks, by cell and instance, and the
# role that sets its fit's sweep plan (SWEEPS); the LO buffers' devices are
# not fitted: the model replaces them by pulse sources at their outputs
ROLES = {
    ("ramix_gm", "xmgm"): "gm", ("ramix_replica", "xmr"): "gm",
    ("ramix_switch", "xmsp"): "switch", ("ramix_switch", "xmsn"): "switch",
    ("ramix_ifbuf", "xmsf"): "follower", ("ramix_ifbuf", "xmsk"): "bias",
    ("ramix_mirror", "xmd"): "bias", ("ramix_mirror", "xmn"): "bias",
    ("ramix_mirror", "xmpd"): "bias", ("ramix_mirror", "xmpo"): "bias",
    ("ramix_lobuf", "xn1"): "lobuf", ("ramix_lobuf", "xp1"): "lobuf",
    ("ramix_lobuf", "xn2"): "lobuf", ("ramix_lobuf", "xp2"): "lobuf",
}
# the device of each kind whose operating point the fit constrains: Mgm,
# the switch that conducts in state A (LOP high), the follower, the diodes
Q_FIRST = ("xmgm", "xmsp", "xmsf", "xmd", "xmpd")
TOP = "ramix"
LOBUF = "ramix_lobuf"
IFBUF = "ramix_ifbuf"
# the whole mixer's schematic, as the sources hold it (ip/)
SCHEMATIC = ("ramix", "ramix_core", "ramix_mirror", "ramix_replica", "ramix_gm", "ramix_switch",
             "ramix_ifload", "ramix_lobuf", "ramix_ifbuf")


def device_class(model):
    """'n', 'p' (MOS), 'mim' or 'res' from a kit device name, else None."""
    if "nfet_01v8" in model:
        return "n"
    if "pfet_01v8" in model:
        return "p"
    if "cap_mim" in model:
        return "mim"
    if "res_high_po" in model:
        return "res"
    return None


def flatten(text, top=TOP):
    """The kit devices of a schematic, its hierarchy flattened with the
    names that the flat extraction gives: a port keeps its parent's net, an
    inner net of instance x1 of instance xcore is xcore_x1_n (the top's own
    nets as they are). Each has its path (xcore/xgm/xmgm), top instance,
    cell, schematic name and nets. Bare elements (C, R) are not devices of
    the drawn mixer and are not kept."""
    cells = subckts(text)
    if top not in cells:
        raise ModelError(f"the schematic has no subckt {top}")
    out = []

    def walk(cell, netmap, prefix):
        ports, body = cells[cell]
        for line in body:
            if not line.startswith("x"):
                continue
            xi = instance(line)
            nets = [netmap[n] if n in netmap else "_".join(prefix + [n]) for n in xi["nodes"]]
            if xi["model"] in cells:
                cports = cells[xi["model"]][0]
                if len(cports) != len(nets):
                    raise ModelError(f"{cell}.{xi['name']}: {len(nets)} nets for {xi['model']}'s {len(cports)} ports")
                walk(xi["model"], dict(zip(cports, nets)), prefix + [xi["name"]])
            elif device_class(xi["model"]):
                out.append({"path": "/".join(prefix + [xi["name"]]), "top": (prefix or [xi["name"]])[0],
                            "cell": cell, "name": xi["name"], "model": xi["model"], "par": xi["par"],
                            "class": device_class(xi["model"]), "nets": nets})
            else:
                raise ModelError(f"{cell}.{xi['name']}: no schematic of {xi['model']}")

    walk(top, {p: p for p in cells[top][0]}, [])
    return cells[top][0], out


def schematic_devices(text, top=TOP):
    """The MOS devices of the whole mixer's schematic (flatten), each with
    its role, kind (from the schematic's sizes) and unit width."""
    ports, devs = flatten(text, top)
    out = []
    for d in devs:
        if d["class"] in ("n", "p"):
            role = ROLES.get((d["cell"], d["name"]))
            if role is None:
                raise ModelError(f"{d['cell']}.{d['name']}: no role for the model's fit")
            d.update(role=role, kind=mos_kind(d), unit_w=d["par"]["w"] / d["par"].get("nf", 1.0))
        out.append(d)
    return ports, out


class Design:
    """The mixer as the run's netlist has it: one flat subckt ramix
    ($SIGNOFF_NETLIST, the whole mixer extracted from its layout), nets
    named by their paths (xcore_g). Each extracted device is matched by its
    nets to its device in the whole mixer's schematic (ip/, flattened with
    the same names, `flatten`), which gives its role, its kind (from the
    schematic's sizes) and its block: the model's devices are fitted from
    the schematic's kinds, its network is the extraction's. The LO
    buffers' devices (instances of ramix_lobuf) are matched and then left
    to the pulse sources that replace them at their outputs (LOPI, LONI).
    An extracted device with no schematic counterpart is an error; a dummy
    (every terminal on one net) carries nothing and is counted apart."""

    def __init__(self, cells_text, schem_text):
        cells = subckts(cells_text)
        if TOP not in cells:
            raise ModelError(f"the run's netlist has no subckt {TOP} (the whole mixer extracted)")
        self.top_ports, body = cells[TOP]
        sports, schem = schematic_devices(schem_text)
        if sports != self.top_ports:
            raise ModelError(f"ports of the extracted {TOP} ({' '.join(self.top_ports)}) are not "
                             f"the schematic's ({' '.join(sports)})")
        # the LO buffers, by their instances in the top: input, output
        self.lobufs, self.ifbufs = {}, {}   # LO buffers and IF followers: their nets
        for line in subckts(schem_text)[TOP][1]:
            xi = instance(line) if line.startswith("x") else None
            if xi and xi["model"] == LOBUF:
                self.lobufs[xi["name"]] = {"in": xi["nodes"][0], "out": xi["nodes"][1], "vss": xi["nodes"][3]}
            elif xi and xi["model"] == IFBUF:
                self.ifbufs[xi["name"]] = {"in": xi["nodes"][0], "out": xi["nodes"][1], "nb": xi["nodes"][2]}
        self.devices = []      # (path, device, bench nets, schematic cell)
        self.lo_devices = []   # the LO buffers' devices, matched and replaced
        self.dummies = []
        self.wires = []        # (name, net a, net b, farads)
        for line in body:
            if line.startswith("c"):
                tok = line.split()
                if len(tok) != 4:
                    raise ModelError(f"unparsed wiring capacitor: {line}")
                try:
                    self.wires.append((tok[0], tok[1], tok[2], float(tok[3])))
                except ValueError as e:
                    raise ModelError(f"unparsed wiring capacitor: {line}") from e
                continue
            if not line.startswith("x"):
                raise ModelError(f"the extracted {TOP} holds an element that the model has no part for: {line}")
            d = instance(line)
            d["class"] = device_class(d["model"])
            if d["class"] is None:
                raise ModelError(f"extracted device {d['name']}: no model for {d['model']}")
            if len(set(d["nodes"])) == 1:
                self.dummies.append(d)
                continue
            m = self.match(d, schem)
            d.update(sch=m["name"], sch_path=m["path"], block=m["top"], role=m.get("role"))
            if d["class"] in ("n", "p"):
                # the extraction may name either side the drain: the model's
                # instance takes the schematic's drain and source
                swap = d["nodes"][0] != m["nets"][0]
                dn, g, sn, b = d["nodes"]
                d.update(kind=m["kind"], nunit=d["par"]["w"] / m["unit_w"], swapped=swap,
                         model_nodes=[sn, g, dn, b] if swap else [dn, g, sn, b])
            nets = [self.top_node(n) for n in d["nodes"]]
            if m["cell"] == LOBUF:
                self.lo_devices.append(d)
            else:
                self.devices.append((f"xd.{d['name']}", d, nets, m["cell"]))
        if not self.lo_devices:
            raise ModelError("no device of the LO buffers in the extraction")

    @staticmethod
    def match(d, schem):
        """The schematic device with the same nets: a MOS by gate, bulk and
        channel nets (either side may be the drain) and polarity, a MIM by
        its plates, a res_high_po by its ends and body."""
        cl = device_class(d["model"])
        for m in schem:
            if m["class"] != cl:
                continue
            if cl in ("n", "p"):
                dn, g, sn, b = d["nodes"]
                md, mg, ms, mb = m["nets"]
                if mg == g and mb == b and {md, ms} == {dn, sn}:
                    return m
            elif cl == "mim":
                if set(m["nets"]) == set(d["nodes"]):
                    return m
            elif set(m["nets"][:2]) == set(d["nodes"][:2]) and m["nets"][2] == d["nodes"][2]:
                return m
        raise ModelError(f"extracted device {d['name']} ({d['model']} {' '.join(d['nodes'])}) "
                         "has no counterpart in the mixer's schematic")

    def top_node(self, n):
        """A net of the flat ramix as the benches name it (xd is the mixer)."""
        if n in self.top_ports:
            return "0" if n == "vss" else n
        return f"xd.{n}"

    def mos(self):
        """The MOS devices that the model carries (the LO buffers' and the
        dummies left out)."""
        return [(path, d, nets, cell) for path, d, nets, cell in self.devices if "kind" in d]

    def nodes(self):
        return sorted({n for _, _, nets, _ in self.devices for n in nets if n != "0"})

    def lo_nets(self):
        """{lopi, loni: (buffer output net, its VSS net)}, the flat names of
        the nets that the pulse sources drive, keyed by the LO phase (the
        buffer whose input is LOP drives LOPI)."""
        out = {}
        for name, io in sorted(self.lobufs.items()):
            key = {"lop": "lopi", "lon": "loni"}.get(io["in"])
            if key is None:
                raise ModelError(f"LO buffer {name} is driven from {io['in']}, not LOP or LON")
            out[key] = (io["out"], io["vss"])
        if set(out) != {"lopi", "loni"}:
            raise ModelError(f"LO buffers drive {sorted(out)}, not one each of LOPI and LONI")
        return out

    def wiring(self):
        """The wiring capacitors that the model carries, by net pair, and
        those it leaves with the LO buffers. A net that only the buffers'
        devices touch (their inner nets, LOP, LON) is gone with them: a C
        between it and a rail, a buffer output (driven by its pulse) or
        another such net loads only the buffer, whose edges the pulses
        take from the transistor run, and is left; a C between it and any
        other net would couple the buffer into the mixer and is an error."""
        kept = {n for _, d, _, _ in self.devices for n in d["nodes"]}
        lo_nets = {n for d in self.lo_devices for n in d["nodes"]} - kept
        driven = {o for o, _ in self.lo_nets().values()} | {"vdd", "vss"}
        keep, left = [], []
        for name, a, b, v in self.wires:
            if a in kept and b in kept:
                keep.append((name, a, b, v))
            elif (a in lo_nets or a in driven) and (b in lo_nets or b in driven):
                left.append((name, a, b, v))
            else:
                raise ModelError(f"wiring capacitor {name} ({a} {b}) joins a net that no modelled "
                                 "device touches to the mixer")
        return keep, left


def schematic_text():
    """The whole mixer's schematic, as the sources hold it."""
    return "\n".join((ROOT / "ip" / f"{c}.spice").read_text() for c in SCHEMATIC)


# ------------------------------------------------------------- simulation

def corner_env():
    need = ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    miss = [k for k in need if not os.environ.get(k)]
    if miss:
        raise ModelError(f"not set: {', '.join(miss)} (run through signoff)")
    return {"dir": pathlib.Path(os.environ["SIGNOFF_DIR"]), "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}


def ngspice(c, name, text):
    """Write DIR/NAME.sp, run ngspice on it in DIR (one thread), return its
    log. A non-zero exit, an error line or a failed operating point is an
    error."""
    d = c["dir"]
    deck = d / f"{name}.sp"
    deck.write_text(text)
    log = d / f"{name}.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=d, stdout=fh, stderr=subprocess.STDOUT)
    out = log.read_text(errors="replace")
    if r.returncode != 0:
        raise ModelError(f"ngspice failed on {deck} (exit {r.returncode}); see {log}")
    for bad in ("error", "transient op", "timestep too small", "source stepping failed", "singular matrix"):
        for line in out.splitlines():
            low = line.lower()
            if bad in low and "no error" not in low:
                raise ModelError(f"{deck}: ngspice says '{line.strip()}'")
    return out


def figures(log, prefix="fig "):
    """{name: value} of the lines 'fig NAME = VALUE' that a deck echoed."""
    out = {}
    for line in log.splitlines():
        if line.startswith(prefix):
            m = re.fullmatch(rf"{prefix}(\S+) = (\S+)", line.strip())
            if not m:
                raise ModelError(f"unparsed line: {line}")
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError as e:
                raise ModelError(f"unparsed value: {line}") from e
    return out


def jobs():
    return max(1, int(os.environ.get("RAMIX_JOBS", "2")))


def parallel(tasks, n=None):
    """Run (function, args) pairs on a pool of n workers; results in order.
    Each task runs its own ngspice process in the run folder."""
    with ThreadPoolExecutor(max_workers=n or jobs()) as ex:
        futs = [ex.submit(f, *a) for f, a in tasks]
        return [f.result() for f in futs]


class Kit:
    """Decks on the kit and the run's netlist: the transistor side."""

    def __init__(self, c, design):
        self.c, self.design = c, design

    def head(self, title):
        c = self.c
        return f"* {title}\n.include {c['header']}\n.include {c['netlist']}\n"

    mixer = "ramix"


class Model:
    """Decks on the model alone: its OSDI, its parameter file, no kit."""

    def __init__(self, c, params):
        self.c, self.params = c, params

    def head(self, title):
        c = self.c
        return (f"* {title}\n.temp {c['temp']:g}\n.param vdd={c['vdd']:g}\n"
                f".include {self.params}\n")

    def control(self):
        return f"pre_osdi {(ROOT / OSDI).resolve()}\n"

    mixer = "ramix_model"


def control(side):
    pre = side.control() if isinstance(side, Model) else ""
    return ".control\nset num_threads=1\n" + pre


BENCH = """.include {root}/benches/board.spice
vdd VDD 0 {{vdd}}
vref REF 0 {{vdd}}
"""


def mixer_tran_deck(side, title, tag, pdbm, p2dbm=-300, f2=413e6, tran=TRAN, extra_save=()):
    """The mixer on its bench with the bench LO, one or two tones, a
    transient whose window is written to TAG.wrdata."""
    saves = ["v(rfport)", "v(ifoutp)", "v(ifoutn)", "v(xd.ifp)", "v(xd.ifn)", "i(v.xbd.vls)",
             "v(xd.xcore_d)", "v(src)", "v(lop)", "v(xd.lopi)", "v(xd.loni)"] + list(extra_save)
    return (side.head(title) + BENCH.format(root=ROOT) +
            "xlo LOP LON ramix_lo vlo={vdd}\n"
            f"xrf RFPORT ramix_rfsrc2 pdbm={pdbm} f=403e6 ph=0 p2dbm={p2dbm} f2={f2:g} ph2=0\n"
            "xbd RFPORT RFIN SRC ramix_board\n"
            "xib REF IBIAS ramix_ibias\n"
            f"xd RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD 0 {side.mixer}\n"
            "xns IFOUTP IFOUTN ramix_nextstage\n"
            f".save {' '.join(saves)}\n{tran}\n" + control(side) +
            "run\nrusage trantime\n"
            f"linearize {' '.join(saves)}\n"
            f"wrdata {tag}.wrdata {' '.join(saves)}\n.endc\n.end\n")


TRAN_COLS = ["rfport", "ifoutp", "ifoutn", "ifp", "ifn", "ils", "d", "src", "lop", "lopi", "loni"]


def tran_run(side, tag, pdbm, **kw):
    log = ngspice(side.c, tag, mixer_tran_deck(side, f"{tag} at {pdbm} dBm", tag, pdbm, **kw))
    m = re.search(r"Transient analysis time = (\S+)", log)
    if not m:
        raise ModelError(f"{tag}: no transient analysis time in the log")
    t, cols = sp.read_wrdata(side.c["dir"] / f"{tag}.wrdata")
    sp.check_uniform(t)
    if cols.shape[1] < len(TRAN_COLS):
        raise ModelError(f"{tag}.wrdata has {cols.shape[1]} columns, not {len(TRAN_COLS)}")
    return {"t": t, **{k: cols[:, i] for i, k in enumerate(TRAN_COLS)}, "cpu_s": float(m.group(1))}


def window(r, us=1):
    t = r["t"]
    t1 = t[-1] + 0.5 * (t[1] - t[0])
    return t1 - us * 1e-6, t1


def gain_of(r):
    t0, t1 = window(r)
    return sp.gain_db(sp.tone(r["t"], r["ifoutp"] - r["ifoutn"], F_IF, t0, t1),
                      sp.tone(r["t"], r["rfport"], F_RF, t0, t1))


def mean_of(r, key):
    t0, t1 = window(r)
    return float(sp.window(r["t"], r[key], t0, t1)[1].mean())


def held_deck(side, title, want):
    """The mixer with its switches held in both states (A: LOP high, B: LON
    high), each its own copy with its own AC source of 1 V EMF through
    50 ohm; operating point, then .ac at 402, 403 and 404 MHz. `want` are
    the nodes whose operating point is echoed, as 'fig op_STATE_NODE'."""
    lines = [side.head(title) + BENCH.format(root=ROOT)]
    for st, lo in (("a", 1), ("b", 0)):
        if isinstance(side, Kit):
            drive = (f"vlp{st} ELP{st} 0 {{{lo}*vdd}}\nrlp{st} ELP{st} LOP{st} 100\n"
                     f"vln{st} ELN{st} 0 {{{1 - lo}*vdd}}\nrln{st} ELN{st} LON{st} 100\n")
            mixer = f"x{st} RFIN{st} SRC{st} LOP{st} LON{st} IFOUTP{st} IFOUTN{st} IBIAS{st} VDD 0 ramix\n"
        else:
            drive = ""
            mixer = f"x{st} RFIN{st} SRC{st} IFOUTP{st} IFOUTN{st} IBIAS{st} VDD 0 ramix_model_held lo={lo}\n"
        lines.append(
            f"vrf{st} EMF{st} 0 dc 0 ac 1\nrs{st} EMF{st} PORT{st} 50\n"
            f"xbd{st} PORT{st} RFIN{st} SRC{st} ramix_board\nxib{st} REF IBIAS{st} ramix_ibias\n"
            + drive + mixer + f"xns{st} IFOUTP{st} IFOUTN{st} ramix_nextstage\n")
    ctl = [control(side), "op"]
    for st in "ab":
        ctl.append(f"echo \"fig ils_{st} = $&i(v.xbd{st}.vls)\"")
        for n in want:
            node = n.replace("xd.", f"x{st}.", 1) if n.startswith("xd.") else (
                n if n in ("vdd", "0") else f"{n}{st}")
            ctl.append(f"echo \"fig op_{st}_{n} = $&v({node})\"")
    ctl.append("ac lin 3 402meg 404meg")
    for st in "ab":
        ctl += [f"let z{st} = 50*v(port{st})/(1 - v(port{st}))",
                f"let s{st} = mag(v(x{st}.xcore_g) - v(src{st}))/mag(v(port{st}))",
                f"let rz{st} = real(z{st}[1])", f"let iz{st} = imag(z{st}[1])", f"let sw{st} = s{st}[1]",
                f"echo \"fig re_zin_{st} = $&rz{st}\"", f"echo \"fig im_zin_{st} = $&iz{st}\"",
                f"echo \"fig swing_{st} = $&sw{st}\""]
    lines.append("\n".join(ctl) + "\n.endc\n.end\n")
    return "".join(lines)


def held_run(side, tag, want):
    figs = figures(ngspice(side.c, tag, held_deck(side, tag, want)))
    for st in "ab":
        for k in ("re_zin", "im_zin", "swing", "ils"):
            if f"{k}_{st}" not in figs:
                raise ModelError(f"{tag}: no figure {k}_{st}")
    return figs


# ------------------------------------------------------------ device runs

SWEEPS = {
    # role: (VSB steps, VDS steps, VGS from, VGS to; None: VGS,Q -+ span); magnitudes, V
    "gm": ([0.0], [0.05, 0.1, 0.15, 0.2, 0.3, 0.5, 0.8, 1.2], None, None),   # Mgm, replica (DR-14, DR-15)
    "switch": ([0.0, 0.3, 0.6, 0.9], [0.05, 0.2, 0.5, 1.0], 0.25, None),    # switch pair (DR-10, DR-12)
    "follower": ([0.0, 0.3, 0.6, 0.9], [0.3, 0.6, 1.0], 0.25, 1.3),         # IF follower (DR-12)
    "bias": ([0.0], [0.1, 0.3, 0.6, 1.0], None, None),                      # follower sink, mirror
}
VGS_SPAN = 0.45
FIT_FLOOR = {"switch": 0.05, "follower": 0.05, "bias": 0.05}
VGS_STEP = 0.01


def sweep_deck(c, kind, role, q):
    pol, wf, l = kind.split("_")
    s = -1 if pol == "p" else 1
    dev = "pfet_01v8" if pol == "p" else "nfet_01v8"
    vsbs, vdss, lo, hi = SWEEPS[role]
    vgs_q, vds_q, vsb_q = q
    if lo is None:
        lo, hi = vgs_q - VGS_SPAN, vgs_q + VGS_SPAN
    hi = min(hi if hi is not None else c["vdd"], c["vdd"])
    lines = [f"* DC sweeps of one unit of {kind}\n.include {c['header']}\n",
             "vd d 0 0\nvg g 0 0\nvs s 0 0\nvb b 0 0\n",
             f"xq d g s b sky130_fd_pr__{dev} w={wf} l={l} nf=1\n", ".control\nset num_threads=1\n"]
    files = []
    for i, vsb in enumerate(vsbs):
        for j, vds in enumerate(vdss):
            f = f"sweep_{kind}_{i}_{j}.wrdata"
            files.append((vsb, vds, f))
            lines.append(f"alter vb dc = {-s * vsb:g}\nalter vd dc = {s * vds:g}\n"
                         f"dc vg {s * lo:g} {s * hi:g} {s * VGS_STEP:g}\nwrdata {f} {-s}*i(vd)\n")
    # the operating point itself, in 1 mV steps: the kit's gm/ID there
    lines.append(f"alter vb dc = {-s * vsb_q:.6g}\nalter vd dc = {s * vds_q:.6g}\n"
                 f"dc vg {s * (vgs_q - 0.02):.6g} {s * (vgs_q + 0.02):.6g} {s * 0.001:g}\n"
                 f"wrdata sweep_{kind}_q.wrdata {-s}*i(vd)\n")
    # and its output conductance there: VDS,Q +- 50 mV at VGS,Q
    lines.append(f"alter vg dc = {s * vgs_q:.6g}\n"
                 f"dc vd {s * (vds_q - 0.05):.6g} {s * (vds_q + 0.05):.6g} {s * 0.005:g}\n"
                 f"wrdata sweep_{kind}_qd.wrdata {-s}*i(vd)\n")
    lines.append(".endc\n.end\n")
    return "".join(lines), files


def sweep_run(c, kind, role, q):
    """The kit's sweeps of one unit of a kind (rows VGS, VDS, VSB, iD) and
    its gm/ID and iD at the operating point q (VGS, VDS, VSB)."""
    text, files = sweep_deck(c, kind, role, q)
    ngspice(c, f"sweep_{kind}", text)
    s = -1 if kind.startswith("p") else 1
    pts = []
    for vsb, vds, f in files:
        v, cols = sp.read_wrdata(c["dir"] / f)
        for vg, i in zip(v, cols[:, 0]):
            pts.append((s * vg, vds, vsb, i))
    v, cols = sp.read_wrdata(c["dir"] / f"sweep_{kind}_q.wrdata")
    v, i = s * v, cols[:, 0]
    if len(v) < 30 or np.any(i <= 0):
        raise ModelError(f"sweep_{kind}_q: no usable sweep at the operating point")
    p = np.polyfit(v - q[0], np.log(i), 2)
    vds, cols = sp.read_wrdata(c["dir"] / f"sweep_{kind}_qd.wrdata")
    vds, idd = s * vds, cols[:, 0]
    if len(vds) < 15 or np.any(idd <= 0):
        raise ModelError(f"sweep_{kind}_qd: no usable sweep at the operating point")
    pd = np.polyfit(vds - q[1], np.log(idd), 2)
    return np.array(pts), float(p[1]), float(math.exp(p[2])), float(pd[1])


def op_deck(c, design, ops):
    """Each MOS instance of the mixer on its own, its terminals held at the
    operating point of both held states (A, B): the kit's capacitances
    there (BSIM4's intrinsic gate capacitances plus its overlaps, and the
    junctions). Each instance is the nominal device (mult = 1e12: the
    kit's mult divides only the mismatch sigma)."""
    lines = [f"* devices at their operating points\n.include {c['header']}\n"]
    nets = {}
    probes = []
    for st in "ab":
        for k, (path, d, dn, cell) in enumerate(design.mos()):
            term = []
            for n in dn:
                v = 0.0 if n == "0" else ops[st][n]
                key = f"n{len(nets)}"
                nets.setdefault((st, n), (key, v))
                term.append(nets[(st, n)][0])
            par = " ".join(f"{p}={v:g}" if isinstance(v, float) else f"{p}={v}"
                           for p, v in d["par"].items() if p != "mult")
            name = f"xc{st}{k}"
            lines.append(f"{name} {' '.join(term)} {d['model']} {par} mult=1e12\n")
            probes.append((st, k, name, d["model"].split("__")[-1]))
    for (st, n), (key, v) in nets.items():
        lines.append(f"v{key} {key} 0 {v:.6g}\n")
    lines.append(".control\nset num_threads=1\nop\n")
    for st, k, name, dev in probes:
        for q in ("cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs"):
            lines.append(f"echo \"fig {st}_{k}_{q} = $&@m.{name}.msky130_fd_pr__{dev}[{q}]\"\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def op_run(c, design, ops):
    figs = figures(ngspice(c, "devices_op", op_deck(c, design, ops)))
    out = {}
    for k, (path, *_r) in enumerate(design.mos()):
        caps = []
        for st in "ab":
            g = lambda q: figs[f"{st}_{k}_{q}"]
            caps.append({"cgs": max(0.0, -g("cgs")) + g("cgso"), "cgd": max(0.0, -g("cgd")) + g("cgdo"),
                         "cgb": max(0.0, -g("cgb")) + g("cgbo"), "cdb": g("capbd"), "csb": g("capbs")})
        out[path] = ({q: 0.5 * (caps[0][q] + caps[1][q]) for q in ("cgs", "cgd", "cgb", "cdb", "csb")}
                     | {"a": caps[0], "b": caps[1]})
    return out


def passive_deck(c, design):
    """Each MIM and res_high_po of the mixer alone at the corner: C from an
    .ac at 100 MHz, R from the operating point with 0.2 V across (both
    ends to ground through the resistor's own body), its parasitic C from
    an .ac with both ends tied."""
    lines = [f"* passives of the mixer at the corner\n.include {c['header']}\n"]
    items = []
    for path, d, nets, cell in design.devices:
        m = d["model"]
        if "cap_mim" in m:
            k = len(items)
            lines.append(f"v{k} a{k} 0 dc 0 ac 1\nx{k} a{k} 0 {m} w={d['par']['w']:g} l={d['par']['l']:g}\n")
            items.append(("c", k, path))
        elif "res_high_po" in m and len(set(nets)) > 1:
            k = len(items)
            lines.append(f"v{k} a{k} 0 dc 0.2 ac 1\nx{k} a{k} 0 0 {m} l={d['par']['l']:g}\n"
                         f"vt{k} t{k} 0 dc 0 ac 1\nxt{k} t{k} t{k} 0 {m} l={d['par']['l']:g}\n")
            items.append(("r", k, path))
    lines.append(".control\nset num_threads=1\nop\n")
    for kind, k, _ in items:
        if kind == "r":
            lines.append(f"echo \"fig r{k} = $&i(v{k})\"\n")
    lines.append("ac lin 1 100meg 100meg\n")
    for kind, k, _ in items:
        src = f"v{k}" if kind == "c" else f"vt{k}"
        lines.append(f"let y{k} = imag(i({src}))/(2*pi*1e8)\necho \"fig c{k} = $&y{k}\"\n")
    lines.append(".endc\n.end\n")
    return "".join(lines), items


def passive_run(c, design):
    text, items = passive_deck(c, design)
    figs = figures(ngspice(c, "passives", text))
    out = {}
    for kind, k, path in items:
        if kind == "c":
            out[path] = ("c", abs(figs[f"c{k}"]))
        else:
            out[path] = ("r", 0.2 / abs(figs[f"r{k}"]), abs(figs[f"c{k}"]))
    return out


# ------------------------------------------------------------------- fit

def ekv(p, vg, vd, vs, vb, ut):
    """The equation of model/ramix.va for an n-type unit (magnitudes for p)."""
    k, vt0, gamma, phi, sigma, theta = p
    vgb, vdb, vsb = vg - vb, vd - vb, vs - vb
    vhi, vlo = np.maximum(vdb, vsb), np.minimum(vdb, vsb)
    vg1 = vgb - vt0 + sigma * vhi
    g0 = math.sqrt(phi) + gamma / 2
    vp = vg1 - gamma * (np.sqrt(np.maximum(vg1 + g0 * g0, 1e-9)) - g0)
    lf = np.logaddexp(0, (vp - vlo) / ut / 2)
    lr = np.logaddexp(0, (vp - vhi) / ut / 2)
    vov = 2 * ut * lf
    return np.sign(vdb - vsb + 1e-30) * k * (lf ** 2 - lr ** 2) / (1 + theta * vov)


def fit_kind(role, pts, q, ut, i_min=1e-10):
    """k, vt0, gamma, phi, sigma, theta of one unit from the kit's sweeps
    (rows of VGS, VDS, VSB, iD), on ln iD, with gm/ID at the operating point
    q = (VGS, VDS, VSB, gm/ID, iD[, gds/ID]) as a constraint (DR-15), and
    gds/ID there as a lighter one where it is given (the mirror's output
    and the followers' load rest on it). Mgm's kind takes the whole VGS,Q
    +- 0.45 V; the others only currents above a share of their operating
    current (FIT_FLOOR): their subthreshold tail never carries signal, and
    its slope pulled the fit off where they work."""
    if role in FIT_FLOOR:
        i_min = max(i_min, FIT_FLOOR[role] * q[4])
    gds_id = q[5] if len(q) > 5 else None
    vg, vd, vsb, i = pts.T
    keep = i > i_min
    vg, vd, vsb, i = vg[keep], vd[keep], vsb[keep], i[keep]
    vs = np.zeros_like(vg)
    vb = -vsb
    li = np.log(i)
    # weight: the kind's neighbourhood of its operating point counts most
    wt = 1 + 3 * np.exp(-((vg - q[0]) / 0.3) ** 2 - ((vsb - q[2]) / 0.35) ** 2)
    wc = 3.0 * math.sqrt(np.sum(wt ** 2))

    def model_i(x, vg_, vd_, vs_, vb_):
        return ekv((math.exp(x[0]), *x[1:]), vg_, vd_, vs_, vb_, ut)

    def gmid(x):
        h = 1e-4
        a = model_i(x, q[0] + h, q[1], 0.0, -q[2])
        b = model_i(x, q[0] - h, q[1], 0.0, -q[2])
        return float(np.log(max(a, 1e-300)) - np.log(max(b, 1e-300))) / (2 * h)

    def gdsid(x):
        h = 1e-3
        a = model_i(x, q[0], q[1] + h, 0.0, -q[2])
        b = model_i(x, q[0], q[1] - h, 0.0, -q[2])
        return float(np.log(max(a, 1e-300)) - np.log(max(b, 1e-300))) / (2 * h)

    def res(x):
        m = model_i(x, vg, vd, vs, vb)
        r = wt * (np.log(np.maximum(m, 1e-30)) - li)
        r = np.append(r, wc * (gmid(x) / q[3] - 1))
        if gds_id is not None:
            r = np.append(r, wc / 3 * (gdsid(x) / gds_id - 1))
        return r

    x0 = [math.log(np.max(i) / 10), 0.5, 0.5, 0.8, 0.02, 0.3]
    sol = least_squares(res, x0, bounds=([math.log(1e-12), -0.5, 0.0, 0.3, 0.0, 0.0],
                                         [math.log(1e-1), 1.5, 3.0, 1.5, 0.3, 5.0]), x_scale="jac")
    x = sol.x
    r = res(x)[:len(i)] / wt
    return {"k": math.exp(x[0]), "vt0": x[1], "gamma": x[2], "phi": x[3], "sigma": x[4], "theta": x[5],
            "rms_ln": float(np.sqrt(np.mean(r ** 2))), "gmid_err_pct": 100 * (gmid(x) / q[3] - 1),
            "gdsid_err_pct": 100 * (gdsid(x) / gds_id - 1) if gds_id else float("nan"),
            "pts": int(len(i))}


def orient(kind, v):
    """VGS, VDS and VSB of a device (magnitudes; for a pfet, of the mirrored
    device) from its terminal voltages d, g, s, b, taking as source the
    terminal at the lower potential (nfet) or the higher (pfet): the
    extraction may name either side the drain."""
    d, g, s, b = v
    if kind.startswith("p"):
        d, g, s, b = -d, -g, -s, -b
    if d < s:
        d, s = s, d
    return (g - s, d - s, s - b)


def kind_params(f):
    return (f["k"], f["vt0"], f["gamma"], f["phi"], f["sigma"], f["theta"])


# ------------------------------------------------------- model netlist

def lo_shape(r, vdd):
    """Levels, 10-90 % edges, delay and width of LOPI and LONI in the
    transistor run, against the bench LO (LOP rises through its half at
    t = 50 ps + k T)."""
    t = r["t"]
    per = 1 / F_LO
    out = {}
    for key in ("lopi", "loni"):
        x = r[key]
        hi, lo = np.percentile(x, 99), np.percentile(x, 1)
        sw = hi - lo
        if sw < 0.5 * vdd:
            raise ModelError(f"{key} swings only {sw:.3f} V in the transistor run")

        def crossings(level, rising):
            a, b = x[:-1] - level, x[1:] - level
            idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
            return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])

        r10, r50, r90 = (crossings(lo + f * sw, True) for f in (0.1, 0.5, 0.9))
        f90, f50, f10 = (crossings(lo + f * sw, False) for f in (0.9, 0.5, 0.1))
        if min(len(r10), len(r90), len(f10), len(f90), len(r50), len(f50)) < 50:
            raise ModelError(f"{key}: too few LO edges in the transistor run")
        # every edge of a kind is a whole number of periods from another, so
        # differences taken modulo the period need no pairing of edges
        dmod = lambda a, b: float(np.median(np.mod(a[:, None] - b[None, :], per)))
        rise = dmod(r90[-20:], r10[-20:])
        fall = dmod(f10[-20:], f90[-20:])
        t_r50 = float(np.median(np.mod(r50 - 50e-12, per))) + 50e-12
        w50 = dmod(f50[-20:], r50[-20:])
        out[key] = {"hi": float(hi), "lo": float(lo), "rise": rise, "fall": fall,
                    "t_rise50": t_r50, "w50": w50}
    return out


def pulse(s, rising_first):
    """A SPICE pulse with the shape of one LO phase: linear edges whose
    10-90 % times are the measured ones, the measured levels, half-level
    crossings and width. LOPI follows LOP (low at t = 0, rising first),
    LONI follows LON (high at t = 0, falling first)."""
    per = 1 / F_LO
    tr, tf = s["rise"] / 0.8, s["fall"] / 0.8
    if rising_first:
        td = np.mod(s["t_rise50"] - tr / 2, per)
        pw = s["w50"] - (tr + tf) / 2
        return f"pulse({s['lo']:.5g} {s['hi']:.5g} {td:.5g} {tr:.5g} {tf:.5g} {pw:.5g} {per:.8g})"
    td = np.mod(s["t_rise50"] + s["w50"] - tf / 2, per)
    pw = per - s["w50"] - (tr + tf) / 2
    return f"pulse({s['hi']:.5g} {s['lo']:.5g} {td:.5g} {tf:.5g} {tr:.5g} {pw:.5g} {per:.8g})"


def write_params(c, design, fits, caps, passives, lo, out_file):
    """The corner's parameter file: the .model cards of the fit and the
    whole mixer as one flat subckt with the extraction's nets: its MOS
    devices (drain and source in the schematic's order; those on the same
    nets and of one kind as one instance), its
    MIMs and res_high_po, its wiring capacitors, and the LO buffers as
    pulse sources at their outputs (ramix_model), or held at the supply
    and 0 (ramix_model_held)."""
    mos = design.mos()
    wires, left = design.wiring()
    lo_nets = design.lo_nets()
    w = [f"* ramix system model, corner {c['name']} ({c['vdd']:g} V, {c['temp']:g} C): parameter file\n"
         f"* generated by `python -m ramix.model` (ramix/model.py) from kit runs at this corner\n"
         "* and the run's netlist (the whole mixer extracted from its layout); needs\n"
         "* model/ramix.va compiled by OpenVAF (`pre_osdi build/model/ramix.osdi`), not the kit.\n"
         f"* extracted: {len(mos)} MOS devices fitted, {len(design.lo_devices)} of the LO buffers "
         f"replaced by pulses, {len(design.dummies)} dummies;\n"
         f"* {len(wires)} wiring capacitors carried ({1e15 * sum(x[3] for x in wires):.1f} fF), "
         f"{len(left)} left with the LO buffers ({1e15 * sum(x[3] for x in left):.1f} fF)\n"]
    for kind, f in sorted(fits.items()):
        typ = -1 if kind.startswith("p") else 1
        w.append(f"* {kind}: ln iD rms error {f['rms_ln']:.3f} over {f['pts']} kit points, "
                 f"gm/ID error at its operating point {f['gmid_err_pct']:+.2f} %\n"
                 f".model {card_name(kind)} ramix_mos type={typ} k={f['k']:.6g} vt0={f['vt0']:.6g} "
                 f"gamma={f['gamma']:.6g} phi={f['phi']:.6g} sigma={f['sigma']:.6g} theta={f['theta']:.6g}\n")
    body = []
    groups = {}
    for dev, d, nets, cell in design.devices:
        if d["class"] in ("n", "p"):
            key = (d["kind"], tuple(d["model_nodes"]))
            g = groups.setdefault(key, {"nunit": 0.0, "cgs": 0.0, "cgd": 0.0, "cgb": 0.0, "cdb": 0.0, "csb": 0.0})
            g["nunit"] += d["nunit"]
            cm = model_caps(d, caps[dev])
            for q in ("cgs", "cgd", "cgb", "cdb", "csb"):
                g[q] += cm[q]
        elif d["class"] == "mim":
            body.append(f"c{d['name']} {d['nodes'][0]} {d['nodes'][1]} {passives[dev][1]:.6g}\n")
        else:
            _, r, cp = passives[dev]
            a, b, body_n = d["nodes"]
            body.append(f"r{d['name']} {a} {b} {r:.6g}\n"
                        f"c{d['name']}a {a} {body_n} {cp / 2:.6g}\nc{d['name']}b {b} {body_n} {cp / 2:.6g}\n")
    for k, ((kind, nodes), g) in enumerate(sorted(groups.items())):
        body.append(f"n{k} {' '.join(nodes)} {card_name(kind)} nunit={g['nunit']:g} "
                    + " ".join(f"{q}={g[q]:.5g}" for q in ("cgs", "cgd", "cgb", "cdb", "csb")) + "\n")
    for name, a, b, v in wires:
        body.append(f"{name} {a} {b} {v:.6g}\n")

    def mixer(name, held):
        ports = [p for p in design.top_ports if not (held and p in ("lop", "lon"))]
        out = [f".subckt {name} {' '.join(ports)}" + (" lo=1" if held else "") + "\n"] + body
        for key, (net, vss) in sorted(lo_nets.items()):
            if held:
                lvl = "{lo*vdd}" if key == "lopi" else "{(1-lo)*vdd}"
                out.append(f"v{key} {net} {vss} {lvl}\n")
            else:
                out.append(f"v{key} {net} {vss} {pulse(lo[key], key == 'lopi')}\n")
        out.append(f".ends {name}\n")
        return "".join(out)

    w.append("* the mixer: LOP and LON are the bench LO's pins; the LO buffers are\n"
             "* pulse sources timed to the bench LO (393 MHz, LOP rising at t = 0)\n")
    w.append(mixer("ramix_model", False))
    w.append("* the mixer with the switches held: LOPI at vdd and LONI at 0 (lo=1), or the reverse\n")
    w.append(mixer("ramix_model_held", True))
    out_file.write_text("".join(w))


# --------------------------------------------------- block comparisons

def model_caps(d, c):
    """A device's capacitances as its model instance takes them: with drain
    and source in the schematic's order (model_nodes)."""
    if not d["swapped"]:
        return c
    return dict(c, cgs=c["cgd"], cgd=c["cgs"], cdb=c["csb"], csb=c["cdb"])


def block_lines(side, design, select, node, caps, what):
    """The instance lines of the mixer's devices that `select` picks, their
    bench nets renamed by `node`: the extracted device on the kit side, its
    fitted card with its own capacitances on the model side."""
    lines = []
    for k, (path, d, nets, cell) in enumerate(design.mos()):
        if not select(d):
            continue
        try:
            dn = [node[n] for n in (nets if isinstance(side, Kit) else
                                    [design.top_node(x) for x in d["model_nodes"]])]
        except KeyError as e:
            raise ModelError(f"{what}: instance {path} has a net {e} that the bench does not drive")
        if isinstance(side, Kit):
            par = " ".join(f"{p}={v:g}" if isinstance(v, float) else f"{p}={v}" for p, v in d["par"].items())
            lines.append(f"x{k} {' '.join(dn)} {d['model']} {par}\n")
        else:
            cm = model_caps(d, caps[path])
            cq = " ".join(f"{q}={cm[q]:.5g}" for q in ("cgs", "cgd", "cgb", "cdb", "csb"))
            lines.append(f"n{k} {' '.join(dn)} {card_name(d['kind'])} nunit={d['nunit']:g} {cq}\n")
    if not lines:
        raise ModelError(f"{what}: no instance in the extracted mixer")
    return "".join(lines)


def follower_deck(side, design, caps, title, vcm, vnb):
    """The two drawn IF followers (their devices as the mixer has them)
    into the next stage, inputs at vcm +- 0.5 V AC, sink gate at vnb: DC
    output and the 10 MHz differential gain (DR-12)."""
    node = {"vdd": "VDD", "0": "0"}
    for name, io in design.ifbufs.items():
        side_pn = {"ifoutp": "P", "ifoutn": "N"}.get(io["out"])
        if side_pn is None:
            raise ModelError(f"IF follower {name} drives {io['out']}, not IFOUTP or IFOUTN")
        node.update({design.top_node(io["in"]): f"IN{side_pn}", design.top_node(io["out"]): f"OUT{side_pn}",
                     design.top_node(io["nb"]): "NB"})
    devs = block_lines(side, design, lambda d: d["block"] in design.ifbufs, node, caps, "follower pair")
    return (side.head(title) + BENCH.format(root=ROOT) +
            f"vip INP 0 dc {vcm:.6g} ac 0.5\nvin INN 0 dc {vcm:.6g} ac 0.5 180\nvnb NB 0 {vnb:.6g}\n"
            + devs + "xns OUTP OUTN ramix_nextstage\n"
            + control(side) + "op\necho \"fig out_dc = $&v(outp)\"\n"
            "ac lin 1 10meg 10meg\nlet g = db(mag(v(outp) - v(outn)))\necho \"fig gain_db = $&g\"\n"
            ".endc\n.end\n")


def switch_deck(side, design, caps, title, vif, vlo_hi):
    """The drawn switch pair (its devices as the mixer has them) with the
    LO held (LOPI at the LO high level, LONI at 0), both IF nodes at vif,
    and a current of IQ, then 6 IQ, drawn out of D: D's voltage (DR-10,
    DR-12)."""
    node = {"xd.lopi": "LOPI", "xd.loni": "LONI", "xd.ifp": "IFX", "xd.ifn": "IFX", "xd.xcore_d": "D", "0": "0"}
    lines = [side.head(title), block_lines(side, design, lambda d: d["role"] == "switch", node, caps, "switch pair")]
    lines.append(f"vlp LOPI 0 {vlo_hi:.6g}\nvln LONI 0 0\nvif IFX 0 {vif:.6g}\nid D 0 {IQ:g}\n")
    lines.append(control(side) + "op\necho \"fig d_iq = $&v(d)\"\n"
                 f"alter id dc = {6 * IQ:g}\nop\necho \"fig d_6iq = $&v(d)\"\n.endc\n.end\n")
    return "".join(lines)


# ------------------------------------------------------------- the fit

def build(c):
    """Kit runs, fit and the parameter file; returns what the benches use."""
    design = Design(pathlib.Path(c["netlist"]).read_text(), schematic_text())
    kit = Kit(c, design)
    want = design.nodes()
    held = held_run(kit, "tr_held", want)
    ops = {st: {n: held[f"op_{st}_{n}"] for n in want} for st in "ab"}
    for st in "ab":
        ops[st]["vdd"] = c["vdd"]
    # each kind's operating point: its first device in Q_FIRST, else its first
    q_inst = {}
    for path, d, nets, cell in design.mos():
        k = d["kind"]
        if k not in q_inst or (d["sch"] in Q_FIRST and q_inst[k][1]["sch"] not in Q_FIRST):
            q_inst[k] = (path, d, nets)

    def bias(nets, st="a"):
        return [0.0 if n == "0" else ops[st][n] for n in nets]

    kinds = sorted(q_inst)
    role = {k: q_inst[k][1]["role"] for k in kinds}
    vq = {kind: orient(kind, bias(q_inst[kind][2])) for kind in kinds}
    tasks = [(lambda: tran_run(kit, "tr_gain", P_GAIN, tran=TRAN_GAIN), ()),
             (op_run, (c, design, ops)),
             (passive_run, (c, design))]
    tasks += [(sweep_run, (c, kind, role[kind], vq[kind])) for kind in kinds]
    out = parallel(tasks)
    tr, caps, passives = out[0], out[1], out[2]
    sweeps = dict(zip(kinds, out[3:]))
    ut = KB_Q * (c["temp"] + 273.15)
    fits = {}
    for kind in kinds:
        pts, gmid_kit, i_q, gdsid_kit = sweeps[kind]
        fits[kind] = fit_kind(role[kind], pts, (*vq[kind], gmid_kit, i_q, gdsid_kit), ut)
        fits[kind]["q"] = vq[kind]
        fits[kind]["gmid_kit"] = gmid_kit
    sweeps = {k: v[0] for k, v in sweeps.items()}
    lo = lo_shape(tr, c["vdd"])
    params = c["dir"] / f"ramix_model_{c['name']}.spice"
    write_params(c, design, fits, caps, passives, lo, params)
    return {"design": design, "kit": kit, "model": Model(c, params), "held": held, "ops": ops, "caps": caps,
            "fits": fits, "sweeps": sweeps, "tr_gain": tr, "lo": lo, "ut": ut}


# ------------------------------------------------------------ figures

def emit(name, value):
    if value is None or not np.isfinite(value):
        raise ModelError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def class_ab_curve(pts, vq, a, p=None, ut=None):
    """Average of iD(VGS,Q + a sin) over iD(VGS,Q) at the operating VDS, from
    the kit's sweep (p None) or the fitted equation."""
    th = np.linspace(0, 2 * np.pi, 2048, endpoint=False)
    vg = vq[0] + a * np.sin(th)
    if p is None:
        vds = np.unique(pts[:, 1])
        v = vds[np.argmin(np.abs(vds - vq[1]))]
        sel = (np.abs(pts[:, 1] - v) < 1e-9) & (np.abs(pts[:, 2]) < 1e-9)
        x, i = pts[sel, 0], pts[sel, 3]
        return float(np.mean(np.interp(vg, x, i)) / np.interp(vq[0], x, i))
    i = ekv(p, vg, vq[1], 0.0, -vq[2], ut)
    return float(np.mean(i) / ekv(p, np.array([vq[0]]), vq[1], 0.0, -vq[2], ut)[0])


def knee_error_pct(pts, f, ut):
    """Model against kit iD at VGS,Q + 0.3 V for VDS 0.1 to 0.3 V (DR-14):
    the largest relative error."""
    vq = f["q"]
    worst = 0.0
    for vds in (0.1, 0.2, 0.3):
        sel = (np.abs(pts[:, 1] - vds) < 1e-9) & (np.abs(pts[:, 2]) < 1e-9)
        if not np.any(sel):
            raise ModelError(f"no kit sweep at VDS = {vds} V for the knee check")
        ik = float(np.interp(vq[0] + 0.3, pts[sel, 0], pts[sel, 3]))
        im = float(ekv(kind_params(f), np.array([vq[0] + 0.3]), vds, 0.0, -vq[2], ut)[0])
        worst = max(worst, abs(im / ik - 1))
    return 100 * worst


def twotone(r):
    t0, t1 = window(r)
    vif = r["ifoutp"] - r["ifoutn"]
    fund = 0.5 * (sp.amplitude(r["t"], vif, 10e6, t0, t1) + sp.amplitude(r["t"], vif, 11e6, t0, t1))
    im3 = max(sp.amplitude(r["t"], vif, 9e6, t0, t1), sp.amplitude(r["t"], vif, 12e6, t0, t1))
    return fund, im3


def sweep_runs(side, prefix, levels):
    tasks = [(tran_run, (side, f"{prefix}_idle", -300))]
    tasks += [(tran_run, (side, f"{prefix}_{i}", p)) for i, p in enumerate(levels)]
    out = parallel(tasks)
    idle = mean_of(out[0], "ils")
    rows = []
    for p, r in zip(levels, out[1:]):
        vcm = 0.5 * (mean_of(r, "ifp") + mean_of(r, "ifn"))
        rows.append({"prf": p, "gain": gain_of(r), "ratio": mean_of(r, "ils") / idle, "if_cm": vcm, "run": r})
    return idle, rows


# the files that the benches write into their run folders, by their headers
MODEL_SWEEP = ("prf_dbm", "gain_db", "current_ratio", "if_cm_v")
MODEL_TWOTONE = ("prf_dbm", "fund_dbv", "im3_dbv")
P1DB_COMPARE = ("prf_dbm", "gain_model_db", "gain_tr_db", "ratio_model", "ratio_tr")


def read_csv(path, header, min_rows=2):
    """One of those files: floats under exactly this header, prf_dbm
    strictly ascending, min_rows lines or more: {column: array}. Anything
    else is a ModelError that says what."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if not lines:
        raise ModelError(f"{path}: empty file")
    got = tuple(w.strip() for w in lines[0].split(","))
    if got != tuple(header):
        raise ModelError(f"{path}: header {','.join(got)!r}, expected {','.join(header)!r}")
    rows = []
    for n, ln in enumerate(lines[1:], 2):
        words = ln.split(",")
        if len(words) != len(header):
            raise ModelError(f"{path}: line {n} has {len(words)} fields, expected {len(header)}")
        try:
            vals = [float(w) for w in words]
        except ValueError:
            raise ModelError(f"{path}: line {n} is not numeric: {ln[:60]!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise ModelError(f"{path}: line {n} holds NaN or inf")
        rows.append(vals)
    if len(rows) < min_rows:
        raise ModelError(f"{path}: {len(rows)} data lines, need {min_rows} or more")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise ModelError(f"{path}: {header[0]} is not strictly ascending")
    return {h: a[:, k] for k, h in enumerate(header)}


def write_csv(path, header, rows):
    with open(path, "w") as fh:
        fh.write(",".join(header) + "\n")
        for row in rows:
            fh.write(",".join(f"{x:.6g}" for x in row) + "\n")


def bench_model():
    c = corner_env()
    b = build(c)
    kit, mdl, design, caps = b["kit"], b["model"], b["design"], b["caps"]
    tr = b["tr_gain"]
    vcm = 0.5 * (mean_of(tr, "ifp") + mean_of(tr, "ifn"))
    vnb = b["ops"]["a"]["xd.nb"]
    vhi = b["lo"]["lopi"]["hi"]
    # model runs and block comparisons, in parallel
    blocks = parallel([
        (lambda: held_run(mdl, "md_held", []), ()),
        (lambda: figures(ngspice(c, "tr_follower", follower_deck(kit, design, caps, "follower pair, kit", vcm, vnb))), ()),
        (lambda: figures(ngspice(c, "md_follower", follower_deck(mdl, design, caps, "follower pair, model", vcm, vnb))), ()),
        (lambda: figures(ngspice(c, "tr_switch", switch_deck(kit, design, caps, "switch pair, kit", vcm, vhi))), ()),
        (lambda: figures(ngspice(c, "md_switch", switch_deck(mdl, design, caps, "switch pair, model", vcm, vhi))), ()),
        (lambda: tran_run(mdl, "md_gain", P_GAIN, tran=TRAN_GAIN), ()),
    ])
    mheld, tfol, mfol, tsw, msw, mg = blocks
    held = b["held"]
    g_tr, g_md = gain_of(tr), gain_of(mg)
    emit("gain_db", g_md)
    emit("tr_gain_db", g_tr)
    emit("gain_error_db", abs(g_md - g_tr))
    emit("speed_ratio", tr["cpu_s"] / mg["cpu_s"])
    # DR-12: follower and switch pair
    emit("follower_gain_error_db", mfol["gain_db"] - tfol["gain_db"])
    emit("follower_dc_error_mv", 1e3 * (mfol["out_dc"] - tfol["out_dc"]))
    emit("d_error_iq_mv", 1e3 * (msw["d_iq"] - tsw["d_iq"]))
    emit("d_error_6iq_mv", 1e3 * (msw["d_6iq"] - tsw["d_6iq"]))
    emit("d_tr_6iq_v", tsw["d_6iq"])
    # DR-13: the match with the switches held, worse state
    sw_err = max(abs(20 * math.log10(mheld[f"swing_{s}"] / held[f"swing_{s}"])) for s in "ab")
    z_err = max(abs(complex(mheld[f"re_zin_{s}"], mheld[f"im_zin_{s}"]) -
                    complex(held[f"re_zin_{s}"], held[f"im_zin_{s}"])) for s in "ab")
    emit("swing_error_db", sw_err)
    emit("zin_error_ohm", z_err)
    emit("iq_model_ua", 1e6 * mheld["ils_a"])
    emit("iq_tr_ua", 1e6 * held["ils_a"])
    # DR-14, DR-15: the fit of Mgm's kind
    mk = [d["kind"] for _, d, _, _ in design.mos() if d["sch"] == "xmgm"][0]
    f = b["fits"][mk]
    emit("gmid_error_pct", f["gmid_err_pct"])
    emit("knee_error_pct", knee_error_pct(b["sweeps"][mk], f, b["ut"]))
    a = b["held"]["swing_a"] * math.sqrt(100 * 1e-3 * 10 ** (P_CLASS_AB / 10))
    emit("curve_ratio_kit", class_ab_curve(b["sweeps"][mk], f["q"], a))
    emit("curve_ratio_model", class_ab_curve(b["sweeps"][mk], f["q"], a, kind_params(f), b["ut"]))
    for kind, fk in sorted(b["fits"].items()):
        emit(f"fit_rms_ln_{card_name(kind)[6:]}", fk["rms_ln"])
        emit(f"fit_gdsid_error_pct_{card_name(kind)[6:]}", fk["gdsid_err_pct"])
    # power sweep: compression point, class-AB ratio, IF common mode
    idle, rows = sweep_runs(mdl, "md_p", SWEEP_DBM)
    write_csv(c["dir"] / "model_sweep.csv", MODEL_SWEEP,
              [(r["prf"], r["gain"], r["ratio"], r["if_cm"]) for r in rows])
    p1 = sw.p1db([r["prf"] for r in rows], [r["gain"] for r in rows])
    emit("p1db_dbm", p1)
    at15 = [r for r in rows if r["prf"] == P_CLASS_AB][0]
    emit("current_ratio", at15["ratio"])
    t0, t1 = window(at15["run"])
    d = sp.window(at15["run"]["t"], at15["run"]["d"] - at15["run"]["src"], t0, t1)[1]
    emit("vds_gm_min_v", float(d.min()))
    emit("if_cm_15_v", at15["if_cm"])
    # two tones at 403 and 404 MHz, each 25 to 10 dB under the compression
    # point: the intercept at each level, the lowest taken; the IM3 slope
    # from a straight line through the products (3 for a cubic term)
    levels = [math.floor(p1) - d for d in TWOTONE_UNDER_DB]
    runs = parallel([(lambda p=p, i=i: tran_run(mdl, f"md_2t_{i}", p, p2dbm=p, f2=404e6), ())
                     for i, p in enumerate(levels)])
    tt = []
    for p, r in zip(levels, runs):
        fund, im3 = twotone(r)
        tt.append((p, 20 * math.log10(fund), 20 * math.log10(im3)))
    write_csv(c["dir"] / "model_twotone.csv", MODEL_TWOTONE, tt)
    iip3 = [p + (fd - im) / 2 for p, fd, im in tt]
    emit("im3_slope", float(np.polyfit([x[0] for x in tt], [x[2] for x in tt], 1)[0]))
    emit("iip3_high_dbm", iip3[-1])
    emit("iip3_dbm", min(iip3))


def bench_model_p1db():
    c = corner_env()
    b = build(c)
    n = jobs() if "RAMIX_JOBS" in os.environ else 4   # transistor runs at once; RAMIX_JOBS sets it
    m_idle, m_rows = sweep_runs(b["model"], "md_p", SWEEP_DBM)
    old = os.environ.get("RAMIX_JOBS")
    os.environ["RAMIX_JOBS"] = str(n)
    try:
        t_idle, t_rows = sweep_runs(b["kit"], "tr_p", SWEEP_DBM)
    finally:
        if old is None:
            del os.environ["RAMIX_JOBS"]
        else:
            os.environ["RAMIX_JOBS"] = old
    write_csv(c["dir"] / "p1db_compare.csv", P1DB_COMPARE,
              [(m["prf"], m["gain"], t["gain"], m["ratio"], t["ratio"]) for m, t in zip(m_rows, t_rows)])
    pm = sw.p1db([r["prf"] for r in m_rows], [r["gain"] for r in m_rows])
    pt = sw.p1db([r["prf"] for r in t_rows], [r["gain"] for r in t_rows])
    emit("p1db_model_dbm", pm)
    emit("p1db_tr_dbm", pt)
    emit("error_db", abs(pm - pt))
    emit("speed_ratio", sum(r["run"]["cpu_s"] for r in t_rows) / sum(r["run"]["cpu_s"] for r in m_rows))


def main(argv):
    benches = {"model": bench_model, "model_p1db": bench_model_p1db}
    if len(argv) != 2 or argv[0] != "bench" or argv[1] not in benches:
        print("usage: python -m ramix.model bench {model,model_p1db}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except (ModelError, sp.SpectrumError, sw.SweepError, OSError, KeyError) as e:
        print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
