"""Tests of benches/mosfets.py, the device budget's count (design review FC-12): a netlist of known
count, instances with m counted once and expanded beside it, a cell defined nowhere and a cell
that instantiates itself, which must fail."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("mosfets", ROOT / "benches" / "mosfets.py")
mosfets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mosfets)


def cells_of(name):
    return mosfets.subckts((CASES / name).read_text())


def test_known_count_instances_and_expanded():
    assert mosfets.count(cells_of("mosfets_known.spice"), "ambrez") == (8, 16)


def test_block_counts():
    cells = cells_of("mosfets_known.spice")
    assert mosfets.count(cells, "blk") == (2, 5)
    assert mosfets.count(cells, "inv") == (2, 2)


def test_cell_defined_nowhere_fails():
    with pytest.raises(mosfets.CountError, match="cell comp_sa is defined nowhere"):
        mosfets.count(cells_of("mosfets_missing.spice"), "ambrez")


def test_recursive_cell_fails():
    with pytest.raises(mosfets.CountError, match="instantiates itself"):
        mosfets.count(cells_of("mosfets_recursive.spice"), "ambrez")


def test_missing_top_fails():
    with pytest.raises(mosfets.CountError, match="cell ambrez is defined nowhere"):
        mosfets.count({}, "ambrez")


def test_unterminated_subckt_fails():
    with pytest.raises(mosfets.CountError, match="has no .ends"):
        mosfets.subckts(".subckt a x\nx1 x x x x sky130_fd_pr__nfet_01v8\n")
