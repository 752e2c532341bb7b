"""The DSB noise figure estimate of benches/noise.sp, from its .noise and .ac runs.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the clocked mixer is estimated from .noise with the switching
pair held in each state; benches/noise.sp says the method in full. The deck
writes each analysis as an ASCII raw file; this module reads them and sorts
every device's noise into one of three parts by where the device sits:

- ahead of the pair: the devices of ramix_core that touch none of the core's
  ports IFP, IFN, LOPI, LONI (Mgm, replica, Rb, mirror), the board (Lg and Ls
  losses) and the bias reference. Their noise reaches D as a drain current,
  like the signal, and is commutated with it;
- the next stage's resistor: the next stage's own noise, left out;
- the IF side: every other device (switch pair, IF loads, followers and
  sinks, LO buffers and the bench LO's resistors).

The sorting reads the nets of each device from the run's netlist (the deck
with its cells), so it is the same on the transistor schematic and on the
extracted mixer, whose devices have other names. The whole mixer drawn is
extracted flat (one subckt ramix, a block's inner net named by its instance
path, xlbp_mid): there a device is of the IF side when it touches IFP, IFN,
LOPI, LONI, the ports LOP, LON, IFOUTP, IFOUTN or a net inside a LO buffer or
a follower, of Mgm when it touches SRC, and ahead of the pair otherwise: the
same parts as on the schematic. Any file, vector or device
that cannot be read or placed is an error, never a zero.
"""
import math
import os
import re

import numpy as np

K_B, T0, R_SRC = 1.380649e-23, 290.0, 50.0
F_LO = 393e6
HARMONICS = (1, 3, 5)
IF_PORTS = ("ifp", "ifn", "lopi", "loni")
# the flat extracted mixer (subckt ramix with no block inside): the nets and
# the instance prefixes of its IF side
FLAT_IF_NETS = IF_PORTS + ("lop", "lon", "ifoutp", "ifoutn")
FLAT_IF_BLOCKS = ("xlbp_", "xlbn_", "xbp_", "xbn_")


class NoiseError(ValueError):
    pass


# ngspice ASCII raw files

def read_raw(path):
    """{vector name: array} of one ASCII raw file (real or complex)."""
    if not os.path.exists(path):
        raise NoiseError(f"no raw file {path}")
    lines = open(path).read().split("\n")
    try:
        nvar = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
        npts = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
        flags = next(x for x in lines if x.startswith("Flags:")).split(":")[1].strip()
        at_vars = lines.index("Variables:")
        at_vals = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as err:
        raise NoiseError(f"{path}: not an ngspice ASCII raw file") from err
    names = [lines[at_vars + 1 + k].split("\t")[2] for k in range(nvar)]
    tokens = " ".join(lines[at_vals + 1:]).split()
    if len(tokens) != npts * (nvar + 1):
        raise NoiseError(f"{path}: {len(tokens)} values for {npts} points of {nvar} vectors")
    cplx = "complex" in flags
    data = np.zeros((npts, nvar), complex if cplx else float)
    try:
        for p in range(npts):
            row = tokens[p * (nvar + 1) + 1:(p + 1) * (nvar + 1)]
            for k, tok in enumerate(row):
                if cplx:
                    re_, im_ = tok.split(",")
                    data[p, k] = complex(float(re_), float(im_))
                else:
                    data[p, k] = float(tok)
    except ValueError as err:
        raise NoiseError(f"{path}: unparsed value: {err}") from err
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not a number")
    return {n.lower(): data[:, k] for k, n in enumerate(names)}


# the run's netlist: subcircuits and the nets of a device by its path

def read_netlist(*paths):
    """(top-level elements, {subckt name: (ports, elements)}); an element is
    (name, nodes, model). Names are lower case, as ngspice has them."""
    text = []
    for p in paths:
        if not os.path.exists(p):
            raise NoiseError(f"no netlist {p}")
        for line in open(p, errors="replace").read().lower().split("\n"):
            line = line.split("$ ")[0].rstrip()
            if line.startswith("+") and text:
                text[-1] += " " + line[1:]
            elif line and not line.lstrip().startswith("*"):
                text.append(line.strip())
    top, subs, cur = [], {}, None
    for line in text:
        tok = line.split()
        if tok[0] == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            cur = (tok[1], ports, [])
            subs[tok[1]] = (ports, cur[2])
        elif tok[0] == ".ends":
            cur = None
        elif not tok[0].startswith("."):
            (cur[2] if cur else top).append(element(tok))
    return top, subs


def element(tok):
    name, kind = tok[0], tok[0][0]
    args = [t for t in tok[1:] if "=" not in t and not t.startswith("{")]
    if kind == "x":
        return name, args[:-1], args[-1]
    if kind == "m":
        return name, args[:4], args[4] if len(args) > 4 else ""
    return name, args[:2], kind


