# crossings: the shortest bench of each block at corners beyond the signed-off three

CROSSINGS = ff_low ss_bcs ff_wcs
CROSSING_BENCHES = transfer stability startup comparator integrator
CROSSING_DIR = $(BUILD)/crossings
CROSSING_RUNS = $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=$(CROSSING_DIR)/%_$(corner).log))

# extra arguments of each bench
CROSSING_ARGS_transfer = --samples 0
CROSSING_ARGS_stability = --at vin=0.01,0.29

.PHONY: crossings

# Every run is repeated; the summary gathers the figure lines of the logs.
crossings: $(CROSSING_RUNS)
	grep -h ': .*=' $(CROSSING_RUNS) | sort > $(CROSSING_DIR)/summary.txt
	cat $(CROSSING_DIR)/summary.txt

# one bench at one crossing, named BENCH_CORNER
$(CROSSING_DIR)/%.log: netlists pex
	@mkdir -p $(@D)
	signoff sim crossings/crossings.toml $(firstword $(subst _, ,$*)) \
	    --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) \
	    $(CROSSING_ARGS_$(firstword $(subst _, ,$*))) \
	    --out $(BUILD)/signoff/crossing_$* > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@
