# ============================================================================
#  Makefile      build, tests and sign-off of liftone
# ============================================================================

SIGNOFF_CONFIG := signoff/liftone.toml

.PHONY: all test signoff chain clean layout layout-pictures

all: rtl layout

include rtl/Makefile.inc

# ----------------------------------------------------------------------------
#  Layout of the drawn cells
# ----------------------------------------------------------------------------
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := bootsw integ integ_out

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic exits with 0 after a script error, so the rule checks for the GDS.
build/layout/%.gds: layout/%.tcl layout/bootsw.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -f $@ || { tail -5 build/layout/$*.log; exit 1; }

# Committed pictures in doc/, remade by hand after a layout change
layout-pictures: build/layout/integ.gds build/layout/integ_out.gds
	$(PYTHON_EXE) layout/plot.py build/layout/integ.gds doc/integ_layout.png \
	    build/layout/integ_out.gds doc/integ_out_layout.png

# ----------------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------------
test: all
	tclsh tests/run.tcl

signoff: all
	signoff run $(SIGNOFF_CONFIG)

# One chain run at the typical corner, without the mismatch samples
chain: all
	signoff sim $(SIGNOFF_CONFIG) chain --corner tt --samples 0

clean:
	rm -rf build
