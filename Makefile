SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/mixer_core.mag
EXTRACTED := build/extracted/mixer_core_merged.spice
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
CONFIG := signoff/mixer.toml
CROSSINGS := signoff/crossings/mixer_crossings.toml
CROSSING_CORNERS := ss_cold_1v9,ss_cold_low_rc,ff_hot_1v7,ff_hot_high_rc,slown_fastp_hot,slown_fastp_cold,fastn_slowp_hot,fastn_slowp_cold
MODE ?= HI
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

hi_HI := 1
hi_LO := 0
HI_VALUE := $(hi_$(MODE))

.PHONY: help mode typ corners mc iq mc-iq if-dc-groups blocks noise noise-figure crossings recovery large-signal draw extract layout layout-png datasheet-png test pytest signoff venv model sweep clean

help:
	@echo "make typ MODE=HI|LO   whole mixer at typical (about 2 minutes of CPU)"
	@echo "make corners          whole mixer with its IF response at the CI corners, both ranges"
	@echo "make mc MODE=HI|LO    whole mixer over 20 fixed-seed mismatch samples at typical"
	@echo "make iq MODE=HI|LO    quadrature mixer at typical (about 2 minutes of CPU)"
	@echo "make mc-iq            quadrature mixer over 10 fixed-seed mismatch samples at typical, HI"
	@echo "make if-dc-groups     IF DC spread at the LO-off operating point from each group of devices alone (about 20 minutes of CPU)"
	@echo "make blocks           block benches at typical"
	@echo "make noise            noise bench at the CI corners, HI range (about 1 minute of CPU each)"
	@echo "make crossings        block benches and the whole mixer at the crossings (hours of CPU)"
	@echo "make recovery         LO start, MODE changes and power-up at the CI corners (hours of CPU)"
	@echo "make large-signal     whole mixer at 1 to 80 mV of RF at tt and ss_cold, HI (about 25 minutes of CPU)"
	@echo "make layout           draw mixer_core, DRC, LVS and its row, then the mixer at tt on the extracted core"
	@echo "make model            compile the Verilog-A model and run the model bench at typical"
	@echo "make sweep            model records at typical: gain against LO, compression, two tones, IM2, spurs"
	@echo "make test             measurement tests and signoff on every configuration (the CI command)"

venv: build/venv/installed

build/venv/installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

mode:
	@test -n "$(HI_VALUE)" || { echo "MODE must be HI or LO"; exit 2; }

typ: mode extract
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt --at hi=$(HI_VALUE) --samples 0 --out build/sim/typ_$(MODE)

corners: extract
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt,ss_cold,ff_hot,slown_fastp_hot,ff_hot_high_rc --at hi=0,1 --samples 0 --out build/sim/corners

mc: mode extract
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt --at hi=$(HI_VALUE) --samples 20 --out build/sim/mc_$(MODE)

iq: mode extract
	$(SIGNOFF) sim $(CONFIG) iq --corner tt --at hi=$(HI_VALUE) --samples 0 --out build/sim/iq_$(MODE)

mc-iq: extract
	$(SIGNOFF) sim $(CONFIG) iq --corner tt --at hi=1 --samples 10 --out build/sim/mc_iq

# Lab copies in build/if_dc_groups drop the mismatch of every device outside one group (see
# measure/if_dc_groups.py), and each group runs the same seeds at the LO-off operating point.
IF_DC_SAMPLES ?= 20
if-dc-groups: extract
	python3 measure/if_dc_groups.py prepare build/if_dc_groups
	@set -e; for group in $$(python3 measure/if_dc_groups.py groups); do \
		echo "group $$group"; \
		$(SIGNOFF) sim build/if_dc_groups/mixer.toml if_dc_op -D group=$$group --corner tt --at hi=1 \
			--samples $(IF_DC_SAMPLES) -j $(JOBS) --out build/if_dc_groups/runs/$$group > build/if_dc_groups/$$group.log; \
	done
	python3 measure/if_dc_groups.py table build/if_dc_groups/runs

blocks:
	-$(SIGNOFF) sim $(CONFIG) startup --corner tt --at ramp_us=1 --out build/sim/startup
	$(SIGNOFF) sim $(CONFIG) ota --corner tt --out build/sim/ota
	$(SIGNOFF) sim $(CONFIG) lo_driver --corner tt --out build/sim/lo_driver
	$(SIGNOFF) sim $(CONFIG) shm_core --corner tt --out build/sim/shm_core
	$(SIGNOFF) sim $(CONFIG) servo_loop --corner tt --at hi=0,1 --out build/sim/servo_loop

