# The drawn first integrator (layout/int1.tcl; architecture section 8), built by
# `make all` (signoff/int1.toml and signoff/ambrez.toml read it); run from the project's root.
#   make layout   build/layout/int1.gds, drawn by Magic from the kit's devices, and
#                 build/layout/int1_lvs.spice, int1's netlist without its estimated wire loads
#                 (the cw* ideal capacitors, which LVS cannot match)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/int1.gds build/layout/int1_lvs.spice

build/layout/int1.gds: layout/int1.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/int1.tcl > int1.log 2>&1
	@test -s $@ || { echo "magic wrote no int1.gds; see build/layout/int1.log"; exit 1; }

build/layout/int1_lvs.spice: build/xschem/int1.spice
	@mkdir -p build/layout
	grep -vi '^cw' $< > $@

# doc/int1_layout.png, the drawn int1 for the docs (KLayout's Python module); only after the layout
# passes DRC and LVS (signoff run signoff/int1.toml --only drc,lvs,pex)
.PHONY: layout-png
layout-png: build/layout/int1.gds
	$(PYTHON_EXE) layout/png.py build/layout/int1.gds doc/int1_layout.png
