LAYOUT_BUILD := build/layout
LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/codra_array.gds

# Magic stops at the first Tcl error without a failing exit code, so the GDS
# is removed first and its absence is the error.
$(LAYOUT_BUILD)/codra_array.gds: layout/codra_array.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) $(CURDIR)/layout/codra_array.tcl \
	  < /dev/null > magic.log 2>&1 || true
	@test -s $@ || { cat $(LAYOUT_BUILD)/magic.log; echo "layout: Magic wrote no $@" >&2; exit 1; }

layout-png: $(LAYOUT_BUILD)/codra_array.gds layout/plot_layout.py
	@mkdir -p doc/img
	$(PYTHON_EXE) layout/plot_layout.py $< doc/img/codra_array_layout.png
