SIGNOFF ?= signoff
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
CONFIG := signoff/mixer.toml
MODE ?= HI
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

hi_HI := 1
hi_LO := 0
HI_VALUE := $(hi_$(MODE))

recovery:
	$(SIGNOFF) sim $(CONFIG) recovery powerup --corner ss_cold,ff_hot --at hi=0,1 --out build/sim/recovery

.PHONY: typ corners mc blocks recovery test pytest signoff venv layout model sweep clean

venv: build/venv/bin/python3

build/venv/bin/python3: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt

typ:
	@test -n "$(HI_VALUE)" || { echo "MODE must be HI or LO"; exit 2; }
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt --at hi=$(HI_VALUE) --samples 0 --out build/sim/typ_$(MODE)

corners:
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt,ss_cold,ff_hot --at hi=0,1 --samples 0 --out build/sim/corners

mc:
	$(SIGNOFF) sim $(CONFIG) mixer --corner tt --at hi=1 --samples 20 --out build/sim/mc

blocks:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --at ramp_us=1 --out build/sim/startup
	$(SIGNOFF) sim $(CONFIG) ota --corner tt --out build/sim/ota
	$(SIGNOFF) sim $(CONFIG) lo_driver --corner tt --out build/sim/lo_driver
	$(SIGNOFF) sim $(CONFIG) shm_core --corner tt --out build/sim/shm_core
	$(SIGNOFF) sim $(CONFIG) servo_loop --corner tt --at hi=0,1 --out build/sim/servo_loop

test: venv
	$(MAKE) pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

layout model sweep:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build spec
