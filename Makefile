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

.PHONY: all deps netlists schematics sensor layout picture signoff ledger test crossed flow clean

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

# Crossed corners outside CI: each block's shortest bench once at every corner of bench/crossed.toml, two
# simulations at a time, each in its own folder under build/crossed
CROSSED_CORNERS := ss_cold_typ ff_hot_low sf_cold sf_hot fs_cold fs_hot ss_hot_bcs ff_cold_wcs
CROSSED_BENCHES := startup stability settle istage comparator fbsw
CROSSED_JOBS := 2

crossed: all
	@mkdir -p $(BUILD)/crossed
	git rev-parse --short HEAD > $(BUILD)/crossed/commit
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P $(CROSSED_JOBS) -n 2 sh -c 'signoff sim bench/crossed.toml $$0 --corner $$1 --out $(BUILD)/crossed/$$0.$$1 \
	    > $(BUILD)/crossed/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	grep -h '^row ' $(BUILD)/crossed/*.log

# minutes by bench and corner of the last sign-off run
ledger:
	$(PYTHON) bench/ledger.py $(BUILD)/signoff

# the decimator through the kit's ORFS flow, outside sign-off (its bench runs the same script)
flow:
	flow/run.sh $(BUILD)/flow

test: deps netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
