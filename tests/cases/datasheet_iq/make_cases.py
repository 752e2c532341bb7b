"""Writes the synthetic I/Q runs of the datasheet's cases (tests/cases/datasheet_iq/):
the files that `signoff run signoff/ramix_iq.toml`, `signoff run
signoff/iq_mixer.toml`, `make iq-lo25`, `make iq-skew` and `make layout` leave,
in the interface that ramix/datasheet_iq.py reads, with made-up figures (not
ramix_iq's) for the rows and bench figures of ramix_iq.toml and iq_mixer.toml
beside this file.

    python tests/cases/datasheet_iq/make_cases.py

merged.spice                       a made-up stand-in for the merged extraction
                                   (ramix_iq.toml's cell gives it as `extracted`)
ramix_iq.lef                       a made-up LEF of the macro ramix_iq
run/report.json                    verdict and version; the test adds the inputs
run/spec/values.csv, table.md      every row at every corner and sample
run/spec/BENCH/WHERE/cells.spice   headed "ramix_iq, extracted by the project",
                                   merged.spice's netlist
run/spec/BENCH/WHERE/post.log      the post step's figures (iq_s11: run.log)
mixer/                             the run of iq_mixer.toml: report.json (checks,
                                   area, wiring C), values.csv, table.md and
                                   spec/irr/CORNER (cells.spice headed "ramix_iq,
                                   extracted by Magic", unmerged)
lo25/made.txt, lo25/spec/lo25/CORNER/{cells.spice,post.log}, the four corners
budgets/skew, budgets/duty         `make iq-skew`'s runs: stamp.json and
                                   spec/iq_skew/tt_PARAM_V/{cells.spice,post.log}
variants/row_missed/               values.csv and table.md with the row
                                   image_rejection_mismatch not measured, and
                                   iq_s11 missing its ff_cold value
variants/figure_missing/           irr/ss_cold/post.log without tilt_db,
                                   lo25's post.log at ss_hot without width_180_ps
variants/schematic.spice           a run folder's cells.spice on the I/Q blocks'
                                   schematics (refused)
"""
import json
import shutil
import tomllib
from pathlib import Path

HERE = Path(__file__).parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
PORTS = "RFIN SRC LOIP LOQP LOIN LOQN IFOUTIP IFOUTIN IFOUTQP IFOUTQN IBIAS VDD VSS"
MERGED = ("* ramix_iq, extracted by Magic, parallel fingers merged (made up for the tests)\n"
          f".subckt ramix_iq {PORTS}\n"
          "X0 xcore_irep xcore_irep VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1\n"
          "X1 xcore_d lo0 ifip VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4\n"
          "C0 lo0 VSS 9.8f\n.ends\n")
CELLS = ("* The cells of bench {bench}\n* ramix_iq, extracted by the project\n* ramix_iq\n"
         + MERGED.split("\n", 1)[1])
UNMERGED = ("* The cells of bench {bench}\n* ramix_iq, extracted by Magic\n"
            f".subckt ramix_iq {PORTS}\n"
            "X0 xcore_irep xcore_irep VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5\n"
            "X1 xcore_d lo0 ifip VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
            "X2 ifip lo0 xcore_d VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\n")
SCHEMATIC = ("* The cells of bench irr\n* ramix_gm\n.subckt ramix_gm RFIN G SRC D VSS\n.ends\n"
             "* ramix_quad\n.subckt ramix_quad D LO0 LO90 LO180 LO270 IFIP IFQP IFIN IFQN VSS\n.ends\n"
             "* ramix_lo25\n.subckt ramix_lo25 LOIP LOQP LOIN LOQN LO0 LO90 LO180 LO270 VDD VSS\n.ends\n")
