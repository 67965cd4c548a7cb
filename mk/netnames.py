#!/usr/bin/env python3
"""Net-name check of the project's SPICE cells (design review FC-3).

SPICE names are case-insensitive: a buffer from a port `P1` to a net `p1` ties its output to its
own input. This reads each subcircuit of the given netlists (xschem's, whose .subckt line is a
comment `**.subckt`, and the hand-written ones) and fails when two of its net names, ports
included, differ only in case. Usage: python3 mk/netnames.py FILE... ; exit 1 on a collision,
2 on a file it cannot read or a line it cannot parse.
"""
import re
import sys

# nodes an element takes, by its first letter (X: all tokens but the last name before parameters)
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "f": 2,
         "h": 2, "m": 4, "q": 3, "j": 3, "s": 4, "w": 2, "t": 4}


def logical_lines(text):
    """Lines with '+' continuations joined, comments dropped (xschem's **.subckt kept)."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def element_nodes(line, where):
    line = re.sub(r"'[^']*'", "0", line)          # quoted expressions hold spaces
    line = re.sub(r"\{[^}]*\}", "0", line)
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        plain = [t for t in tokens[1:] if "=" not in t]
        if len(plain) < 2:
            raise ValueError(f"{where}: cannot read the instance {tokens[0]}")
        return plain[:-1]
    if kind in ("a",):                              # XSPICE: nodes may be bracketed vectors
        return [t for t in re.split(r"[\s\[\]~%]+", " ".join(tokens[1:-1])) if t and "=" not in t]
    if kind not in NODES:
        raise ValueError(f"{where}: unknown element {tokens[0]}")
    return tokens[1:1 + NODES[kind]]


def collisions(text, name="netlist"):
    """[(cell, [names that differ only in case])] for every subcircuit of text."""
    found = []
    cell, nets = None, set()
    for number, line in enumerate(logical_lines(text), 1):
        stripped = line.strip()
        low = stripped.lower()
        where = f"{name}:{number}"
        if low.startswith(".subckt") or low.startswith("**.subckt"):
            parts = re.sub(r"\b\w+=\S+", "", stripped).split()
            cell, nets = parts[1], set(parts[2:])
            continue
        if low.startswith(".ends") or low.startswith("**.ends"):
            if cell is not None:
                groups = {}
                for net in nets:
                    groups.setdefault(net.lower(), set()).add(net)
                bad = sorted(sorted(g) for g in groups.values() if len(g) > 1)
                if bad:
                    found.append((cell, bad))
            cell = None
            continue
        if cell is None or not stripped or stripped[0] in "*.;$":
            continue
        nets.update(element_nodes(stripped, where))
    return found


def main(paths):
    if not paths:
        print("usage: netnames.py FILE...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            text = open(path).read()
            found = collisions(text, path)
        except (OSError, ValueError) as error:
            print(f"netnames: {error}", file=sys.stderr)
            return 2
        for cell, groups in found:
            for group in groups:
                print(f"netnames: {path}: cell {cell}: nets {' and '.join(group)} differ only in case "
                      "(one net to SPICE)")
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
