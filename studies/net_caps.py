"""Wiring C of an extracted cell's nets, from signoff's extraction.

    python -m studies.net_caps [build/extracted/ramix_iq_core.spice
                                [build/extracted/ramix_core.spice]]

Reads the C elements (Cw...) of the extracted subcircuit, the wiring
capacitance of the drawn layout (C only, Magic's extraction as signoff
writes it with `signoff extract CONFIG CELL`). A net's wiring C is the sum
of the C elements on it, to every other net. Prints the I/Q core's four LO
nets and four IF nets, each group's spread (largest less smallest; the
architecture's budget, "The I/Q mixer drawn": within 0.5 fF), and, given
ramix_core's extraction too, the front end's nets (G, RFIN, SRC, D) in both
cores side by side (the same geometry: within 1 fF).
"""
import sys

LO = ["LO0", "LO90", "LO180", "LO270"]
IF = ["IFIP", "IFQP", "IFIN", "IFQN"]
FRONT = ["G", "RFIN", "SRC", "D"]


def wiring_caps(path):
    """[(net a, net b, farads)] of every C element in the file (net names
    in upper case: Magic writes inner nets in lower case, ports as given)."""
    caps = []
    with open(path) as f:
        for line in f:
            tok = line.split()
            if len(tok) == 4 and tok[0][0] in "Cc":
                caps.append((tok[1].upper(), tok[2].upper(), float(tok[3])))
    if not caps:
        raise ValueError(f"{path}: no C elements")
    return caps


def net_total(caps, net):
    """A net's wiring C (F): the sum of the C elements on it."""
    net = net.upper()
    return sum(v for a, b, v in caps if net in (a, b))


def spread(caps, nets):
    """{net: fF} and the group's spread (largest less smallest, fF)."""
    tot = {n: net_total(caps, n) * 1e15 for n in nets}
    return tot, max(tot.values()) - min(tot.values())


def main(argv):
    iq = argv[0] if argv else "build/extracted/ramix_iq_core.spice"
    try:
        caps = wiring_caps(iq)
    except (OSError, ValueError) as err:
        raise SystemExit(f"studies.net_caps: {err}") from None
    for title, nets in (("LO", LO), ("IF", IF)):
        tot, s = spread(caps, nets)
        print(f"{title}: " + ", ".join(f"{n} {v:.3f}" for n, v in tot.items())
              + f" fF; spread {s:.3f} fF")
    if len(argv) > 1:
        try:
            ref = wiring_caps(argv[1])
        except (OSError, ValueError) as err:
            raise SystemExit(f"studies.net_caps: {err}") from None
        for n in FRONT:
            a, b = net_total(ref, n) * 1e15, net_total(caps, n) * 1e15
            print(f"{n}: ramix_core {a:.3f} fF, ramix_iq_core {b:.3f} fF, "
                  f"difference {b - a:+.3f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