# made-up figures: corner -> value (nominal rows)
NOMINAL = {
    "iq_downconv.if_i_mhz": dict(tt=10.0),
    "iq_downconv.if_q_mhz": dict(tt=10.0),
    "iq_downconv.gain_i_db": dict(tt=17.12, ss_cold=16.41, ss_hot=15.23, ff_cold=16.85),
    "iq_downconv.gain_q_db": dict(tt=17.10, ss_cold=16.44, ss_hot=15.20, ff_cold=16.83),
    "irr.irr_db": dict(tt=45.3, ss_cold=41.7, ss_hot=47.2, ff_cold=44.0),
    "iq_s11.worst_db": dict(tt=-12.4, ss_cold=-10.9, ss_hot=-9.8, ff_cold=-9.6),
    "iq_class_ab.current_ratio": dict(tt=2.21, ss_cold=2.35, ss_hot=2.02, ff_cold=2.28),
    "iq_blocker.gain_change_db": dict(tt=0.21, ss_cold=0.12, ss_hot=0.34, ff_cold=0.27),
}
# bench figures that no row judges, at each corner
EXTRA = {
    "irr": dict(tilt_db=dict(tt=0.31, ss_cold=1.38, ss_hot=-1.41, ff_cold=-1.36),
                port_irr_db=dict(tt=44.99, ss_cold=40.32, ss_hot=48.61, ff_cold=45.36),
                gain_ratio_db=dict(tt=0.012, ss_cold=0.021, ss_hot=0.008, ff_cold=0.015),
                phase_error_deg=dict(tt=0.61, ss_cold=0.93, ss_hot=0.48, ff_cold=0.70)),
    "iq_s11": dict(f_res_mhz=dict(tt=401.2, ss_cold=383.5, ss_hot=419.8, ff_cold=421.1),
                   gate_swing=dict(tt=3.92, ss_cold=3.71, ss_hot=3.60, ff_cold=3.58)),
    "iq_blocker": dict(fall_rate_ua=dict(tt=36.2, ss_cold=33.9, ss_hot=38.1, ff_cold=37.4),
                       sink_ua=dict(tt=61.0, ss_cold=58.2, ss_hot=55.3, ff_cold=63.9)),
}
# the lo25 bench at each corner (ss_hot's gap negative: all four off)
LO25 = {
    "tt": dict(width_0_ps=639.7, width_90_ps=639.7, width_180_ps=639.7, width_270_ps=639.7,
               iq_width_diff_ps=0.004, gap_ps=3.56, gap_min_ps=3.52, gap_max_ps=3.56, rise_ps=66.9,
               fall_ps=48.2, edge_pos_ps=0.41),
    "ss_cold": dict(width_0_ps=642.9, width_90_ps=642.9, width_180_ps=643.0, width_270_ps=642.9,
                    iq_width_diff_ps=0.004, gap_ps=6.83, gap_min_ps=6.77, gap_max_ps=6.83,
                    rise_ps=91.4, fall_ps=57.9, edge_pos_ps=-0.62),
    "ss_hot": dict(width_0_ps=632.8, width_90_ps=632.8, width_180_ps=632.8, width_270_ps=632.8,
                   iq_width_diff_ps=0.002, gap_ps=-3.35, gap_min_ps=-3.35, gap_max_ps=-3.30,
                   rise_ps=89.0, fall_ps=67.2, edge_pos_ps=1.12),
    "ff_cold": dict(width_0_ps=643.3, width_90_ps=643.3, width_180_ps=643.3, width_270_ps=643.2,
                    iq_width_diff_ps=0.006, gap_ps=7.13, gap_min_ps=7.10, gap_max_ps=7.13,
                    rise_ps=53.8, fall_ps=37.4, edge_pos_ps=0.25),
}
# the drawn I/Q mixer's own run: its row at each corner, checks and figures
MIXER_IRR = dict(tt=72.8, ss_cold=69.9, ss_hot=70.1, ff_cold=70.8)
MIXER_FIGS = {"ramix_iq.area_um2": 42931.2, "ramix_iq.wiring_fF": 2514.6}
# make iq-skew: (folder, parameter, {value: (irr_db, gain_ratio_db, phase_error_deg)})
SKEW = (("skew", "tskq_ps", {0: (73.8, 0.003, -0.01), 7: (41.6, -0.141, -0.04),
                             21: (31.7, -0.450, -0.06)}),
        ("duty", "dutyq_pct", {50: (73.8, 0.003, -0.01), 49: (36.2, 0.281, -0.02),
                               48: (30.4, 0.538, -0.06)}))
LEF_PINS = (("RFIN", "met3", (0, 82, 32.36, 92)), ("SRC", "met3", (0, 12, 32.31, 22)),
            ("LOIP", "met2", (45.585, -23.12, 45.875, -20.26)),
            ("LOQP", "met2", (57.585, -23.12, 57.875, -18.66)),
            ("LOIN", "met2", (69.585, -23.12, 69.875, -17.06)),
            ("LOQN", "met2", (81.585, -23.12, 81.875, -15.46)),
            ("IFOUTIP", "met2", (180.16, 133.72, 180.46, 142)),
            ("IFOUTIN", "met2", (179.46, 116.18, 179.76, 142)),
            ("IFOUTQP", "met2", (219.54, 133.72, 219.84, 142)),
            ("IFOUTQN", "met3", (220.24, 116.67, 220.54, 142)),
            ("IBIAS", "met2", (100.45, 138.14, 101.45, 142)),
            ("VDD", "met4", (141, -23.12, 144, 29.94)), ("VSS", "met3", (97.5, -23.12, 98.7, 21.75)))


