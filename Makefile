# ==============================================================================
# Makefile    build, simulate and sign off the channel
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/coilsense.toml
RTL     := rtl/sequencer.sv
VVP     := build/rtl/sequencer_clock.vvp
BENCH   := benches/models/sequencer_clock.sv

.PHONY: all rtl synth layout merged test measure signoff channel ripple-field crossed pending clean

all: rtl synth layout merged

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: $(VVP)

# the sequencer as the benches load it, with its bench clock and reset
$(VVP): $(RTL) $(BENCH)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sequencer_clock -o $@ $(RTL) $(BENCH)

# synthesis check of the sequencer, generic cells
synth: build/rtl/sequencer_synth.json

build/rtl/sequencer_synth.json: $(RTL)
	@mkdir -p $(dir $@)
	yosys -q -p "read_slang $(RTL); synth -top sequencer; check -assert; write_json $@"

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS          := build/layout/coil_gm.gds
MERGED       := build/merged/coil_gm.spice

layout: $(GDS)

# the drawn coil_gm and its picture layout/coil_gm.png
$(GDS): layout/coil_gm.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/coil_gm.py

merged: $(MERGED)

# coil_gm as the channel benches simulate it, from Magic's extraction
$(MERGED): $(GDS) layout/coil_gm_merge.py circuits/coil_gm.spice signoff/coil_gm.toml
	signoff extract signoff/coil_gm.toml coil_gm
	$(PYTHON) layout/coil_gm_merge.py build/extracted/coil_gm.spice $@

# ------------------------------------------------------------------------------
# Verification
# ------------------------------------------------------------------------------

test: measure signoff

measure:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/coil_gm.toml

# the whole channel spinning at typical
channel: all
	signoff sim $(CONFIG) channel --corner tt

# the channel leaving reset with 5 mT present, held to the ripple limit
ripple-field: all
	signoff sim $(CONFIG) channel --corner tt --at field_mt=5

# block benches at the crossed corners, outside sign-off
crossed: all
	signoff sim benches/crossed.toml servo stab_ccia stab_inverting stab_integrator stab_combiner stab_servo trim startup

pending:
	@cat signoff/pending

clean:
	rm -rf build
