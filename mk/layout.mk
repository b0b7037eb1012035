MAGIC ?= magic
PYTHON_EXE ?= python3

LAYOUT_BUILD := build/layout
LAYOUT_MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := cells/ameread_core.sp cells/ameread_ctrl.sp cells/ameread_tref.sp cells/ameread_sense.sp

.PHONY: layout picture
layout: $(LAYOUT_BUILD)/ameread_core.gds

# magic ends with status 0 after a Tcl error, so the drawn GDS must exist
$(LAYOUT_BUILD)/ameread_core_drawn.gds: layout/ameread_core.tcl $(LAYOUT_CELLS)
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	cd $(LAYOUT_BUILD) && CORE_GDS=ameread_core_drawn.gds $(MAGIC) -dnull -noconsole \
		-rcfile $(LAYOUT_MAGICRC) $(CURDIR)/layout/ameread_core.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -5 magic.log; exit 1; }
	@test -s $@ || { tail -5 $(LAYOUT_BUILD)/magic.log; echo "error: magic wrote no $@"; exit 1; }

$(LAYOUT_BUILD)/ameread_core.gds: $(LAYOUT_BUILD)/ameread_core_drawn.gds layout/rhigh_marks.py
	$(PYTHON_EXE) layout/rhigh_marks.py $< $@

picture: $(LAYOUT_BUILD)/ameread_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< doc/ameread_core.png
