# ============================================================================
#  Makefile      build, tests and sign-off of liftone
# ============================================================================

SIGNOFF_CONFIG := signoff/liftone.toml

.PHONY: all test signoff chain clean

all: rtl

include rtl/Makefile.inc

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