def place(path, top, subs, core="ramix_core"):
    """Where the device at `path` (an ngspice instance path such as
    xha.xd.x12.msky130_fd_pr__nfet_01v8) sits: (its nets as full
    names, the full names of the core's ports in the core instance it sits
    in or None, the path of the element under the top level, and its nets
    as the innermost subckt of the deck names them with that subckt)."""
    parts = path.lower().split(".")
    elems, nets, prefix, core_ports, trail = top, {}, "", None, []
    cell = None
    for k, part in enumerate(parts):
        hit = next((e for e in elems if e[0] == part), None)
        if hit is None:
            raise NoiseError(f"noise source {path}: no element {part} under {prefix or 'the top level'}")
        name, nodes, model = hit
        trail.append(name)
        full = [nets.get(n, n if n == "0" else prefix + n) for n in nodes]
        if name[0] == "x" and model in subs:
            ports, inner = subs[model]
            if len(ports) != len(full):
                raise NoiseError(f"{name}: {len(full)} nodes for the {len(ports)} ports of {model}")
            nets, prefix, elems = dict(zip(ports, full)), prefix + name + ".", inner
            cell = model
            if model == core:
                core_ports = dict(nets)
            continue
        return full, core_ports, trail, ([n.lower() for n in nodes], cell)
    raise NoiseError(f"noise source {path}: ends inside a subcircuit")


def part_of(path, top, subs):
    """'ahead', 'next' or 'if' for the device at path; 'mgm' and 'ind' mark
    Mgm and the board's inductor losses within 'ahead'."""
    nets, core_ports, trail, (local, cell) = place(path, top, subs)
    if cell == "ramix" and core_ports is None:       # the flat extracted mixer
        if any(n in FLAT_IF_NETS or n.startswith(FLAT_IF_BLOCKS) for n in local):
            return "if"
        return "mgm" if "src" in local else "ahead"
    if core_ports is not None:
        if any(n in {core_ports[p] for p in IF_PORTS if p in core_ports} for n in nets):
            return "if"
        return "mgm" if core_ports.get("src") in nets else "ahead"
    if "xbd" in trail:
        return "ind"
    if "xib" in trail:
        return "ahead"
    if "xns" in trail:
        return "next"
    return "if"


