# ambrez: builds everything that the benches and signoff read, from source, into build/.
#   make            netlists of the xschem leaf cells, the calibration logic for d_cosim, the
#                   drawn first integrator (mk/layout.mk) and the real-number model (mk/model.mk)
#   make test       the project's own tests (pytest)
#   make sine       the main job: the whole modulator converting a -3 dBFS sine at tt
SHELL := /bin/bash
PYTHON ?= python3

SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: all netlists logic test sine clean
all: netlists logic layout model

# Each part's own rules: mk/logic.mk builds the calibration logic (target logic).
include $(wildcard mk/*.mk)

# SPICE names are case-insensitive: the build fails on two net names of a cell that differ only in
# case (design review FC-3), in the xschem netlists and the hand-written levels alike.
netlists: $(NETLISTS)
	$(PYTHON) mk/netnames.py $(NETLISTS) $(wildcard spice/*.spice)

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

# Runs too long for CI, each recorded in doc/ with the run that made it (design review FC-1, FC-2, DR-2).
#   make numerics         the step-halving proof of the long decks' settings (benches/numerics.py)
#   make sine-slow-cold   the sine bench once at slow_cold
#   make sine-long        the sine bench at tt over 2048 samples (bin and phase: meas/tone.py)
#   make crossings        each block's shortest bench at the crossings (benches/crossings.py)
#   make powerup          the whole modulator powered up with mismatch (benches/powerup.toml)
.PHONY: numerics sine-slow-cold sine-long crossings powerup
# the long record's tone, chosen by `python3 -m meas.tone 2048 2` before any transistor run of it
LONG_BIN := 7
LONG_PHASE := 0.392699
# the step-halving proof at each corner of NUMERICS_CORNERS, one corner after the other (S and S
# halved side by side), over NUMERICS_SAMPLES samples after reset: at least 80, 40 clock cycles
# (design review FC-1, FC-13); NUMERICS_SETS names benches/numerics.py's settings, and the run
# folders are NUMERICS_OUT/numerics_CORNER
NUMERICS_CORNERS ?= tt fast_cold
NUMERICS_SETS ?= gear1bq14
NUMERICS_SAMPLES ?= 84
NUMERICS_OUT ?= build
numerics: all
	for corner in $(NUMERICS_CORNERS); do \
	    NUMERICS_SETS="$(NUMERICS_SETS)" NUMERICS_SAMPLES=$(NUMERICS_SAMPLES) \
	    signoff sim benches/numerics.toml numerics --corner $$corner --out $(NUMERICS_OUT)/numerics_$$corner \
	    || exit 1; \
	done

powerup: all
	signoff sim benches/powerup.toml powerup --corner tt

crossings: all
	$(PYTHON) benches/crossings.py

sine-slow-cold: all
	signoff sim signoff/ambrez.toml sine --corner slow_cold --out build/sine_slow_cold

sine-long: all
	@mkdir -p build/long
	sed -e 's/^\.param tone_bin=[0-9]* tone_phase=[0-9.]* record=[0-9]*/.param tone_bin=$(LONG_BIN) tone_phase=$(LONG_PHASE) record=2048/' \
	    -e 's|^\.include \(.*\.inc\)$$|.include $(CURDIR)/benches/\1|' benches/sine.sp > build/long/sine_long.sp
	signoff sim benches/sine_long.toml sine --corner tt
