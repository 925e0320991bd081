PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_hot
comma := ,
space := $(empty) $(empty)

.PHONY: build test run signoff startup crossings layout-png ctl-png startup-png clean

build: build/gds/marxo_ana.gds build/extracted/marxo_ana_merged.spice build/marxo_amp.osdi build/marxo_ctl_osc.vvp \
	build/marxo_ctl.spice

# The kit's PCell library writes its preprocessed modules under TMPDIR, which builds running side by side
# (signoff's fault copies) must not share.
build/gds/marxo_ana.gds: layout/marxo_ana.py
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/marxo_ana.py

# Magic's extraction (capacitance only), as signoff makes it, then one instance for each set of parallel fingers:
# signoff/marxo.toml simulates the merged netlist, signoff/marxo_ana.toml Magic's own.
build/extracted/marxo_ana.spice: build/gds/marxo_ana.gds $(wildcard cells/*.sp) signoff/marxo_ana.toml
	signoff extract signoff/marxo_ana.toml marxo_ana

build/extracted/marxo_ana_merged.spice: build/extracted/marxo_ana.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# The sustaining amplifier's Verilog-A model, loaded by the model bench's decks
build/marxo_amp.osdi: model/marxo_amp.va
	mkdir -p build
	openvaf $< -o $@

# marxo_ctl for osc's d_cosim, with a short count so that CLKOK rises inside osc's measured window
OSC_EDGES := 256
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CTL_SOURCES := benches/model/marxo_ctl_cosim.sv rtl/marxo_ctl.sv

build/marxo_ctl_osc.vvp: $(CTL_SOURCES) Makefile
	mkdir -p build
	iverilog -g2012 -s marxo_ctl_cosim -P marxo_ctl_cosim.EDGES=$(OSC_EDGES) -o $@ $(CTL_SOURCES) \
		$(STDCELL_VERILOG)/sg13g2_udp.v $(STDCELL_VERILOG)/sg13g2_stdcell.v > build/marxo_ctl_osc.log 2>&1 \
		|| { cat build/marxo_ctl_osc.log; exit 1; }

# The routed logic as transistors: the stock flow on marxo_ctl, then its netlist typed out over the kit's cells
# with the RTL's port order
FLOW_RESULTS := build/flow/work/results/ihp-sg13g2/marxo_ctl/base
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

$(FLOW_RESULTS)/6_final.v: rtl/marxo_ctl.sv flow/config.mk flow/marxo_ctl.sdc flow/run.sh $(wildcard flow/*.tcl)
	flow/run.sh build/flow

build/marxo_ctl.spice: $(FLOW_RESULTS)/6_final.v flow/logic_spice.py
	$(PYTHON) flow/logic_spice.py $< $(STDCELL_SPICE) $@ EN,CLKRAW,CLK,CLKOK

layout-png: build/gds/marxo_ana.gds
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r layout/plot_layout.py

# The routed logic from the flow's last run (flow/run.sh build/flow, or the flow bench)
ctl-png:
	$(PYTHON) flow/picture.py build/flow/work doc/marxo_ctl_routed.png

# The model's start-up at tt and at ss_hot, the slowest corner
startup-png: build
	signoff sim signoff/marxo.toml model --corner tt,ss_hot --samples 0 -j 2 --out build/model
	$(PYTHON) measure/plot_startup_model.py doc/startup_model.png build/model/spec/model/tt tt \
		build/model/spec/model/ss_hot ss_hot

test:
	$(PYTHON) -m pytest -q -n auto tests

run: build
	signoff sim signoff/marxo.toml osc rn --corner $(CORNER) --samples 0 --out build/run
	$(PYTHON) measure/plot_start.py build/run/spec/osc/$(CORNER) build/run/osc_start.png
	@echo "start of XG and CLKRAW: build/run/osc_start.png"

signoff: build
	signoff run signoff/marxo.toml

# Long start-up from 1 nA at every corner; not in CI. The table records failures too.
startup: build
	-signoff sim signoff/marxo.toml startup --corner $(subst $(space),$(comma),$(CORNERS)) -j 4 --out build/startup
	mkdir -p runs
	echo "# make startup on commit $$(git rev-parse --short HEAD)" > runs/startup.txt
	$(PYTHON) measure/startup_table.py build/startup/spec/startup $(CORNERS) >> runs/startup.txt
	cat runs/startup.txt

# Block benches once at each crossing of the specification's ranges, then osc at the crossing of least
# negative resistance and the one whose buffer duty is furthest from 50%, on the extracted macro; not in CI.
# Failures are recorded.
CROSSINGS := ss_1v08_m40 ff_1v08_85 ff_1v32_m40 ss_1v32_85 sf_1v08_m40 fs_1v08_m40 sf_1v32_85 fs_1v32_85 \
	ss_bcs_1v08_85 ff_wcs_1v32_m40
CROSSING_BENCHES := rn bufsense bufstart bufloop pd bufduty reen
JOBS ?= 6

crossings: build
	mkdir -p build/crossings runs
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) \
		--samples 0 -j $(JOBS) --out build/crossings/blocks > build/crossings/blocks.log 2>&1
	-{ osc_at=$$($(PYTHON) measure/crossings_table.py worst benches/crossings.toml build/crossings) && \
		signoff sim benches/crossings.toml osc --corner $$osc_at --samples 0 -j 2 --out build/crossings/osc; } \
		> build/crossings/osc.log 2>&1
	$(PYTHON) measure/crossings_table.py table benches/crossings.toml build/crossings \
		build/crossings/blocks.log build/crossings/osc.log > runs/crossings.txt
	cat runs/crossings.txt

clean:
	rm -rf build
