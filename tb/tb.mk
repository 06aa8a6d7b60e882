LOGIC_BUILD := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/tb)
LOGIC_SOURCES := rtl/norvic_ctrl.sv model/norvic.sv
LOGIC_BENCHES := norvic_ctrl_tb:failures norvic_ctrl_reset_tb:reset_unknowns

.PHONY: logic

# each bench must compile, run to its end and print its figure exactly once,
# so a crash or a hang never reads as a pass
logic:
	@mkdir -p $(LOGIC_BUILD)
	@status=0; \
	for entry in $(LOGIC_BENCHES); do \
	  top=$${entry%%:*}; figure=$${entry#*:}; \
	  if ! iverilog -g2012 -Wall -s $$top -o $(LOGIC_BUILD)/$$top.vvp tb/$$top.sv $(LOGIC_SOURCES) \
	      > $(LOGIC_BUILD)/$$top.compile.log 2>&1; then \
	    cat $(LOGIC_BUILD)/$$top.compile.log; echo "$$top: compile failed"; status=1; continue; \
	  fi; \
	  vvp -n $(LOGIC_BUILD)/$$top.vvp > $(LOGIC_BUILD)/$$top.log 2>&1; run=$$?; \
	  grep -v "^$$figure = " $(LOGIC_BUILD)/$$top.log | grep -v '\$$finish called'; \
	  if [ $$run -ne 0 ]; then echo "$$top: run failed with exit code $$run"; status=1; fi; \
	  lines=$$(grep -cE "^$$figure = [0-9]+$$" $(LOGIC_BUILD)/$$top.log); \
	  if [ "$$lines" -ne 1 ]; then echo "$$top: $$lines lines of $$figure, expected one"; status=1; \
	  else grep -E "^$$figure = [0-9]+$$" $(LOGIC_BUILD)/$$top.log; fi; \
	done; \
	exit $$status
