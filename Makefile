# ============================================================================
#  Makefile      build, tests and sign-off of liftone
# ============================================================================

SIGNOFF_CONFIG := signoff/liftone.toml

.PHONY: all test signoff chain mismatch crossings spectrum noise plots dr8 clean layout layout-pictures

all: rtl layout

include rtl/Makefile.inc
include flow/Makefile.inc

# ----------------------------------------------------------------------------
#  Layout of the drawn cells
# ----------------------------------------------------------------------------
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := bootsw integ integ_out

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic exits with 0 after a script error, so the rule checks for the GDS.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/bootsw.tcl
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

# ----------------------------------------------------------------------------
#  Recorded sweeps, outside CI
# ----------------------------------------------------------------------------
# 60 mismatch samples of the chain at tt, summarised in doc/mismatch.rst.
# A sample that misses a row is recorded there, and bench/mismatch.tcl fails
# on a sample whose amplitude or HD2 is missing or unreadable.
MISMATCH_SAMPLES := 60
MISMATCH_NETLIST := schematic and extracted-core
CORES            := $(shell nproc)

mismatch: all
	signoff sim $(SIGNOFF_CONFIG) chain --corner tt --samples $(MISMATCH_SAMPLES) \
	    -j $(CORES) --out build/mismatch > build/mismatch.log 2>&1 || true
	cat build/mismatch.log
	tclsh bench/mismatch.tcl build/mismatch/spec/chain \
	    "make mismatch ($(MISMATCH_SAMPLES) samples)" "$(MISMATCH_NETLIST)" \
	    doc/mismatch.rst $(SIGNOFF_CONFIG) signoff/liftone.limits.toml

# Block benches and the chain at the five crossings in use, and the chain
# alone at every crossing of the trim grid (names starting with grid_), one
# signoff sim a corner and one core a run.
CROSSINGS_CONFIG  := bench/crossings.toml
CROSSINGS_ALL     := $(shell awk '/^\[\[/ {corner = ($$1 == "[[corner]]")} \
                         corner && $$1 == "name" {gsub(/"/, "", $$3); print $$3}' $(CROSSINGS_CONFIG))
CROSSINGS         := $(filter-out grid_%,$(CROSSINGS_ALL))
CROSSINGS_GRID    := $(filter grid_%,$(CROSSINGS_ALL))
CROSSINGS_BENCHES := stage cmfb master loop startup clk_watch lock_window chain
CROSSINGS_COMMIT   = $(shell git describe --always --dirty)

crossings: all
	$(MAKE) -j $(CORES) $(CROSSINGS:%=build/crossings/%.log) $(CROSSINGS_GRID:%=build/crossings/%.log)
	tclsh bench/crossings.tcl build/crossings "make crossings on commit $(CROSSINGS_COMMIT)" \
	    doc/crossings.rst $(CROSSINGS) -- $(CROSSINGS_GRID)

# signoff sim exits 1 when a row misses, which a crossing is run to record.
# bench/crossings.tcl fails on a bench that printed an error or no figure.
build/crossings/%.log:
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS_CONFIG) $(if $(filter grid_%,$*),chain,$(CROSSINGS_BENCHES)) \
	    --corner $* --samples 0 -j 1 --out build/crossings/$* > $@.part 2>&1 || true
	mv $@.part $@

# Output noise of stages 2 to 7, a .noise estimate at the operating point
noise: all
	signoff sim $(CROSSINGS_CONFIG) noise --corner tt --samples 0 --out build/noise

# Datasheet plots in doc/, from a sign-off run (make signoff) and the
# model's spectrum (make spectrum), remade by hand after either changes
SIGNOFF_OUT    := build/signoff/liftone
SPECTRUM_TABLE := build/spectrum.dat

plots:
	tclsh bench/plots.tcl $(SIGNOFF_OUT) $(SPECTRUM_TABLE) build/plots
	cp build/plots/wakeup.png build/plots/amplitude.png build/plots/spectrum.png doc/
# Model spectrum at tt, 1,000 periods, parameters from the block runs at tt.
# The run prints no hd3_error_db, so signoff exits non-zero by design, and
# model/spectrum.tcl fails on a missing or truncated dump.
SPECTRUM_PERIODS := 1000

spectrum: all
	rm -rf build/spectrum
	LIFTONE_MODEL_ONLY=1 LIFTONE_MODEL_PERIODS=$(SPECTRUM_PERIODS) \
	LIFTONE_MODEL_STOP_NS=$$(( 3500 + 100 * $(SPECTRUM_PERIODS) )) \
	    signoff sim $(SIGNOFF_CONFIG) model --corner tt --samples 0 \
	    --out build/spectrum > build/spectrum.log 2>&1 || true
	tclsh model/spectrum.tcl build/spectrum/spec/model/tt/model_dump.txt \
	    "make spectrum" doc/spectrum.rst build/spectrum.dat

# Chain with the input clock stopped after tone_valid and with ibias open,
# one signoff sim per variant and corner, summarised in doc/dr8.rst.
# bench/dr8.tcl fails on a run that did not finish or printed an unreadable
# figure, and records a missed limit in the document.
DR8_CONFIG   := bench/dr8.toml
DR8_CORNERS  := tt
DR8_VARIANTS := clock_stop no_bias
DR8_NETLIST  := schematic with integ and integ_out extracted
DR8_COMMIT    = $(shell git describe --always --dirty)

dr8: $(foreach corner,$(DR8_CORNERS),$(DR8_VARIANTS:%=build/dr8/%_$(corner).log))
	tclsh bench/dr8.tcl build/dr8 "make dr8" "$(DR8_COMMIT)" "$(DR8_NETLIST)" \
	    doc/dr8.rst $(DR8_CORNERS)

# signoff sim exits 1 when a row misses, which these runs record.
build/dr8/clock_stop_%.log: all
	@mkdir -p build/dr8
	signoff sim $(DR8_CONFIG) chain_clock_stop --corner $* --samples 0 \
	    --out build/dr8/clock_stop_$* > $@.part 2>&1 || true
	mv $@.part $@

build/dr8/no_bias_%.log: all
	@mkdir -p build/dr8
	signoff sim $(DR8_CONFIG) chain_no_bias --corner $* --samples 0 \
	    --out build/dr8/no_bias_$* > $@.part 2>&1 || true
	mv $@.part $@

clean:
	rm -rf build