noise: extract
	$(SIGNOFF) sim $(CONFIG) noise --corner tt,ss_cold,ff_hot,slown_fastp_hot,ff_hot_high_rc --at hi=1 --samples 0 --out build/sim/noise

# after a whole signoff run of signoff/mixer.toml: noise figures from its if_noise and gain_hi rows
noise-figure:
	python3 measure/noise_figure.py build/signoff/mixer/spec/values.csv

# A sim run exits non-zero when a figure misses a row (the 1 us ramp misses the 1 ms ramp's row), so
# the record targets go on to their next bench and leave the verdict to the printed table.
crossings: extract
	-$(SIGNOFF) sim $(CROSSINGS) startup --corner $(CROSSING_CORNERS) --at ramp_us=1 --out build/sim/crossings/startup
	-$(SIGNOFF) sim $(CROSSINGS) ota lo_driver shm_core --corner $(CROSSING_CORNERS) --out build/sim/crossings/blocks
	-$(SIGNOFF) sim $(CROSSINGS) servo_loop mixer --corner $(CROSSING_CORNERS) --at hi=0,1 --samples 0 --out build/sim/crossings/mixer

$(LAYOUT): layout/mixer_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s build/layout/mixer_core.gds || { echo "draw: Magic wrote no layout, see build/layout/magic.log"; exit 1; }

draw: $(LAYOUT)

# signoff extracts one device per finger. The whole-mixer benches run the same netlist with each
# finger group as one instance (m and mult), which keeps every capacitance and cuts the CPU time
# by about three.
$(EXTRACTED): $(LAYOUT) layout/merge_fingers.py layout/mixer_core.spice $(wildcard circuits/*.spice)
	$(SIGNOFF) extract signoff/mixer_core.toml mixer_core
	python3 layout/merge_fingers.py build/extracted/mixer_core.spice $@

extract: $(EXTRACTED)

layout: extract
	$(SIGNOFF) run signoff/mixer_core.toml
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt --at hi=1 --samples 0 --out build/sim/layout_tt

# after a whole signoff run of signoff/mixer.toml
datasheet-png:
	python3 measure/datasheet_plots.py build/signoff/mixer/spec doc

layout-png: draw
	$(PYTHON_EXE) layout/render.py build/layout/mixer_core.gds doc/mixer_core_layout.png

RECOVERY_CORNERS := tt,ss_cold,ff_hot,slown_fastp_hot,ff_hot_high_rc
recovery: extract
	-$(SIGNOFF) sim $(CONFIG) recovery --corner $(RECOVERY_CORNERS) --at hi=0,1 --at rf_mv=0 -j $(JOBS) --out build/sim/recovery
	-$(SIGNOFF) sim $(CONFIG) powerup --corner $(RECOVERY_CORNERS) --at hi=0,1 -j $(JOBS) --out build/sim/powerup
	-$(SIGNOFF) sim $(CONFIG) recovery --corner ss_cold,ff_hot_high_rc --at hi=1 --at rf_mv=40 -j $(JOBS) --out build/sim/recovery_40mv

# The record goes on after a run that fails its drift check, and keeps that run without a gain.
JOBS ?= 3
LARGE_SIGNAL_CORNERS := tt,ss_cold
LARGE_SIGNAL_RUN := $(SIGNOFF) sim $(CONFIG) large_signal --corner $(LARGE_SIGNAL_CORNERS) --at rf_mv=1,10,20,40,80 --samples 0 -j $(JOBS) --out build/sim/large_signal
large-signal: venv extract
	-$(LARGE_SIGNAL_RUN)
	python3 measure/large_signal.py record build/sim/large_signal doc/large_signal.md $(LARGE_SIGNAL_CORNERS) "$(LARGE_SIGNAL_RUN)"

test: venv extract
	$(MAKE) pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# The model bench compiles model/shm_pair.va in its own run folder; make model also leaves a copy
# in build/model for other simulators.
model: venv extract
	mkdir -p build/model
	openvaf model/shm_pair.va -o build/model/shm_pair.osdi
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/sim/model_tt

# The compression record shows the transistors' points too once make large-signal has run.
sweep: model
	python3 measure/model_sweep.py build/sim/model_tt/spec/model/tt doc $(dir $(wildcard build/sim/large_signal/record.json))

clean:
	rm -rf build spec
