"""A whole sign-off run as the generated datasheet reads it: the run's
report.json, spec/table.md and spec/values.csv, its date and the commit
whose sources it simulated, with the small helpers that both the datasheet
(ramix/datasheet.py) and its I/Q section (ramix/datasheet_iq.py) use.
Both import this module; neither imports the other's helpers.
"""
from __future__ import annotations

import csv
import datetime
import hashlib
import json
import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# what a run is made from: its local changes make a run "with local changes"
# (model/views holds generated records, not sources)
SOURCES = ("ip", "benches", "signoff", "ramix", "layout", "model/ramix.va", "Makefile")


class DatasheetError(Exception):
    """A file, section or figure that the datasheet needs is missing or unreadable."""


# ---- readers -----------------------------------------------------------------

def need(path: Path, how: str) -> Path:
    if not path.exists():
        raise DatasheetError(f"{path} is missing: {how}")
    return path


def read_values(path: Path) -> list[dict]:
    """signoff's spec/values.csv: row,where,value,unit,netlist, one line a row
    at one corner or sample."""
    need(path, "run the configuration's whole sign-off")
    with path.open(newline="") as fh:
        r = csv.reader(fh)
        head = next(r, None)
        if head != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {head!r}, expected row,where,value,unit,netlist")
        out = []
        for n, words in enumerate(r, 2):
            if not words:
                continue
            if len(words) != 5:
                raise DatasheetError(f"{path}: line {n} has {len(words)} fields")
            try:
                v = float(words[2])
            except ValueError:
                raise DatasheetError(f"{path}: line {n}: value {words[2]!r} is not a number") from None
            out.append({"row": words[0], "where": words[1], "value": v, "unit": words[3],
                        "netlist": words[4]})
    return out


def read_table_md(path: Path) -> dict:
    """signoff's spec/table.md: {row's about text: {column: cell}}."""
    need(path, "run the configuration's whole sign-off")
    lines = [ln.strip() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2 or not lines[0].startswith("|"):
        raise DatasheetError(f"{path}: no table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    want = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if head != want:
        raise DatasheetError(f"{path}: columns {head}, expected {want}")
    out = {}
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(want):
            raise DatasheetError(f"{path}: unparsed table line {ln[:60]!r}")
        out[cells[0]] = dict(zip(want, cells))
    return out


# ---- runs --------------------------------------------------------------------

@dataclass
class Run:
    """One whole sign-off run of a configuration."""
    name: str
    folder: Path
    version: str
    verdict: str
    commit: str
    date: str
    values: list = field(default_factory=list)
    table: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)
    inputs: dict = field(default_factory=dict)

    @property
    def label(self) -> str:
        return f"`signoff run signoff/{self.name}.toml` of {self.date} on commit {self.commit}"

    @property
    def short(self) -> str:
        return f"signoff run signoff/{self.name}.toml, {self.date}, commit {self.commit}"

    def spec(self) -> Path:
        return self.folder / "spec"

    def values_of(self, row: str) -> list[dict]:
        return [v for v in self.values if v["row"] == row]

    def figure(self, key: str) -> float:
        """A figure of the run's report.json (such as ramix.area_um2)."""
        v = self.figures.get(key)
        if isinstance(v, dict):
            v = v.get("value")
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise DatasheetError(f"{self.folder / 'report.json'}: no figure {key}; run "
                                 f"`signoff run signoff/{self.name}.toml` (or `make test`)")
        return float(v)

    def check(self, name: str) -> tuple[str, str]:
        """(status, what its items say) of a check of the run's report.json."""
        c = self.checks.get(name)
        if not isinstance(c, dict) or "status" not in c:
            raise DatasheetError(f"{self.folder / 'report.json'}: no {name} check; run "
                                 f"`signoff run signoff/{self.name}.toml` (or `make test`)")
        items = c.get("items") or []
        text = "; ".join(f"{i.get('name', '')}: {i.get('text', '')}" for i in items if isinstance(i, dict))
        return str(c["status"]), text

    def input_hash(self, path: Path, root: Path) -> str:
        """The sha256 that the run lists for this file among its inputs (so
        the file read is the one the run judged); not listed is an error."""
        keys = {str(path), str(path.resolve())}
        try:
            keys.add(path.resolve().relative_to(root.resolve()).as_posix())
        except ValueError:
            pass
        got = [h for k, h in self.inputs.items() if k in keys]
        if not got:
            raise DatasheetError(f"{path} is not among the inputs of the run {self.short}: the "
                                 f"datasheet reads only what that run judged; run `make layout` and "
                                 f"`signoff run signoff/{self.name}.toml`")
        return got[0]

    def value(self, row: str, where: str) -> float:
        got = [v["value"] for v in self.values_of(row) if v["where"] == where]
        if len(got) != 1:
            raise DatasheetError(f"{self.spec() / 'values.csv'}: {len(got)} values of row {row} "
                                 f"at {where}, expected one")
        return got[0]


def run_date(path: Path) -> str:
    """The run's date: when signoff wrote its report.json (the end of the
    run), in UTC. report.json itself holds no date."""
    t = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return f"{t:%Y-%m-%d %H:%M} UTC"


def git(root: Path, *args) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "-C", str(root), *args], capture_output=True)


