# ----------------------------------------------------------------------
# Makefile   bakquad build, benches and sign-off
# ----------------------------------------------------------------------
PYTHON  ?= python3
SPEED   ?= fast
CONFIG  := signoff/bakquad.toml
export TMPDIR ?= /tmp

speed_fast := 1
speed_slow := 0
speed      := $(speed_$(SPEED))

.PHONY: all clkctl benches tables typical balance noise headroom notch-check rules crossings flow test signoff record model fault-model datasheet layout layout-plot clean offset-sources offset-long

all: clkctl benches build/layout/integrator.gds build/extracted/integrator_merged.spice \
     build/layout/damped.gds build/extracted/damped_merged.spice \
     build/layout/bias.gds build/extracted/bias_merged.spice

# ----------------------------------------------------------------------
# Generated views
# ----------------------------------------------------------------------
build/clkctl/clkctl_synth.v: rtl/clkctl.sv scripts/synth_clkctl.tcl
	yosys -q -c scripts/synth_clkctl.tcl

build/clkctl/clkctl.sp: build/clkctl/clkctl_synth.v scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $@

build/clkctl/clkctl_cosim.sp: build/clkctl/clkctl_synth.v scripts/cosim_clkctl.py
	$(PYTHON) scripts/cosim_clkctl.py $< build/clkctl

clkctl: build/clkctl/clkctl.sp build/clkctl/clkctl_cosim.sp

build/benches/stability/integrator_phase1.sp: scripts/stability_deck.py circuits/integrator.sp circuits/damped.sp bakquad/capacitors.py \
                                              circuits/damped_wires.sp
	$(PYTHON) scripts/stability_deck.py build/benches/stability

benches: build/benches/stability/integrator_phase1.sp

# Drawn integrator, with the kit's PCells run in KLayout's Python
build/layout/integrator.gds: layout/integrator.py layout/pcells.py
	$(PYTHON) layout/integrator.py $@

# Magic's extraction of the drawn integrator with each multi-finger
# transistor merged back into one device, for the whole-filter benches
build/extracted/integrator_merged.spice: build/layout/integrator.gds scripts/merge_fingers.py circuits/integrator.sp
	signoff extract signoff/integrator.toml integrator
	$(PYTHON) scripts/merge_fingers.py build/extracted/integrator.spice $@

# Drawn damped integrator, on the integrator's kit cells, rows and array
build/layout/damped.gds: layout/damped.py layout/integrator.py layout/pcells.py bakquad/capacitors.py
	$(PYTHON) layout/damped.py $@

build/extracted/damped_merged.spice: build/layout/damped.gds scripts/merge_fingers.py circuits/damped.sp
	signoff extract signoff/damped.toml damped
	$(PYTHON) scripts/merge_fingers.py build/extracted/damped.spice $@

# Drawn bias generator and its extraction
build/layout/bias.gds: layout/bias.py layout/integrator.py layout/pcells.py
	$(PYTHON) layout/bias.py $@

build/extracted/bias_merged.spice: build/layout/bias.gds scripts/merge_fingers.py circuits/bias.sp
	signoff extract signoff/bias.toml bias
	$(PYTHON) scripts/merge_fingers.py build/extracted/bias.spice $@

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
tables:
	$(PYTHON) tables/sweep.py --out build/tables

# The supply bench runs without --at: each supply row names its own speed,
# and a forced speed would judge the other speed's row at this one.
typical: all
	@test -n "$(speed)" || { echo "SPEED is fast or slow"; exit 2; }
	signoff sim $(CONFIG) notch --corner tt --at speed=$(speed) --out build/typical-$(SPEED)/notch
	signoff sim $(CONFIG) supply --corner tt --out build/typical-$(SPEED)/supply

# output offset per volt of OTA1 offset at the drawn CA, every corner and speed
balance: all
	signoff sim $(CONFIG) balance --corner tt,slow_cold,fast_hot --at speed=0,1 --samples 0 --out build/balance

# passband output noise estimate, every corner and speed
noise: all
	signoff sim $(CONFIG) noise --corner tt,slow_cold,fast_hot --at speed=0,1 --samples 0 -j 2 --out build/noise

