"""cdac_wiring: the DAC's wiring budget (review G2), from the extracted netlist.

Coupling from a side's top plate to its own bit-k bottom-plate line adds
delta_k to bit k. What the SAR sees at a major carry is

    carry_n = delta_n - sum(delta_k, k < n),  n = 6..9,

which must stay under 0.6 fF. The script sums the wiring capacitors (C
elements, not the cap_cmim devices) between TOPP and each xbK_botp and
between TOPN and each xbK_botn, prints every delta_k and carry sum per side,
and carry_worst_ff, the largest |carry_n| of both sides, for its row. The
other side's lines couple with the opposite sign; they are printed
(cross_max_ff) but never offset a side's own.

    python3 benches/cdac_wiring.py [NETLIST]     (default: $SIGNOFF_NETLIST)
"""

import os
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$", re.I)
SIDES = {"p": "TOPP", "n": "TOPN"}
BITS = range(10)
CARRIES = range(6, 10)
# kit nominal: 1.5 fF/um2 and 40 aF/um of perimeter (for the LSB figure)
CMIM_AREA, CMIM_PERIM = 1.5e-15, 0.04e-15


class WiringError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def subcircuit(text, name="petac_cdac"):
    """The lines of one subcircuit, continuations joined."""
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or body:
                raise WiringError(f"two definitions of {name}")
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            body.append(words)
    if inside:
        raise WiringError(f"{name} has no .ends")
    if not body:
        raise WiringError(f"no subcircuit {name}")
    return body


def couplings(body):
    """{frozenset(a, b): farads} over the C elements; the MIM units' count and unit."""
    caps, units, unit = {}, 0, None
    for words in body:
        head = words[0][0].lower()
        if head == "c":
            if len(words) < 4:
                raise WiringError(f"short capacitor line: {' '.join(words)}")
            a, b = words[1], words[2]
            farads = value(words[3])
            if farads < 0:
                raise WiringError(f"negative capacitor: {' '.join(words)}")
            key = frozenset((a.lower(), b.lower()))
            caps[key] = caps.get(key, 0.0) + farads
        elif head == "x" and any(w.lower() == "cap_cmim" for w in words):
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            if "w" not in params or "l" not in params:
                raise WiringError(f"cap_cmim without w and l: {' '.join(words)}")
            w, l = value(params["w"]) * 1e6, value(params["l"]) * 1e6
            c = CMIM_AREA * w * l + CMIM_PERIM * 2 * (w + l)
            units += 1
            unit = c if unit is None else min(unit, c)
    return caps, units, unit


def budget(text):
    """Every side's delta_k and carry_n (farads), the other side's largest coupling, the unit."""
    body = subcircuit(text)
    caps, units, unit = couplings(body)
    if units == 0:
        raise WiringError("no cap_cmim devices: not the DAC's netlist")
    nets = {w.lower() for words in body for w in words[1:] if "=" not in w}
    result = {}
    for side, top in SIDES.items():
        if top.lower() not in nets:
            raise WiringError(f"no net {top}")
        other = "n" if side == "p" else "p"
        delta, cross = [], 0.0
        for k in BITS:
            own = f"xb{k}_bot{side}"
            if own not in nets:
                raise WiringError(f"no bottom-plate net {own}")
            delta.append(caps.get(frozenset((top.lower(), own)), 0.0))
            cross = max(cross, caps.get(frozenset((top.lower(), f"xb{k}_bot{other}")), 0.0))
        carry = {n: delta[n] - sum(delta[:n]) for n in CARRIES}
        result[side] = {"delta": delta, "carry": carry, "cross": cross}
    return result, unit


def report(result, unit):
    lines = [f"unit_ff = {unit * 1e15:.4f}"]
    for side in SIDES:
        for k in BITS:
            lines.append(f"delta_{side}{k}_ff = {result[side]['delta'][k] * 1e15:.4f}")
        for n in CARRIES:
            lines.append(f"carry_{side}{n}_ff = {result[side]['carry'][n] * 1e15:.4f}")
    worst = max(abs(c) for side in SIDES for c in result[side]["carry"].values())
    lines.append(f"cross_max_ff = {max(result[s]['cross'] for s in SIDES) * 1e15:.4f}")
    lines.append(f"carry_worst_ff = {worst * 1e15:.4f}")
    lines.append(f"carry_worst_lsb = {worst / unit:.4f}")
    return lines


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise WiringError("no netlist: give a path or set SIGNOFF_NETLIST")
    try:
        text = open(path).read()
    except OSError as error:
        raise WiringError(f"can't read {path}: {error}") from None
    print("\n".join(report(*budget(text))))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except WiringError as error:
        sys.exit(f"cdac_wiring: {error}")
