YIELD_CORNERS ?= typ fast_hot
YIELD_SAMPLES ?= 30
YIELD_JOBS ?= 2
YIELD_BUILD := build/gaincheck_yield

.PHONY: gaincheck_yield

# a sample that misses a row makes signoff sim exit 1, which is the point of
# the count, so only a run that leaves no figures stops the target
gaincheck_yield: netlist rtl
	@rm -rf $(YIELD_BUILD)
	@mkdir -p $(YIELD_BUILD)/logs
	@for corner in $(YIELD_CORNERS); do \
	  signoff sim benches/gaincheck_yield.toml gaincheck --corner $$corner --samples $(YIELD_SAMPLES) \
	    -j $(YIELD_JOBS) --out $(YIELD_BUILD)/$$corner > $(YIELD_BUILD)/logs/$$corner.log 2>&1; \
	  signoff sim benches/gaincheck_yield.toml comp_offset --corner $$corner --samples $(YIELD_SAMPLES) \
	    -j $(YIELD_JOBS) --out $(YIELD_BUILD)/$$corner-comp > $(YIELD_BUILD)/logs/$$corner-comp.log 2>&1; \
	  test -d $(YIELD_BUILD)/$$corner/spec/gaincheck || exit 1; \
	done
	@python3 benches/gaincheck_yield.py $(YIELD_BUILD) $(YIELD_CORNERS)
