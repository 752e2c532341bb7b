"""Parallel fingers of a flat extracted netlist merged into one device each.

    python layout/merge_fingers.py IN.spice OUT.spice

Magic's extraction (`signoff extract`, build/extracted/CELL.spice) writes
every finger of a multi-finger transistor as a device of its own: the I/Q
mixer's 20 Mgm units, its quad's 16 switch fingers and its four followers'
80 fingers come out as 169 BSIM4 instances where the schematic has about 50,
and a transient of the extracted I/Q mixer takes four times the schematic's.
This writes the same netlist with each set of parallel fingers merged: MOS
devices of one model, one length and one finger width whose drain, gate,
source and body are the same nets (drain and source in either order: the
extraction may name either side of a device its drain) become one device
with nf the number of fingers, w their total width and ad, as, pd, ps their
sums, as the schematic writes a multi-finger device (w total, the kit's
bins by w/nf). Nothing else changes: every wiring C element, MIM and
resistor is copied as it is, and the subcircuit keeps its ports.

For the nominal circuit the merge is the same device: BSIM4 with nf
fingers of the given total width and junctions. Under mismatch the kit
draws one sample per instance, its sigma falling as 1/sqrt(area): a merged
device draws once with the sigma of its total area, which is the spread of
the average of its fingers' independent draws; the samples are other
draws, the statistics the same.
"""
import collections
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
PARAM = re.compile(r"(\w+)=(\S+)")


def merge(lines):
    """The netlist's lines with parallel MOS fingers merged; (lines, a
    count of {model: (instances in, instances out)})."""
    out, groups, order = [], collections.OrderedDict(), []
    count = collections.Counter()
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Xx" or len(words) < 6 or not MOS.fullmatch(words[5]):
            out.append(line)
            continue
        name, d, g, s, b, model = words[:6]
        params = dict(PARAM.findall(" ".join(words[6:])))
        if set(params) - {"w", "l", "ad", "as", "pd", "ps", "nf"} or params.get("nf", "1") != "1":
            raise ValueError(f"device with parameters this merge does not know: {line.strip()}")
        key = (model, g, b, tuple(sorted((d, s))), params["l"], params["w"])
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "n": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        grp = groups[key]
        grp["n"] += 1
        # sum each side's junction on the group's own drain and source
        same = (d, s) == (grp["d"], grp["s"])
        grp["ad"] += float(params["ad"] if same else params["as"])
        grp["as"] += float(params["as"] if same else params["ad"])
        grp["pd"] += float(params["pd"] if same else params["ps"])
        grp["ps"] += float(params["ps"] if same else params["pd"])
        count[model] += 1
    merged = collections.Counter()
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        model, g, b, _, l, w = item
        grp = groups[item]
        n = grp["n"]
        merged[model] += 1
        text.append(f"{grp['name']} {grp['d']} {g} {grp['s']} {b} {model} "
                    f"ad={grp['ad']:.6g} pd={grp['pd']:.6g} as={grp['as']:.6g} ps={grp['ps']:.6g} "
                    f"w={float(w) * n:.6g} l={l} nf={n}\n")
    return text, {m: (count[m], merged[m]) for m in count}


def main(argv):
    if len(argv) != 2:
        print("usage: python layout/merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    with open(argv[0]) as f:
        lines = f.readlines()
    if not lines or "extracted by Magic" not in lines[0]:
        print(f"merge_fingers: {argv[0]} is not a netlist extracted by Magic", file=sys.stderr)
        return 1
    try:
        text, count = merge(lines[1:])
    except ValueError as err:
        print(f"merge_fingers: {err}", file=sys.stderr)
        return 1
    head = (lines[0].rstrip("\n") + ", parallel fingers merged (layout/merge_fingers.py; "
            "generated, do not edit)\n")
    with open(argv[1], "w") as f:
        f.write(head)
        f.writelines(text)
    print("merge_fingers: wrote %s (%s)" % (argv[1], ", ".join(
        f"{m}: {a} to {b}" for m, (a, b) in sorted(count.items()))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
