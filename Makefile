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

.PHONY: all deps netlists schematic-pictures datasheet sensor layout picture signoff ledger test crossed offset-sources flow clean extracted

all: netlists sensor layout extracted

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

# leaf pictures for the documents, committed, so remade on request only
schematic-pictures: $(LEAVES:%=doc/schematics/%.png)

doc/schematics/%.png: xschem/%.sch
	@mkdir -p doc/schematics $(BUILD)/svg $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --svg --plotfile $(abspath $(BUILD)/svg/$*.svg) $< > $(BUILD)/svg/$*.log 2>&1
	rsvg-convert -b white -w 1600 $(BUILD)/svg/$*.svg -o $@
	$(PYTHON) -c 'import sys; from PIL import Image; Image.open(sys.argv[1]).convert("RGB").quantize(64).save(sys.argv[1], optimize=True)' $@

# the datasheet's tables and curves from a finished sign-off run, committed, so remade on request only
SIGNOFF_RUN ?= $(BUILD)/signoff

datasheet: deps
	$(PYTHON) doc/datasheet.py $(SIGNOFF_RUN)

sensor: $(BUILD)/mems_sensor.osdi

$(BUILD)/mems_sensor.osdi: bench/mems_sensor.va
	@mkdir -p $(BUILD)
	openvaf $< -o $@

layout: $(BUILD)/gds/ca_core.gds

$(BUILD)/gds/ca_core.gds: layout/ca_core.py
	@mkdir -p $(BUILD)/gds
	$(KLAYOUT_PYTHON) layout/ca_core.py $@

# Magic gives one device a finger, so the benches simulate its netlist with the parallel fingers merged
extracted: $(BUILD)/extracted/ca_core_merged.spice

$(BUILD)/extracted/ca_core_merged.spice: $(BUILD)/gds/ca_core.gds $(BUILD)/xschem/ca_core.spice layout/merge_fingers.py
	signoff extract signoff/ca_core.toml ca_core -D merged_view= --out $(BUILD)/extracted/magic
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/ca_core.spice $@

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

# Offset sources outside CI: the offset bench's ten samples with every kind of mismatch, then with the MIM
# capacitors' alone (a deck variant), then with the MOS transistors' alone. signoff switches every kind on
# together, and the kit's cap_cmim draws its spread whatever the deck sets, so the MOS-only samples run in plain
# ngspice with the kit's typical capacitor section and the netlist that signoff simulated.
OFFSET_SAMPLES := 10
OFFSET_OUT := $(BUILD)/offset_sources
KIT_NGSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
OFFSET_MOS_LOGS := $(foreach n,$(shell seq 1 $(OFFSET_SAMPLES)),$(OFFSET_OUT)/mos/sample_$(n)/run.log)

offset-sources: all
	@mkdir -p $(OFFSET_OUT)
	git describe --always --dirty > $(OFFSET_OUT)/commit
	signoff sim signoff/donforcebalance.toml offset --corner tt --samples $(OFFSET_SAMPLES) -j 2 \
	  --out $(OFFSET_OUT)/all > $(OFFSET_OUT)/all.log 2>&1 || { cat $(OFFSET_OUT)/all.log; exit 1; }
	signoff sim signoff/donforcebalance.toml offset -D offset_deck=bench/offset_mim.sp --corner tt \
	  --samples $(OFFSET_SAMPLES) -j 2 --out $(OFFSET_OUT)/mim > $(OFFSET_OUT)/mim.log 2>&1 || { cat $(OFFSET_OUT)/mim.log; exit 1; }
	@! grep -l 'Transient op finished' $(OFFSET_OUT)/all/spec/offset/*/run.log $(OFFSET_OUT)/mim/spec/offset/*/run.log || \
	  { echo "these samples rest on ngspice's transient fallback"; exit 1; }
	rm -rf $(OFFSET_OUT)/mos
	$(MAKE) -j 2 $(OFFSET_MOS_LOGS)
	@for kind in all mim; do echo "$$kind:"; grep -E '^(offset|row)' $(OFFSET_OUT)/$$kind.log; done
	@echo "mos:"; grep -h '^offset_uv' $(OFFSET_MOS_LOGS) | awk '{ n++; s += $$3; q += $$3 * $$3; print "  " $$0 } \
	  END { m = s / n; printf "  mean %.4g uV, sigma %.4g uV of %d samples\n", m, sqrt((q - n * m * m) / (n - 1)), n }'

# The tt conditions and the [spice] options are copied here by hand, so keep them in step with the limits and the
# configuration. The capacitor, resistor and bipolar sections are the typical ones.
$(OFFSET_OUT)/mos/sample_%/run.log: bench/offset.sp
	@mkdir -p $(@D)
	printf '%s\n' "* offset with MOS mismatch alone, sample $*" \
	  ".lib $(KIT_NGSPICE)/models/cornerMOSlv.lib mos_tt_mismatch" \
	  ".lib $(KIT_NGSPICE)/models/cornerMOShv.lib mos_tt_mismatch" \
	  ".lib $(KIT_NGSPICE)/models/cornerRES.lib res_typ" \
	  ".lib $(KIT_NGSPICE)/models/cornerCAP.lib cap_typ" \
	  ".lib $(KIT_NGSPICE)/models/cornerHBT.lib hbt_typ" \
	  ".lib $(KIT_NGSPICE)/models/cornerDIO.lib dio_tt" \
	  ".include $(KIT_NGSPICE)/models/sg13g2_bondpad.lib" \
	  ".option seed=$* method=gear reltol=1e-4" ".temp 27" ".param vdd=3.3 vrail=2.5" \
	  ".include $(abspath $(OFFSET_OUT)/all/spec/offset/tt_sample_1/cells.spice)" \
	  ".include bench/offset.sp" ".end" > $(@D)/run.sp
	printf '%s\n' "set num_threads=1" "set ng_nomodcheck" $(foreach osdi,$(wildcard $(KIT_NGSPICE)/osdi/*.osdi),"osdi $(osdi)") \
	  "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )" > $(@D)/.spiceinit
	cd $(@D) && ngspice -b run.sp > run.out 2>&1
	@! grep -E '^Error|Transient op finished|IC on non-existent node|Timestep too small' $(@D)/run.out || \
	  { echo "sample $* failed or rests on the transient fallback, see $(@D)/run.out"; exit 1; }
	@grep -q '^offset_uv = ' $(@D)/run.out || { echo "sample $* printed no offset, see $(@D)/run.out"; exit 1; }
	mv $(@D)/run.out $@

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