def sample_value(figure, corner, k):
    base = NOMINAL.get(figure, {}).get(corner)
    if figure == "iq_power.quiescent_mw":
        return 1.021 + 0.004 * k
    if figure == "irr.irr_db":
        return base - 2.0 - 0.6 * k
    return base + 0.01 * k


def places(row):
    if row.get("samples"):
        cs = row.get("corners", ["tt"])
        return [f"{c} sample {k}" for c in cs for k in range(1, row["samples"] + 1)]
    return list(row.get("corners", CORNERS))


def value(row, where):
    corner, _, k = where.partition(" sample ")
    if k:
        return sample_value(row["figure"], corner, int(k))
    return NOMINAL[row["figure"]][corner]


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def folder(where):
    return where.replace(" sample ", "_sample_")


def write_run(rows, run, skip=(), drop=()):
    """values.csv and table.md of RUN; rows in SKIP not measured, (row, where)
    in DROP left out of values.csv."""
    vals = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["name"] in skip:
            table.append(f"| {row['about']} | {limit(row)} |  | {row['unit']} |  |  |  | not measured |")
            continue
        ws = [w for w in places(row) if (row["name"], w) not in drop]
        v = [value(row, w) for w in ws]
        vals += [f"{row['name']},{w},{x:.6g},{row['unit']},configured" for w, x in zip(ws, v)]
        k = v.index(max(v)) if "max" in row else v.index(min(v))
        table.append(f"| {row['about']} | {limit(row)} | {v[k]:.5g} | {row['unit']} | {ws[k]} | "
                     f"{min(v):.5g} | {max(v):.5g} | met |")
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec/values.csv").write_text("\n".join(vals) + "\n")
    (run / "spec/table.md").write_text("\n".join(table) + "\n")


def post_log(figs):
    return "".join(f"{k} = {v:.6g}\n" for k, v in figs.items())


def lef_text():
    lines = ["VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "MACRO ramix_iq", "  CLASS BLOCK ;",
             "  FOREIGN ramix_iq ;", "  ORIGIN 0.000 23.120 ;", "  SIZE 260.000 BY 165.120 ;"]
    use = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "SRC": ("INOUT", "ANALOG")}
    for name, layer, r in LEF_PINS:
        d, u = use.get(name, ("OUTPUT" if name.startswith("IFOUT") else "INPUT", "ANALOG"))
        lines += [f"  PIN {name}", f"    DIRECTION {d} ;", f"    USE {u} ;", "    PORT",
                  f"      LAYER {layer} ;", "        RECT " + " ".join(f"{x:.3f}" for x in r) + " ;",
                  "    END", f"  END {name}"]
    lines += ["  OBS", "      LAYER met1 ;", "        RECT 0.000 -23.120 260.000 142.000 ;", "  END",
              "END ramix_iq", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_mixer(out):
    """The run of iq_mixer.toml: its row at every corner on the unmerged
    extraction, its checks and figures."""
    row = tomllib.loads((HERE / "iq_mixer.toml").read_text())["spec"][0]
    (out / "spec").mkdir(parents=True)
    vals = ["row,where,value,unit,netlist"]
    vals += [f"{row['name']},{c},{v:.6g},{row['unit']},configured" for c, v in MIXER_IRR.items()]
    worst = min(MIXER_IRR, key=MIXER_IRR.get)
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|",
             f"| {row['about']} | {limit(row)} | {MIXER_IRR[worst]:.5g} | {row['unit']} | {worst} | "
             f"{min(MIXER_IRR.values()):.5g} | {max(MIXER_IRR.values()):.5g} | met |"]
    (out / "spec/values.csv").write_text("\n".join(vals) + "\n")
    (out / "spec/table.md").write_text("\n".join(table) + "\n")
    checks = {n: {"status": "pass", "seconds": 1.0,
                  "items": [{"name": "ramix_iq", "status": "pass", "text": text}]}
              for n, text in (("drc", "no violation"), ("lvs", "58 devices and 13 ports match"),
                              ("lef", "cover, pins and size as the layout"))}
    (out / "report.json").write_text(json.dumps(
        {"version": "1.6c", "name": "iq_mixer", "verdict": "PASS", "not_run": [],
         "figures": MIXER_FIGS, "checks": checks, "inputs": {}}, indent=1) + "\n")
    for c, v in MIXER_IRR.items():
        d = out / "spec/irr" / c
        d.mkdir(parents=True)
        (d / "cells.spice").write_text(UNMERGED.format(bench="irr"))
        (d / "post.log").write_text(post_log({"irr_db": v, "gain_ratio_db": 0.003}))


