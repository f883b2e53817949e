# iglootelemetry build

PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD = build
CELLS = vi_conv rev_mirror integrator comparator bias

NETLISTS = $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists test convert clean

all: netlists logic

netlists: $(NETLISTS)

# netlist one schematic, with its top cell as a .subckt
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

# measurement tests, then the whole sign-off
test: all
	python3 -m pytest -q tests
	signoff run signoff/iglootelemetry.toml

# one transistor-level conversion at the typical corner
VIN ?= 0.15
convert: all
	signoff sim signoff/iglootelemetry.toml conversion --corner tt --at vin=$(VIN)

clean:
	rm -rf $(BUILD)

include mk/logic.mk
include mk/crossings.mk
