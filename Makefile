# donforcebalance build: leaf netlists, bench sensor, sign-off and tests

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := signoff/donforcebalance.toml signoff/ca_core.toml

.PHONY: all deps netlists schematics sensor layout picture signoff test clean

all: netlists sensor layout

deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem writes the leaf as a .subckt; the private HOME keeps parallel runs apart
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) -N $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is incomplete, see $(BUILD)/xschem/$*.log"; exit 1; }

# ota_fc, p_network and i_network are drawn by script; the other leaves are edited in xschem
schematics:
	cd xschem/gen && $(PYTHON) ota.py && $(PYTHON) pnet.py && $(PYTHON) inet.py

sensor: $(BUILD)/mems_sensor.osdi

$(BUILD)/mems_sensor.osdi: bench/mems_sensor.va
	@mkdir -p $(BUILD)
	openvaf $< -o $@

layout: $(BUILD)/gds/ca_core.gds

$(BUILD)/gds/ca_core.gds: layout/ca_core.py
	@mkdir -p $(BUILD)/gds
	$(KLAYOUT_PYTHON) layout/ca_core.py $@

# the picture is committed, so it is remade on request only
picture: $(BUILD)/gds/ca_core.gds
	klayout -b -r layout/picture.py -rd gds=$< -rd png=doc/ca_core_layout.png

# every configuration runs even when an earlier one fails
signoff: deps all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
