# doc/sch_*.png, the redrawn leaf cells' schematics for the datasheet: xschem draws each sheet under
# a virtual display (xvfb-run, Debian's xvfb), mk/sch_png.py trims it. Not part of `make all`.
SCH_PNG := ota_fc cmfb_sc comp_sa sw_boot
.PHONY: sch-png
sch-png:
	@mkdir -p build/sch_png
	for c in $(SCH_PNG); do \
	  (cd xschem && PNG_OUT=../build/sch_png/$$c.png PNG_W=2000 PNG_H=1050 xvfb-run -a -s "-screen 0 3000x2000x24" \
	    xschem --rcfile xschemrc --script png.tcl $$c.sch > ../build/sch_png/$$c.log 2>&1) && \
	  $(PYTHON) mk/sch_png.py build/sch_png/$$c.png doc/sch_$$c.png || exit 1; \
	done