def run_commit(inputs: dict, root: Path = ROOT) -> str:
    """The commit whose sources the run simulated. report.json holds no
    commit, but it lists the sha256 of every input file of the run: each
    tracked input of HEAD must have that hash (untracked ones, the built
    GDS, are checked against the work tree by load_run). 'with local
    changes' when any source folder differs from HEAD."""
    head = git(root, "rev-parse", "--short=7", "HEAD")
    if head.returncode != 0 or not head.stdout.strip():
        raise DatasheetError(f"git rev-parse HEAD failed in {root}: {head.stderr.decode().strip()}")
    dirty = False
    for f, h in inputs.items():
        if git(root, "ls-files", "--error-unmatch", "--", f).returncode != 0:
            continue
        blob = git(root, "show", f"HEAD:{f}")
        if blob.returncode != 0 or hashlib.sha256(blob.stdout).hexdigest() != h:
            dirty = True
    st = git(root, "status", "--porcelain", "--", *SOURCES)
    if st.returncode != 0:
        raise DatasheetError(f"git status failed in {root}: {st.stderr.decode().strip()}")
    dirty = dirty or bool(st.stdout.strip())
    return head.stdout.decode().strip() + (" with local changes" if dirty else "")


def load_run(runs: Path, name: str, root: Path = ROOT) -> Run:
    folder = runs / name
    how = f"run `signoff run signoff/{name}.toml` (or `make test`)"
    rpath = need(folder / "report.json", how)
    try:
        report = json.loads(rpath.read_text())
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{rpath}: not JSON: {err}") from None
    if report.get("not_run"):
        raise DatasheetError(f"{rpath}: the run left checks out: {report['not_run']}; {how}")
    if str(report.get("verdict", "")).upper() == "PARTIAL":
        raise DatasheetError(f"{rpath}: a partial run (--only); {how}")
    inputs = report.get("inputs") or {}
    if not inputs:
        raise DatasheetError(f"{rpath}: lists no inputs")
    changed = [f for f, h in inputs.items()
               if not (root / f).exists() or hashlib.sha256((root / f).read_bytes()).hexdigest() != h]
    if changed:
        raise DatasheetError(f"files changed since the run of signoff/{name}.toml: "
                             f"{', '.join(sorted(changed))}; {how}")
    for key in ("verdict", "version"):
        if key not in report:
            raise DatasheetError(f"{rpath}: no {key}")
    return Run(name=name, folder=folder, version=str(report["version"]), verdict=str(report["verdict"]),
               commit=run_commit(inputs, root), date=run_date(rpath),
               values=read_values(folder / "spec/values.csv"),
               table=read_table_md(folder / "spec/table.md"),
               figures=report.get("figures") or {}, checks=report.get("checks") or {},
               inputs=inputs)


def md_table(head, lines):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c).replace("|", "/") for c in ln) + " |" for ln in lines]
    return out


def rel_to(p: Path, root: Path) -> str:
    """A path as the project names it (from its root), else as given."""
    try:
        return p.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        return str(p)