def main():
    cfg = tomllib.loads((HERE / "ramix_iq.toml").read_text())
    rows = cfg["spec"]
    for d in ("run", "mixer", "lo25", "budgets", "variants"):
        shutil.rmtree(HERE / d, ignore_errors=True)
    (HERE / "merged.spice").write_text(MERGED)
    (HERE / "ramix_iq.lef").write_text(lef_text())
    run = HERE / "run"
    write_run(rows, run)
    (run / "report.json").write_text(json.dumps(
        {"version": "1.6c", "name": "ramix_iq", "verdict": "PASS", "not_run": [], "figures": {},
         "checks": {}, "inputs": {}}, indent=1) + "\n")
    # each bench's run folders: the rows' figures and the extra ones
    runs = {}
    for row in rows:
        bench, fig = row["figure"].split(".")
        for w in places(row):
            runs.setdefault((bench, folder(w)), {})[fig] = value(row, w)
    for bench, figs in EXTRA.items():
        for fig, per in figs.items():
            for c, v in per.items():
                runs.setdefault((bench, c), {})[fig] = v
    for (bench, w), figs in sorted(runs.items()):
        d = run / "spec" / bench / w
        d.mkdir(parents=True, exist_ok=True)
        (d / "cells.spice").write_text(CELLS.format(bench=bench))
        if bench == "iq_s11":
            # the s11 deck prints its own figures into ngspice's log
            (d / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                       + "".join(f"{k} = {v:.10e}\n" for k, v in figs.items())
                                       + "f_res_a_hz          =  4.012e+08\n")
        else:
            (d / "post.log").write_text(post_log(figs))
    write_mixer(HERE / "mixer")
    for c, figs in LO25.items():
        lo = HERE / "lo25/spec/lo25" / c
        lo.mkdir(parents=True)
        (lo / "cells.spice").write_text(CELLS.format(bench="lo25"))
        (lo / "post.log").write_text(post_log(figs))
    (HERE / "lo25/made.txt").write_text("commit = 89abcdef01234567\nlocal_changes = no\n"
                                        "date = 2026-01-02 01:00 UTC\n")
    for name, param, per in SKEW:
        b = HERE / "budgets" / name
        at = ",".join(str(v) for v in per)
        (b / "spec").mkdir(parents=True)
        (b / "stamp.json").write_text(json.dumps(
            {"command": f"signoff sim signoff/ramix_iq.toml iq_skew --corner tt --samples 0 --at "
                        f"{param}={at} --out build/iq_budgets/{name} -j 3",
             "exit": 0, "date": "2026-01-02 02:00 UTC", "commit": "76543ab", "dirty": False},
            indent=1) + "\n")
        for v, (irr, g, ph) in per.items():
            d = b / "spec/iq_skew" / f"tt_{param}_{float(v)}"
            d.mkdir(parents=True)
            (d / "cells.spice").write_text(CELLS.format(bench="iq_skew"))
            (d / "post.log").write_text(post_log({"irr_db": irr, "gain_ratio_db": g,
                                                  "phase_error_deg": ph}))
    # variants
    v = HERE / "variants/row_missed"
    write_run(rows, v, skip=("image_rejection_mismatch",), drop={("iq_s11", "ff_cold")})
    (v / "spec/values.csv").rename(v / "values.csv")
    (v / "spec/table.md").rename(v / "table.md")
    (v / "spec").rmdir()
    v = HERE / "variants/figure_missing"
    v.mkdir(parents=True)
    irr = dict(runs[("irr", "ss_cold")])
    del irr["tilt_db"]
    (v / "irr_ss_cold_post.log").write_text(post_log(irr))
    lo = dict(LO25["ss_hot"])
    del lo["width_180_ps"]
    (v / "lo25_post.log").write_text(post_log(lo))
    (HERE / "variants/schematic.spice").write_text(SCHEMATIC)

if __name__ == "__main__":
    main()
