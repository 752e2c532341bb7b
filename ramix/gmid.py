"""gm/ID tables of the kit's devices that ramix uses, and the transconductor's checks.

    python -m ramix.gmid tables   # build/gmid/<corner>/<dev>_l<L>.csv, at every corner of the lock
    python -m ramix.gmid tables --config crossings/crossings.toml
                                  # the same at every corner of a configuration (its includes too)
    python -m ramix.gmid mgm      # Mgm at each corner: bias, class-AB ratio (DR-8), IIP3 (DR-2)
    python -m ramix.gmid size     # the sizing figures that the blocks' comments cite
    python -m ramix.gmid lo25     # the I/Q mode's LO generator: L = 0.15 drive and gate C

Each table is a VGS sweep of one device, W ~ 10 um, VSB = 0, at VDS = vdd/2 (nfet
L = 0.5 um: also a set of VDS values, the output curves of the model), from
ngspice on the kit's combined library, loaded as signoff loads it (ngbehavior=hsa).
The kit bins a transistor by its finger width W/nf, so each table is drawn with
the finger of the design's devices of that length, and scales by W only at that
finger. pfet values are magnitudes: vgs is VSG, vds is VSD. A FET table depends on
the corner's process, supply and temperature alone (the kit's res and cap corners
move no FET parameter), so corners that share those share one simulation.

A failed ngspice run, a log with an error or an unparsed line exits non-zero; a
missed design target is printed, not failed.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "gmid"
LIMITS = ROOT / "signoff" / "ramix.limits.toml"
COLUMNS = ("vgs", "vds", "id", "gm", "gds", "cgg", "vth", "vdsat", "gm_id", "id_w", "ft")
PROBES = ("id", "gm", "gds", "cgg", "vth", "vdsat")
STEP = 0.005        # V, VGS step of the tables
WORKERS = 4         # ngspice processes at once, each on one thread

# (device, L um) -> (nf, finger width um); W = nf x finger ~ 10 um
TABLES = {
    ("nfet", 0.15): (5, 2.0),    # the switch pair's and the LO buffer's finger
    ("nfet", 0.3): (2, 5.0),     # the IF follower's finger (40 / 0.3, 8 fingers)
    ("nfet", 0.5): (4, 2.4),     # Mgm's and the replica's unit finger; W = 9.6
    ("nfet", 1.0): (10, 1.0),    # the mirror's and the sinks' unit finger
    ("pfet", 0.15): (5, 2.0),    # LO buffer output pfet finger
    ("pfet", 1.0): (5, 2.0),     # pfet mirror finger (8 / 1, 4 fingers)
}
VDS_OUT = (0.0, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.4)

# Mgm's operating point and drive (architecture.md, DR-1, DR-2, DR-8)
IQ = 200e-6
VD_MGM = 1.0                 # V, Mgm's drain
# gate swing over RF port amplitude, 2 Q Cc / (Cc + Ct), at each corner: the
# gate_swing that benches/s11.sp printed for the present match (Cc 15 pF,
# Lg 74 nH, Ls 20 nH) in the whole run of 2026-12-23 (schematic); a design
# input here, to be taken again from that bench when the match changes
SWING = {"tt": 3.88, "ss_cold": 3.22, "ss_hot": 3.90, "ff_cold": 3.49}
P_CLASS_AB = -15.0           # dBm, available power of the class-AB row
IIP3_SPAN = 0.060            # V, half-width of the local polynomial fit
DR2_A_IIP3 = 0.6             # V
IF_DROP = 0.21               # V, IQ RL / 2 below VDD at the IF nodes (ip/ramix_ifload.spice)
VS_SWITCH = (0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)   # V, switch source levels searched for D
DR8_TT, DR8_WORST = 2.0, 1.7

ERRORS = re.compile(r"^[ \t]*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such (command|device|vector|variable)|is not a valid .* line|Undefined parameter|"
                    r"Unable to open|not available or has zero length|singular matrix|stepping failed", re.M)


class ToolError(Exception):
    """A run that could not be made or read: the command fails."""


def corners(config=None):
    """The lock's corners, in its order; or a configuration's, its included files first."""
    if config is None:
        return tomllib.loads(LIMITS.read_text())["corner"]
    found = {}
    for c in config_corners(Path(config)):
        if c["name"] in found and found[c["name"]] != c:
            raise ToolError(f"{config}: corner {c['name']} is given twice, differently")
        found[c["name"]] = c
    if not found:
        raise ToolError(f"{config}: no [[corner]] in it or its includes")
    return list(found.values())


def config_entries(path, keys, root=ROOT, seen=()):
    """{key: [(entry, file)]} for each key (e.g. "corner", "spec") of a signoff
    configuration and the files that it includes, in reading order; file is
    the path as the configuration names it (relative to the project's root)."""
    path = Path(path)
    full = path if path.is_absolute() else root / path
    if full.resolve() in seen:
        raise ToolError(f"{path}: includes itself")
    try:
        data = tomllib.loads(full.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ToolError(f"{path}: cannot read the configuration: {err}") from err
    out = {k: [] for k in keys}
    inc = data.get("include", [])
    for sub in [inc] if isinstance(inc, str) else inc:
        part = config_entries(sub, keys, root, (*seen, full.resolve()))
        for k in out:
            out[k] += part[k]
    for k in out:
        out[k] += [(e, str(path)) for e in data.get(k, [])]
    return out


def config_corners(path):
    """[[corner]] entries of a signoff configuration and its includes, in reading order."""
    return [e for e, _ in config_entries(path, ("corner",))["corner"]]


def corner(name):
    found = [c for c in corners() if c["name"] == name]
    if not found:
        raise ToolError(f"{name} is not a corner of the lock")
    return found[0]


def geometry(w, nf):
    """Instance parameters of one device: fingers of w/nf um, 0.29 um diffusions, shared inside."""
    wf = w / nf
    nd, ns = (nf + 1) // 2, nf // 2 + 1
    return dict(w=w, nf=nf, ad=nd * wf * 0.29, pd=nd * 2 * (wf + 0.29), **{"as": ns * wf * 0.29, "ps": ns * 2 * (wf + 0.29)})


def deck(c, dev, inst, sweeps, step):
    """An ngspice deck: one VGS sweep 0..vdd for each (vds, vsb), each written to sweep<i>.txt."""
    sign = 1 if dev == "nfet" else -1
    model = f"sky130_fd_pr__{dev}_01v8"
    probes = " ".join(f"@m.xm.m{model}[{p}]" for p in PROBES)
    params = " ".join(f"{k}={v:.6g}" for k, v in inst.items())
    lines = [f"* ramix.gmid: {dev} {params} at corner {c['name']}; generated by ramix/gmid.py",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {c['process']}",
             f".temp {c['temp']}",
             "vs s 0 0", "vd d s 0", "vg g s 0",
             f"xm d g s 0 {model} {params}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {probes}"]
    for i, (vds, vsb) in enumerate(sweeps):
        lines += [f"alter vs dc={sign * vsb:.6g}", f"alter vd dc={sign * vds:.6g}",
                  f"dc vg 0 {sign * c['vdd']:.6g} {sign * step:.6g}", f"wrdata sweep{i}.txt {probes}"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(c, dev, inst, sweeps, step, tag):
    """Run one deck in its own folder under build/gmid/run; return one dict of arrays a sweep."""
    (BUILD / "run").mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{c['name']}_{tag}_", dir=BUILD / "run"))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "table.sp").write_text(deck(c, dev, inst, sweeps, step))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise ToolError(f"{c['name']} {tag}: ngspice did not run: {err}") from err
    log = done.stdout + done.stderr
    (folder / "table.log").write_text(log)
    tail = "\n".join(log.strip().split("\n")[-25:])
    bad = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if done.returncode or bad or not re.search(r"Compatibility modes selected:.*\bhs\b", log):
        raise ToolError(f"{c['name']} {tag}: ngspice failed (exit {done.returncode}, {bad[:3] or 'no hsa mode'}) "
                        f"in {folder}; log tail:\n{tail}")
    out = []
    for i, (vds, vsb) in enumerate(sweeps):
        data = read_sweep(folder / f"sweep{i}.txt", c, tag, step, tail)
        data["vds"] = np.full(len(data["vgs"]), vds)
        out.append(data)
    shutil.rmtree(folder)
    return out


def read_sweep(path, c, tag, step, tail):
    """One wrdata file: scale and the six probes, magnitudes; every line must parse."""
    try:
        head, *rows = path.read_text().strip().split("\n")
        data = np.array([[float(x) for x in row.split()] for row in rows])
    except (OSError, ValueError) as err:
        raise ToolError(f"{c['name']} {tag}: unreadable {path.name}: {err}; log tail:\n{tail}") from err
    vgs = np.abs(data[:, 0]) if data.ndim == 2 else np.array([])
    if (len(head.split()) != 1 + len(PROBES) or data.shape[1:] != (1 + len(PROBES),) or not np.all(np.isfinite(data))
            or abs(vgs[-1] - c["vdd"]) > step / 2 or vgs[0] != 0 or np.any(np.abs(np.diff(vgs) - step) > step / 100)):
        raise ToolError(f"{c['name']} {tag}: {path.name} is not a whole sweep 0..{c['vdd']} V; log tail:\n{tail}")
    return {"vgs": vgs, **{p: np.abs(data[:, 1 + k]) for k, p in enumerate(PROBES)}}


def derive(d, w):
    """gm/ID, ID/W and fT from the probes (nan where ID or Cgg is zero)."""
    with np.errstate(divide="ignore", invalid="ignore"):
        d["gm_id"] = np.where(d["id"] > 0, d["gm"] / d["id"], np.nan)
        d["ft"] = np.where(d["cgg"] > 0, d["gm"] / (2 * np.pi * d["cgg"]), np.nan)
    d["id_w"] = d["id"] / w
    return d


def write_csv(path, d, about, command):
    """A generated table: a comment naming the command, one of conditions and units, the header, rows."""
    path.parent.mkdir(parents=True, exist_ok=True)
    table = np.column_stack([d[k] for k in COLUMNS])
    head = (f"# generated by `python -m ramix.gmid {command}` (ramix/gmid.py, ngspice); do not edit\n"
            f"# {about}; units V A S S F V V 1/V A/um Hz\n" + ",".join(COLUMNS))
    np.savetxt(path, table, delimiter=",", header=head, comments="", fmt="%.6e")


def read_csv(path):
    """A table back as a dict of arrays; an unparsed line is an error."""
    lines = [x for x in Path(path).read_text().split("\n") if x and not x.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise ToolError(f"{path}: not a gmid table")
    try:
        data = np.array([[float(x) for x in row.split(",")] for row in lines[1:]])
    except ValueError as err:
        raise ToolError(f"{path}: unparsed line: {err}") from err
    return {k: data[:, i] for i, k in enumerate(COLUMNS)}


def table_path(name, dev, l):
    return BUILD / name / f"{dev}_l{l:g}.csv"


def make_table(group, dev, l, command="tables"):
    """One device's table, simulated once for corners that share process, supply and
    temperature, and written for each of them."""
    c = group[0]
    nf, wf = TABLES[(dev, l)]
    w = nf * wf
    vds = [c["vdd"] / 2]
    if (dev, l) == ("nfet", 0.5):
        vds = sorted({round(v, 6) for v in (*VDS_OUT, c["vdd"] / 2, c["vdd"]) if v <= c["vdd"]})
    sweeps = simulate(c, dev, dict(l=l, **geometry(w, nf)), [(v, 0.0) for v in vds], STEP, f"{dev}_l{l:g}")
    d = derive({k: np.concatenate([s[k] for s in sweeps]) for k in sweeps[0]}, w)
    for cc in group:
        about = (f"{dev}_01v8 L = {l:g} um, W = {w:g} um, nf = {nf}, VSB = 0, corner {cc['name']}: {cc['process']}, "
                 f"{cc['vdd']} V, {cc['temp']} C (FET tables: the corner's res and cap do not apply)"
                 + ("; magnitudes, vgs = VSG, vds = VSD" if dev == "pfet" else ""))
        write_csv(table_path(cc["name"], dev, l), d, about, command)
    return f"{' '.join(cc['name'] for cc in group)} {dev} L = {l:g}: {len(d['vgs'])} points"


def pool(jobs):
    """Run (function, args) jobs on the pool; every failure is reported, then the command fails."""
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futures = [ex.submit(f, *a) for f, a in jobs]
        results, failures = [], []
        for fut in futures:
            try:
                results.append(fut.result())
            except ToolError as err:
                failures.append(str(err))
    if failures:
        raise ToolError("\n\n".join(failures))
    return results


def build_tables(config=None):
    """All tables of the lock's corners, or of a configuration's; the old ones go first
    (all of them, or that configuration's corners'), so a failed build leaves none to be read."""
    cs = corners(config)
    olds = BUILD.glob("*/*_l*.csv") if config is None else [
        p for c in cs for p in (BUILD / c["name"]).glob("*_l*.csv")]
    for old in olds:
        old.unlink()
    groups = {}
    for c in cs:
        groups.setdefault((c["process"], float(c["vdd"]), float(c["temp"])), []).append(c)
    command = "tables" if config is None else f"tables --config {config}"
    for line in pool([(make_table, (g, dev, l, command)) for g in groups.values() for dev, l in TABLES]):
        print(line)


def ensure_tables():
    """Build the tables if one is missing."""
    if not all(table_path(c["name"], d, l).exists() for c in corners() for d, l in TABLES):
        build_tables()


def load(name, dev, l, vds=None):
    """One corner's table at one VDS (default vdd/2; vdd is the end of the table's own
    VGS sweep, so that a corner of any configuration reads alike)."""
    t = read_csv(table_path(name, dev, l))
    vds = round(float(t["vgs"].max()), 4) / 2 if vds is None else vds
    keep = np.abs(t["vds"] - vds) < 1e-6
    if not keep.any():
        raise ToolError(f"{table_path(name, dev, l)}: no sweep at VDS = {vds} V")
    return {k: v[keep] for k, v in t.items()}


def at(x, xs, ys):
    """ys at xs = x, on the strictly rising end of xs (past leakage at low VGS)."""
    flat = np.nonzero(np.diff(xs) <= 0)[0]
    xs, ys = (xs[flat[-1] + 1:], ys[flat[-1] + 1:]) if len(flat) else (xs, ys)
    if len(xs) < 2 or not xs[0] <= x <= xs[-1]:
        raise ToolError(f"cannot place {x:.4g} on a curve over {xs[0]:.4g}..{xs[-1]:.4g}")
    return float(np.interp(x, xs, ys))


def design_device(block, name):
    """An instance's parameters from its block file in ip/ (the device as drawn)."""
    text = (ROOT / "ip" / f"{block}.spice").read_text().replace("\n+", " ")
    line = re.search(rf"^{name}\s.*$", text, re.M)
    if not line:
        raise ToolError(f"ip/{block}.spice has no instance {name}")
    return {k: float(v) for k, v in re.findall(r"(\w+)=([0-9.eE+-]+)", line.group(0))}


def mgm_sweep(c, inst):
    """A fine VGS sweep (0.5 mV) of Mgm as drawn, at VDS = 1.0 V."""
    (s,) = simulate(c, "nfet", inst, [(VD_MGM, 0.0)], 0.0005, "mgm")
    d = derive(s, inst["w"])
    write_csv(BUILD / c["name"] / "mgm.csv", d, f"Mgm as in ip/ramix_gm.spice, VDS = {VD_MGM} V, VSB = 0, corner {c['name']}", "mgm")
    return d


def dbm_port(a_gate, swing):
    """Available power (dBm) whose port amplitude gives a gate amplitude a_gate."""
    return 10 * math.log10((2 * a_gate / swing) ** 2 / (8 * 50) / 1e-3)


def gate_amplitude(name):
    """Gate amplitude at P_CLASS_AB (available power) at that corner."""
    if name not in SWING:
        raise ToolError(f"no gate swing known for corner {name}: run benches/s11.sp and add it")
    return SWING[name] * math.sqrt(8 * 50 * 1e-3 * 10 ** (P_CLASS_AB / 10)) / 2


def mgm():
    ensure_tables()
    inst = design_device("ramix_gm", "xmgm")
    print(f"Mgm: nfet_01v8 W = {inst['w']:g} um, L = {inst['l']:g} um, nf = {inst['nf']:g} (ip/ramix_gm.spice), IQ = {IQ * 1e6:g} uA, "
          f"VDS = {VD_MGM} V, source at ground; gate swing A at {P_CLASS_AB:g} dBm from each corner's swing over the port amplitude")
    names = [c["name"] for c in corners()]
    sweeps = pool([(mgm_sweep, (c, inst)) for c in corners()])
    ratios, a3s = {}, {}
    for name, d in zip(names, sweeps):
        v, i = d["vgs"], d["id"]
        vgs0 = at(IQ, i, v)
        tab = load(name, "nfet", 0.5, VD_MGM)
        vgs_tab = at(IQ / inst["w"], tab["id_w"], tab["vgs"])
        th = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
        a = gate_amplitude(name)
        ratios[name] = float(np.mean(np.interp(vgs0 + a * np.sin(th), v, i)) / np.interp(vgs0, v, i))
        near = np.abs(v - vgs0) <= IIP3_SPAN
        p = np.polynomial.polynomial.polyfit((v[near] - vgs0) / IIP3_SPAN, i[near], 5)
        g1, g3 = p[1] / IIP3_SPAN, p[3] / IIP3_SPAN ** 3
        a3s[name] = math.sqrt(4 / 3 * abs(g1 / g3))
        pick = {k: float(np.interp(vgs0, v, d[k])) for k in ("vth", "gm", "cgg", "gm_id")}
        print(f"corner = {name}: vgs0 = {vgs0:.4f} V, vov = {vgs0 - pick['vth']:.4f} V, gm = {pick['gm'] * 1e3:.3f} mS, "
              f"gm_id = {pick['gm_id']:.2f} /V, cgg = {pick['cgg'] * 1e15:.1f} fF, "
              f"a = {a:.4f} V (x {SWING[name]}), ratio = {ratios[name]:.3f}, "
              f"a_iip3 = {a3s[name]:.3f} V, iip3 = {dbm_port(a3s[name], SWING[name]):.2f} dBm, g3 = {g3 * 1e3:+.3f} mA/V3, "
              f"vgs0_table = {vgs_tab:.4f} V")
    worst = min(ratios, key=ratios.get)
    holds = lambda ok: "holds" if ok else "MISSED"
    print(f"DR-8: ratio at tt = {ratios['tt']:.3f} >= {DR8_TT}: {holds(ratios['tt'] >= DR8_TT)}; "
          f"worst ({worst}) = {ratios[worst]:.3f} >= {DR8_WORST}: {holds(ratios[worst] >= DR8_WORST)}")
    low = min(a3s, key=a3s.get)
    print(f"DR-2: a_iip3 lowest ({low}) = {a3s[low]:.3f} V >= {DR2_A_IIP3} V: {holds(a3s[low] >= DR2_A_IIP3)}")


def switch_sweep(c, inst):
    """The switch as drawn, body at ground, with its source at each of VS_SWITCH and its
    drain at the IF node's DC (for the D node's level)."""
    sweeps = [(c["vdd"] - IF_DROP - vs, vs) for vs in VS_SWITCH]
    return [derive(s, inst["w"]) for s in simulate(c, "nfet", inst, sweeps, STEP, "switch")]


def d_level(c, sweeps):
    """D with the LO gate at vdd and IQ through one switch: the source voltage vs at which
    vdd - VGS(IQ, VSB = vs) = vs."""
    vgs = np.array([at(IQ, s["id"], s["vgs"]) for s in sweeps])
    gap = c["vdd"] - vgs - np.array(VS_SWITCH)      # falls as vs rises
    if not gap[0] > 0 > gap[-1]:
        raise ToolError(f"{c['name']}: D outside {VS_SWITCH[0]}..{VS_SWITCH[-1]} V")
    vs = float(np.interp(0, gap[::-1], np.array(VS_SWITCH)[::-1]))
    return vs, c["vdd"] - vs


def device_line(name, label, block, inst, dev, current):
    """One device as drawn (W, L from its block file) at its design current,
    from the table of its length (drawn with its finger width), VSB = 0."""
    d = design_device(block, inst)
    t = load(name, dev, d["l"])
    v = at(current / d["w"], t["id_w"], t["vgs"])
    pick = {k: float(np.interp(v, t["vgs"], t[k])) for k in ("gm_id", "vdsat")}
    gate = "vsg" if dev == "pfet" else "vgs"
    return (f"{name}: {label} ({block} {inst}, {dev} W = {d['w']:g} L = {d['l']:g}, {current * 1e6:g} uA, VSB = 0): "
            f"{gate} = {v:.3f} V, gm_id = {pick['gm_id']:.2f} /V, gm = {pick['gm_id'] * current * 1e3:.3f} mS, "
            f"vdsat = {pick['vdsat']:.3f} V")


def size():
    """The sizing figures of the devices as drawn in ip/, at each corner."""
    ensure_tables()
    names = [c["name"] for c in corners()]
    sw = design_device("ramix_switch", "xmsp")
    switch = pool([(switch_sweep, (c, sw)) for c in corners()])
    for name, s in zip(names, switch):
        c = corner(name)
        m = load(name, "nfet", 0.5)
        v = at(0.12, m["vgs"] - m["vth"], m["vgs"])
        idw = np.interp(v, m["vgs"], m["id_w"])
        print(f"{name}: Mgm nfet L = 0.5: vov = 0.120 V at vgs = {v:.3f} V, {idw * 1e6:.3f} uA/um, W = {IQ / idw:.1f} um "
              f"for {IQ * 1e6:g} uA, gm_id = {np.interp(v, m['vgs'], m['gm_id']):.2f} /V")
        print(device_line(name, "IF follower", "ramix_ifbuf", "xmsf", "nfet", 60e-6))
        print(device_line(name, "follower sink", "ramix_ifbuf", "xmsk", "nfet", 60e-6))
        print(device_line(name, "mirror reference", "ramix_mirror", "xmd", "nfet", 10e-6))
        line = device_line(name, "pfet mirror diode", "ramix_mirror", "xmpd", "pfet", 10e-6)
        vsg = float(re.search(r"vsg = ([0-9.]+)", line).group(1))
        print(f"{line}, VDD - vsg = {c['vdd'] - vsg:.3f} V")
        d, vgs = d_level(c, s)
        print(f"{name}: switch nfet L = {sw['l']:g}, W = {sw['w']:g}, nf = {sw['nf']:g}, body at ground, gate at vdd, "
              f"{IQ * 1e6:g} uA, IF node {IF_DROP} V under vdd: D = {d:.3f} V (vgs = {vgs:.3f} V)")


LO25_LOAD = 25e-15    # F, a phase's output: quad gate, own drains, ~ 5 fF of drawn wire (design-notes 39)


def lo25():
    """The LO generator's devices (ip/ramix_lo25.spice) at each corner: drive
    per um at |VGS| = vdd (VDS = vdd/2) and gate C per um of the L = 0.15
    tables, the NAND stack against one NAND pfet, and the inverter's 10-90 %
    edges into LO25_LOAD at that drive."""
    ensure_tables()
    dev = {k: design_device("ramix_lo25", k) for k in ("xna", "xpa", "xni", "xpi")}
    for c in corners():
        name, vdd = c["name"], c["vdd"]
        n, p = load(name, "nfet", 0.15), load(name, "pfet", 0.15)
        i_n, i_p = (float(np.interp(vdd, t["vgs"], t["id_w"])) for t in (n, p))
        c_n, c_p = (float(np.interp(vdd, t["vgs"], t["cgg"])) / (TABLES[(d, 0.15)][0] * TABLES[(d, 0.15)][1])
                    for t, d in ((n, "nfet"), (p, "pfet")))
        rise = 0.8 * vdd * LO25_LOAD / (i_p * dev["xpi"]["w"])
        fall = 0.8 * vdd * LO25_LOAD / (i_n * dev["xni"]["w"])
        print(f"{name}: L = 0.15 at |vgs| = {vdd} V: nfet {i_n * 1e6:.1f} uA/um, pfet {i_p * 1e6:.1f} uA/um, "
              f"cgg nfet {c_n * 1e15:.2f} fF/um, pfet {c_p * 1e15:.2f} fF/um; NAND stack "
              f"{i_n * dev['xna']['w'] / 2 * 1e6:.0f} uA, one NAND pfet {i_p * dev['xpa']['w'] * 1e6:.0f} uA; "
              f"inverter into {LO25_LOAD * 1e15:g} fF: rise ~ {rise * 1e12:.0f} ps, fall ~ {fall * 1e12:.0f} ps")


def main(argv):
    commands = {"tables": build_tables, "mgm": mgm, "size": size, "lo25": lo25}
    args = []
    if len(argv) == 3 and argv[0] == "tables" and argv[1] == "--config":
        args = [argv[2]]
    elif len(argv) != 1 or argv[0] not in commands:
        print(f"usage: python -m ramix.gmid {{{'|'.join(commands)}}}, or tables --config FILE", file=sys.stderr)
        return 2
    if not os.environ.get("PDK_ROOT") or not shutil.which("ngspice"):
        print("ramix.gmid: PDK_ROOT unset or ngspice missing", file=sys.stderr)
        return 1
    try:
        commands[argv[0]](*args)
    except ToolError as err:
        print(f"ramix.gmid: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