# full-scale tones at slow_cold (1.14 V) and fast_hot, where the OTA's
# window is narrowest, both OTA outputs, outside CI
headroom: all
	signoff sim $(CONFIG) headroom --corner slow_cold,fast_hot --at speed=0,1 --at ratio=91,106 -j 4 --out build/headroom

# a tone at the notch that the notch bench reports, tt, outside CI
notch-check: all
	signoff sim $(CONFIG) notch_check --corner tt --at speed=0,1 --samples 0 -j 2 --out build/notch-check

# shortest block benches at the corner crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# LU.b and wide-metal spacing on the drawn cells, beside the kit's DRC
rules: build/layout/integrator.gds build/layout/damped.gds build/layout/bias.gds
	@mkdir -p build/rules
	@status=0; for cell in integrator damped bias; do \
	  $(PYTHON) scripts/rules.py build/layout/$$cell.gds $$cell > build/rules/$$cell.txt || status=1; \
	  cat build/rules/$$cell.txt; done; exit $$status

# clock controller through ORFS, then its slack at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# whole-filter offset with the mismatch off at the specified sources, with
# vin driven directly and with agnd through 10 ohm, outside CI
OFFSET_RUN := signoff sim $(CONFIG) model --samples 0 --corner tt,slow_cold,fast_hot --at speed=0,1 -j 4
offset-sources: all
	$(OFFSET_RUN) --out build/offset-sources/specified
	$(OFFSET_RUN) --at source_ohm=0 --out build/offset-sources/vin_0_ohm
	$(OFFSET_RUN) --at agnd_ohm=10 --out build/offset-sources/agnd_10_ohm

# short offset run against a 400-period run of the same deck, one case at
# each speed, outside CI
offset-long: all
	signoff sim $(CONFIG) model_long --corner tt --at speed=1 --at periods=400 --samples 0 --out build/offset-long/tt
	signoff sim $(CONFIG) model_long --corner fast_hot --at speed=0 --at periods=400 --samples 0 --out build/offset-long/fast_hot

# datasheet record and plots from the last runs in build/signoff, with
# those of make offset-sources where they exist
record:
	$(PYTHON) scripts/signoff_record.py build/signoff/bakquad build/signoff/integrator \
	  --offset-sources $(wildcard build/offset-sources/*)
	$(PYTHON) scripts/datasheet_plots.py doc/datasheet/signoff_record.json --out doc/datasheet

# DRC, LVS, extraction and the extracted stability bench
layout: build/layout/integrator.gds build/layout/damped.gds build/layout/bias.gds
	signoff run signoff/integrator.toml
	signoff run signoff/damped.toml
	signoff run signoff/bias.toml

layout-plot: build/layout/integrator.gds build/layout/damped.gds build/layout/bias.gds
	$(PYTHON) layout/plot.py build/layout/integrator.gds doc/integrator_layout.png
	$(PYTHON) layout/plot.py build/layout/damped.gds doc/damped_layout.png
	$(PYTHON) layout/plot.py build/layout/bias.gds doc/bias_layout.png

# block benches and the product model at the three corners for one
# speed, mismatch off; no whole-filter run and no cached parameters
model: all
	@test -n "$(speed)" || { echo "SPEED is fast or slow"; exit 2; }
	signoff sim $(CONFIG) model_blocks --corner tt,slow_cold,fast_hot --at speed=$(speed) --samples 0 -j 3 --out build/model-$(SPEED)
	$(PYTHON) scripts/model_report.py build/model-$(SPEED) --speed $(speed)

# model figures that the Miller fault moves, outside CI (a fault reruns
# its row at every corner, speed and sample)
fault-model:
	bash scripts/fault_model.sh tests/faults/miller_halved.patch 1

# datasheet from the committed sign-off record and the model
datasheet:
	$(PYTHON) scripts/datasheet_plots.py doc/datasheet/signoff_record.json --out doc/datasheet
	$(PYTHON) scripts/datasheet.py doc/datasheet/signoff_record.json --out doc/datasheet.rst

clean:
	rm -rf build