def device_paths(vectors):
    """{device path: its total noise vector name}: the per-device totals of a
    .noise run with pts_per_summary 1 (not the device's parts, such as
    .1overf, .id, _thermal)."""
    out = {}
    for name in vectors:
        if name in ("onoise_spectrum", "onoise_total", "inoise_spectrum", "inoise_total", "frequency"):
            continue
        if name.startswith("onoise.m."):
            rest = name[len("onoise.m."):]
            if re.search(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$", rest):
                continue
            out[rest] = name
        elif name.startswith("onoise_r."):
            rest = name[len("onoise_r."):]
            if re.search(r"_(1overf|thermal)$", rest):
                continue
            out[rest] = name
        elif name.startswith("onoise_"):
            # a resistor of the top level: onoise_NAME
            rest = name[len("onoise_"):]
            if re.search(r"_(1overf|thermal)$", rest):
                continue
            out[rest] = name
        else:
            raise NoiseError(f"noise vector {name} is of no kind that the estimate sorts")
    return out


def sums(vectors, top, subs, prefix):
    """Noise power density (V^2/Hz) of each part, over the devices of the held
    copy whose instance path starts with prefix (e.g. 'xha.')."""
    out = {k: 0.0 for k in ("ahead", "mgm", "ind", "next", "if")}
    found = 0
    for path, name in device_paths(vectors).items():
        if not path.startswith(prefix):
            continue
        found += 1
        out[part_of(path, top, subs)] += vectors[name] ** 2
    if not found:
        raise NoiseError(f"no device noise under {prefix} in the .noise run")
    out["ahead"] = out["ahead"] + out["mgm"] + out["ind"]
    return out


# the estimate

def weight(n):
    """Commutation weight of harmonic n: (2/(n pi))^2; harmonic 5 stands for
    5, 7 and up (white drain noise at 1/n^2: the sum over odd n >= 5)."""
    if n == 5:
        return (2 / math.pi) ** 2 * (math.pi ** 2 / 8 - 1 - 1 / 9)
    return (2 / (n * math.pi)) ** 2


def state(d, st, top, subs):
    """One held state's parts, from its raw files in folder d."""
    held = f"xh{st}."
    nz = read_raw(os.path.join(d, f"noise_if_{st}.raw"))
    ac = read_raw(os.path.join(d, f"ac_if_{st}.raw"))
    check_freq(nz["frequency"], 9e6, 11e6, f"IF .noise of state {st}")
    check_freq(ac["frequency"].real, 9e6, 11e6, f"IF .ac of state {st}")
    s = sums(nz, top, subs, held)
    total = nz["onoise_spectrum"][1] ** 2
    nif = total - s["ahead"][1] - s["next"][1]
    if s["ahead"][1] <= 0 or nif <= 0:
        raise NoiseError(f"IF noise of state {st} not positive after the subtraction")
    g, src = ac[f"v({held}xd.xcore_g)"], ac[f"v({held}src)"]
    kif = abs(ac[f"v(ifoutp{st})"][1] - ac[f"v(ifoutn{st})"][1]) / abs(g[1] - src[1])

    u = umgm = uind = 0.0
    ratio = hv383 = hv403 = vp403 = None
    for n in HARMONICS:
        fl, fu = n * F_LO - 10e6, n * F_LO + 10e6
        nz = read_raw(os.path.join(d, f"noise_rf_{st}_{n}.raw"))
        check_freq(nz["frequency"], fl, fu, f"RF .noise of state {st} at harmonic {n}")
        s = sums(nz, top, subs, held)
        # the source at T0 through |v(D) / EMF|^2 = (onoise / inoise)^2: added
        # noise at the harmonics' sidebands, the signal's own at n = 1
        nsrc = 4 * K_B * T0 * R_SRC * (nz["onoise_spectrum"] / nz["inoise_spectrum"]) ** 2
        if n == 1:
            nsrc = 0 * nsrc
            ac = read_raw(os.path.join(d, f"ac_rf_{st}.raw"))
            check_freq(ac["frequency"].real, fl, fu, f"RF .ac of state {st}")
            vgs = np.abs(ac[f"v({held}xd.xcore_g)"] - ac[f"v({held}src)"])
            rvd = vgs / np.abs(ac[f"v({held}xd.xcore_d)"])
            ratio = (rvd[0], rvd[2])
            hv383, hv403 = vgs[0], vgs[2]
            vp403 = abs(ac[f"v(port{st})"][2])
        else:
            # the pair's input admittance changes little with frequency (its IF
            # nodes are shorted by CL at RF), so 403 MHz's ratio serves both
            # sidebands of the harmonics
            ratio = (ratio[1], ratio[1])
        ahead = s["ahead"] + nsrc
        if min(ahead[0], ahead[2], s["mgm"][0], s["mgm"][2], s["ind"][0], s["ind"][2]) <= 0:
            raise NoiseError(f"RF noise sums of state {st} at harmonic {n} not positive")
        w = weight(n)
        u += w * (ratio[0] ** 2 * ahead[0] + ratio[1] ** 2 * ahead[2])
        umgm += w * (ratio[0] ** 2 * s["mgm"][0] + ratio[1] ** 2 * s["mgm"][2])
        uind += w * (ratio[0] ** 2 * s["ind"][0] + ratio[1] ** 2 * s["ind"][2])
    return dict(kif=kif, nif=nif, u=u, umgm=umgm, uind=uind, hv383=hv383, hv403=hv403, vp403=vp403)


def check_freq(f, f0, f2, what):
    f = np.asarray(f, float)
    if f.size != 3 or abs(f[0] - f0) > 1 or abs(f[2] - f2) > 1:
        raise NoiseError(f"the {what} did not run over {f0:g} to {f2:g} Hz in 3 points")


def estimate(d, netlists):
    """The figures of the estimate from the raw files in folder d."""
    top, subs = read_netlist(*netlists)
    ksrc = 4 * K_B * T0 * R_SRC
    res = {}
    for st in ("a", "b"):
        x = state(d, st, top, subs)
        gc2 = (2 / math.pi) ** 2 * (x["hv383"] ** 2 + x["hv403"] ** 2) * x["kif"] ** 2
        ssrc = ksrc * gc2
        x["f_rf"] = 1 + x["kif"] ** 2 * x["u"] / ssrc
        x["f_dsb"] = 1 + (x["kif"] ** 2 * x["u"] + x["nif"]) / ssrc
        x["gc403"] = (2 / math.pi) * x["hv403"] * x["kif"]
        x["share"] = {k: 100 * v / (ssrc * x["f_dsb"]) for k, v in
                      (("mgm", x["kif"] ** 2 * x["umgm"]), ("ind", x["kif"] ** 2 * x["uind"]), ("if", x["nif"]))}
        res[st] = x
    worse = max(res.values(), key=lambda x: x["f_dsb"])
    a = res["a"]
    return {
        "nf_dsb_db": 10 * math.log10(worse["f_dsb"]),
        "nf_rf_db": 10 * math.log10(worse["f_rf"]),
        "if_noise_nv": 1e9 * math.sqrt(worse["nif"]),
        "g_c_db": 20 * math.log10(worse["gc403"]),
        "nf_state_a_db": 10 * math.log10(res["a"]["f_dsb"]),
        "nf_state_b_db": 10 * math.log10(res["b"]["f_dsb"]),
        "mgm_share_pct": a["share"]["mgm"],
        "inductor_share_pct": a["share"]["ind"],
        "if_share_pct": a["share"]["if"],
        "gain_port_db": 20 * math.log10(a["gc403"] / a["vp403"]),
    }
