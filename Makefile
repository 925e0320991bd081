PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_hot
comma := ,
space := $(empty) $(empty)

.PHONY: build test run signoff startup layout-png clean

build: build/gds/marxo_ana.gds

build/gds/marxo_ana.gds: layout/marxo_ana.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/marxo_ana.py

layout-png: build/gds/marxo_ana.gds
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r layout/plot_layout.py

test:
	$(PYTHON) -m pytest -q tests

run:
	signoff sim signoff/marxo.toml osc rn --corner $(CORNER) --samples 0 --out build/run
	$(PYTHON) measure/plot_start.py build/run/spec/osc/$(CORNER) build/run/osc_start.png
	@echo "start of XG and CLKRAW: build/run/osc_start.png"

signoff:
	signoff run signoff/marxo.toml

# Long start-up from 1 nA at every corner; not in CI. The table records failures too.
startup:
	-signoff sim signoff/marxo.toml startup --corner $(subst $(space),$(comma),$(CORNERS)) -j 4 --out build/startup
	mkdir -p runs
	$(PYTHON) measure/startup_table.py build/startup/spec/startup $(CORNERS) > runs/startup.txt
	cat runs/startup.txt

clean:
	rm -rf build
