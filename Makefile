# iglootelemetry build

PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD = build
CELLS = vi_conv rev_mirror integrator comparator bias

NETLISTS = $(CELLS:%=$(BUILD)/netlist/%.spice)

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),python3)
# drawn blocks: each has a Magic script layout/NAME.tcl and a sign-off of
# its own, signoff/NAME.toml, whose cell NAME is simulated from its
# extraction. The leaves come first; the macro adc_analog places them.
LEAVES = vi_core bias integrator comparator
DRAWN = $(LEAVES) adc_analog
LAYOUTS = $(DRAWN:%=$(BUILD)/layout/%.gds)
PEXES = $(DRAWN:%=$(BUILD)/layout/%_pex.spice)

.PHONY: all netlists layout pex layout-png views test convert tian model long-runs flow datasheet clean

all: netlists logic layout pex views

# each block drawn by its Magic script, then the EXTBlock marker that Magic
# leaves out of the rppd resistors
layout: $(LAYOUTS)
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	LAYOUT_GDS=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > $(@D)/$*_magic.log 2>&1 || true
	@test -s $@ || { tail -20 $(@D)/$*_magic.log; echo "$@: Magic wrote no layout"; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# the macro reads the leaves' layouts
$(BUILD)/layout/adc_analog.gds: $(LEAVES:%=$(BUILD)/layout/%.gds)

# the extraction that the benches simulate: signoff's match and Magic's
# netlist, with each device's fingers merged as the schematic writes them and
# the junction areas that Magic overstates left to the kit's MOS wrapper
# (layout/pex.py)
pex: $(PEXES)
$(BUILD)/layout/%_pex.spice: $(BUILD)/layout/%.gds signoff/%.toml $(NETLISTS) spice/vi_core.spice spice/adc_analog.spice layout/pex.py
	signoff extract -D pex= signoff/$*.toml $*
	python3 layout/pex.py $(BUILD)/extracted/$*.spice $@

# the pictures of the layouts in the README, from KLayout
layout-png: $(DRAWN:%=doc/%_layout.png)
doc/%_layout.png: $(BUILD)/layout/%.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $* $@

# Views of the macro for the chip: its GDS, its LEF from Magic, a CDL netlist
# from the schematics and the real-number model. The macro's sign-off reads
# the LEF (signoff/adc_analog.toml), so make all builds them.
VIEWS = $(BUILD)/views
views: $(VIEWS)/adc_analog.gds $(VIEWS)/adc_analog.lef $(VIEWS)/adc_analog.cdl $(VIEWS)/adc_model.sv

$(VIEWS)/adc_analog.gds: $(BUILD)/layout/adc_analog.gds
	@mkdir -p $(@D)
	cp $< $@

$(VIEWS)/adc_analog.lef: $(BUILD)/layout/adc_analog.gds layout/views.tcl
	@mkdir -p $(@D)
	rm -f $@
	VIEWS_GDS=$(abspath $<) VIEWS_LEF=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) layout/views.tcl > $(@D)/lef_magic.log 2>&1 || true
	@test -s $@ || { tail -20 $(@D)/lef_magic.log; echo "$@: Magic wrote no LEF"; exit 1; }

$(VIEWS)/adc_analog.cdl: spice/adc_analog.spice spice/vi_core.spice $(NETLISTS) layout/cdl.py
	@mkdir -p $(@D)
	python3 layout/cdl.py spice/adc_analog.spice adc_analog $@

$(VIEWS)/adc_model.sv: rtl/adc_model.sv
	@mkdir -p $(@D)
	cp $< $@

netlists: $(NETLISTS)

# netlist one schematic, with its top cell as a .subckt
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

# vi_core with converter A's feedback gates (M2a, M2b) on a port of its own, fb, so
# that the Tian probe can sit between src and fb
TIAN_NETLIST = $(BUILD)/netlist/vi_core_tian.spice
$(TIAN_NETLIST): $(BUILD)/netlist/vi_conv.spice $(BUILD)/netlist/rev_mirror.spice spice/vi_core.spice
	{ sed -e '/^\.end$$/d' $(BUILD)/netlist/vi_conv.spice $(BUILD)/netlist/rev_mirror.spice; \
	  sed -e '/^\.end$$/d' -e 's/^\.subckt vi_conv vdd vss inp out ibias vcp enb$$/.subckt vi_conv_tian vdd vss inp out ibias vcp enb src fb/' \
	      -e 's/^XM2\([ab]\) x2 src tail /XM2\1 x2 fb tail /' $(BUILD)/netlist/vi_conv.spice; \
	  sed -e '/^\.include /d' -e 's/^\(\.subckt vi_core .* vcp enb\)$$/\1 src fb/' -e 's/^\.subckt vi_core /.subckt vi_core_tian /' \
	      -e 's/^xa \(.* vcp enb\) vi_conv$$/xa \1 src fb vi_conv_tian/' spice/vi_core.spice; } > $@
	grep -q '^\.subckt vi_conv_tian .* src fb$$' $@ && grep -q '^XM2a x2 fb tail ' $@ && grep -q '^XM2b x2 fb tail ' $@ \
	    && grep -q '^\.subckt vi_core_tian .* vcp enb src fb$$' $@ && grep -q '^xa .* src fb vi_conv_tian$$' $@ \
	    || { rm -f $@; echo "$@: probe not placed"; exit 1; }

# Tian probe against the stability bench's estimate, both inputs, three corners
tian: netlists $(TIAN_NETLIST)
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/iglootelemetry.toml tian --corner $$corner --samples 0 --at vin=0.01,0.29 \
	        --out $(BUILD)/signoff/tian_$$corner || exit 1; \
	done

# measurement and layout-rule tests, then both sign-offs, each timed
test: SHELL = /bin/bash
test: all
	python3 -m pytest -q tests
	for config in $(DRAWN) iglootelemetry; do \
	    echo "signoff run signoff/$$config.toml"; \
	    time signoff run signoff/$$config.toml || exit 1; \
	done

# one transistor-level conversion at the typical corner (tools/convert.py).
# VIN reaches the script through the environment, so that no word of it is
# read by the shell, and is checked before make all starts.
VIN ?= 0.15
convert: export CONVERT_VIN = $(VIN)
convert:
	@python3 tools/convert.py --check "$$CONVERT_VIN"
	@$(MAKE) --no-print-directory all
	@python3 tools/convert.py "$$CONVERT_VIN"

# the model bench at the typical corner: block benches, one transistor
# conversion and the model, at 0.15 V
model: all
	signoff sim signoff/iglootelemetry.toml model --corner tt --samples 0 --at vin=0.15 \
	    --out $(BUILD)/signoff/model

# the project's transistor conversion rows, which CI leaves out
# (signoff/long_runs.toml): the power-down rows and the rows at 0.075 and
# 0.29 V and with a supply step at every corner, the 10-bit conversion and
# the range's channel changes at tt
long-runs: all
	signoff run signoff/long_runs.toml

# the decimator through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# the datasheet's plots, from the last whole sign-off run and its model runs
datasheet:
	python3 tools/datasheet.py $(BUILD)/signoff/iglootelemetry/spec doc

clean:
	rm -rf $(BUILD)

include mk/logic.mk
include mk/benches.mk
include mk/crossings.mk
