#!/usr/bin/env python3
"""mosfets: how many MOSFETs the simulator evaluates in the whole modulator (design review FC-12,
CR-1; the plan's device budget of at most 800, aim 700).

A command bench with no corner (a count of the netlist, which no corner changes). It reads the
netlist that signoff simulates: $SIGNOFF_NETLIST (the leaf cells as signoff serves them, with the
kit's standard cells that they use) and the hand-written levels above them that every
whole-modulator deck includes (spice/ambrez.spice and what it includes), with the kit's standard
cells for those levels. From the top cell `ambrez` it walks every instance down to the kit's
devices and counts each MOSFET instance once: an instance with m=N is one device that the
simulator evaluates (its fingers share one evaluation), so it counts once; the count with every
m expanded is printed beside it as a note.

Prints mosfets (the instances, the row's figure), mosfets_m (with m expanded), and a note a block
(the top cell's instances by their cell). Fails, saying why, when a cell that an instance names is
defined nowhere (so every block must be there as transistors), when a subcircuit is entered
recursively, or when the top cell is missing.
"""
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "ambrez"
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# the kit's MOSFET models (sky130_fd_pr__nfet_01v8, __pfet_01v8_hvt, __nfet_g5v0d10v5, ...)
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
# other kit devices (capacitors, resistors, diodes): leaves that are no MOSFET
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$", re.I)


class CountError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped; xschem's commented
    '**.subckt' header of a cell counts as its .subckt line."""
    text = re.sub(r"^\*\*\.(subckt|ends)", r".\1", text, flags=re.M | re.I)
    text = re.sub(r"^\*\+", "+", text, flags=re.M)
    out = []
    for raw in text.splitlines():
        s = raw.split("$")[0].strip() if not raw.lstrip().startswith("*") else ""
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                raise CountError(f"a continuation line with nothing before it: {raw.strip()[:60]}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckts(text):
    """{name (lower case): [element lines]} of every .subckt in the text; a later definition of a
    name replaces an earlier one, as in ngspice."""
    found, name, body = {}, None, []
    for ln in logical_lines(text):
        f = ln.split()
        key = f[0].lower()
        if key == ".subckt":
            if name is not None:
                raise CountError(f".subckt {f[1]} inside .subckt {name}: nested definitions are not read")
            if len(f) < 2:
                raise CountError("a .subckt line with no name")
            name, body = f[1].lower(), []
        elif key == ".ends":
            if name is None:
                raise CountError(".ends with no .subckt before it")
            found[name] = body
            name = None
        elif name is not None:
            body.append(ln)
    if name is not None:
        raise CountError(f".subckt {name} has no .ends")
    return found


def instance_cell(line):
    """The cell an X instance names: its last token that is not a parameter (name=value)."""
    words = [w for w in re.sub(r"\{[^}]*\}|'[^']*'", "0", line).split() if "=" not in w]
    if len(words) < 2:
        raise CountError(f"an instance with no cell: {line[:60]}")
    return words[-1]


def multiplier(line):
    found = re.search(r"(?i)\bm\s*=\s*(\d+)", line)
    return int(found.group(1)) if found else 1


def count(cells, name, stack=()):
    """(instances, with m expanded) of MOSFETs below subcircuit `name`."""
    if name in stack:
        raise CountError("subcircuit %s instantiates itself through %s" % (name, " -> ".join(stack)))
    if name not in cells:
        raise CountError(f"cell {name} is defined nowhere in the netlist that signoff simulates")
    inst = expanded = 0
    for ln in cells[name]:
        first = ln[0].lower()
        if first == "m":
            raise CountError(f"{name}: a bare M device ({ln.split()[0]}): the kit's MOSFETs are subcircuits")
        if first != "x":
            continue
        cell = instance_cell(ln)
        if MOSFET.match(cell):
            inst += 1
            expanded += multiplier(ln)
        elif KIT_DEVICE.match(cell):
            continue
        else:
            i, e = count(cells, cell.lower(), stack + (name,))
            inst += i
            expanded += e * multiplier(ln)
    return inst, expanded


def netlist_texts(netlist, pdk_root):
    """The texts that make the simulated netlist: signoff's leaf cells, the kit's standard cells,
    and the hand-written levels (spice/ambrez.spice and the files it includes)."""
    texts = [Path(netlist).read_text(errors="replace")]
    if pdk_root:
        stdcells = Path(pdk_root) / STDCELLS
        if not stdcells.is_file():
            raise CountError(f"{stdcells} is missing")
        # the kit's cells first: signoff's served copies and the project's levels override them
        texts.insert(0, stdcells.read_text(errors="replace"))
    top = ROOT / "spice" / "ambrez.spice"
    levels, todo = [], [top]
    while todo:
        path = todo.pop()
        if not path.is_file():
            raise CountError(f"{path} is missing")
        text = path.read_text(errors="replace")
        levels.append(text)
        for inc in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)", text):
            todo.append((path.parent / inc).resolve())
    return texts + levels


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise CountError("$SIGNOFF_NETLIST is not set (run through signoff)")
    cells = {}
    for text in netlist_texts(netlist, os.environ.get("PDK_ROOT")):
        cells.update(subckts(text))
    inst, expanded = count(cells, TOP)
    blocks = Counter()
    for ln in cells[TOP]:
        if ln[0].lower() == "x":
            cell = instance_cell(ln).lower()
            if not KIT_DEVICE.match(cell):
                blocks[cell] += count(cells, cell)[0]
    for cell, n in sorted(blocks.items(), key=lambda kv: -kv[1]):
        print(f"note: {cell}: {n} MOSFET instances")
    print(f"note: each instance with m=N counts once (one evaluation); {expanded} with every m expanded")
    print(f"mosfets = {inst}")
    print(f"mosfets_m = {expanded}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CountError, OSError) as error:
        print(f"error: mosfets.py: {error}", file=sys.stderr)
        sys.exit(1)
