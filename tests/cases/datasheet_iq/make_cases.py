"""Writes the synthetic I/Q run of the datasheet's cases (tests/cases/datasheet_iq/):
the files that `signoff run signoff/ramix_iq.toml` and `make iq-lo25` leave,
in the interface that ramix/datasheet_iq.py reads, with made-up figures (not
ramix_iq's) for the rows and bench figures of ramix_iq.toml beside this file.

    python tests/cases/datasheet_iq/make_cases.py

run/report.json                    verdict and version; the test adds the inputs
run/spec/values.csv, table.md      every row at every corner and sample
run/spec/BENCH/WHERE/cells.spice   the I/Q blocks' schematics
run/spec/BENCH/WHERE/post.log      the post step's figures (iq_s11: run.log)
lo25/made.txt, lo25/spec/lo25/ss_cold/{cells.spice,post.log}
variants/row_missed/               values.csv and table.md with the row
                                   image_rejection_mismatch not measured, and
                                   iq_s11 missing its ff_cold value
variants/figure_missing/           irr/ss_cold/post.log without tilt_db,
                                   lo25's post.log without width_180_ps
"""
import json
import shutil
import tomllib
from pathlib import Path

HERE = Path(__file__).parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CELLS = ("* The cells of bench {bench}\n* ramix_gm\n.subckt ramix_gm RFIN G SRC D VSS\n.ends\n"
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
LO25 = dict(width_0_ps=655.2, width_90_ps=655.6, width_180_ps=655.3, width_270_ps=655.5,
            iq_width_diff_ps=-0.3, gap_ps=6.4, rise_ps=61.0, fall_ps=55.2)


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


def main():
    cfg = tomllib.loads((HERE / "ramix_iq.toml").read_text())
    rows = cfg["spec"]
    for d in ("run", "lo25", "variants"):
        shutil.rmtree(HERE / d, ignore_errors=True)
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
    lo = HERE / "lo25/spec/lo25/ss_cold"
    lo.mkdir(parents=True)
    (lo / "cells.spice").write_text(CELLS.format(bench="lo25"))
    (lo / "post.log").write_text(post_log(LO25))
    (HERE / "lo25/made.txt").write_text("commit = 89abcdef01234567\nlocal_changes = no\n"
                                        "date = 2026-01-02 01:00 UTC\n")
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
    lo = dict(LO25)
    del lo["width_180_ps"]
    (v / "lo25_post.log").write_text(post_log(lo))


if __name__ == "__main__":
    main()
