# Converter layout: GDS from the Magic script, and its picture

MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_BUILD ?= build/layout

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/namtick_converter.gds

# Magic carries on after a Tcl error and writes the GDS only at the end of the script, so a
# missing GDS is the failure.
$(LAYOUT_BUILD)/namtick_converter.gds: layout/namtick_converter.tcl
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	LAYOUT_OUT=$(LAYOUT_BUILD) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
		< /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	@if grep -q "^Error" $(LAYOUT_BUILD)/magic.log || ! test -s $@; then \
		grep -B2 -A2 "^Error" $(LAYOUT_BUILD)/magic.log; rm -f $@; exit 1; fi
	@grep "^namtick_converter:" $(LAYOUT_BUILD)/magic.log

layout-png: doc/plots/layout.png

doc/plots/layout.png: $(LAYOUT_BUILD)/namtick_converter.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
