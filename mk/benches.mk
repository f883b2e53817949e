# decimator benches in Icarus

TB_DIR = $(BUILD)/tb
TB_SOURCES = rtl/adc_model.sv rtl/decimator.sv

.PHONY: logic-bench logic-reset

# Compile and run one bench, then fail unless vvp exits 0 and the log holds the
# figure line. tee hides the status of vvp, so it is kept in a file of its own.
define run_bench
	@mkdir -p $(TB_DIR)
	@rm -f $(TB_DIR)/$(1).vvp $(TB_DIR)/$(1).log $(TB_DIR)/$(1).status
	iverilog -g2012 -o $(TB_DIR)/$(1).vvp tb/$(1).sv $(TB_SOURCES)
	@{ vvp -n $(TB_DIR)/$(1).vvp; echo $$? > $(TB_DIR)/$(1).status; } | tee $(TB_DIR)/$(1).log
	@status=$$(cat $(TB_DIR)/$(1).status); test "$$status" -eq 0 || { echo "$(1): vvp exited with status $$status"; exit 1; }
	@grep -q '^$(2) = [0-9][0-9]*$$' $(TB_DIR)/$(1).log || { echo "$(1): no $(2) figure"; exit 1; }
endef

# self-checking bench around the model
logic-bench:
	$(call run_bench,decimator_tb,failures)

# unknown outputs from reset onwards
logic-reset:
	$(call run_bench,reset_tb,unknown_outputs)
