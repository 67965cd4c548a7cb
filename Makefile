# ambrez: builds everything that the benches and signoff read, from source, into build/.
#   make            netlists of the xschem leaf cells, and the calibration logic for d_cosim
#   make test       the project's own tests (pytest)
#   make sine       the main job: the whole modulator converting a -3 dBFS sine at tt
SHELL := /bin/bash
PYTHON ?= python3

SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: all netlists logic test sine clean
all: netlists logic

# Each part's own rules: mk/logic.mk builds the calibration logic (target logic).
include $(wildcard mk/*.mk)

netlists: $(NETLISTS)

# xschem writes the top cell's .subckt line as a comment; signoff and the decks read it as it is.
# Every schematic may hold others, so each netlist depends on all of them.
build/xschem/%.spice: xschem/%.sch $(SCH) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschemrc -o ../build/xschem -N $*.spice $*.sch > ../build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no netlist of $*; see build/xschem/$*.log"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
