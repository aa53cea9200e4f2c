# ---------------------------------------------------------------------------
# crossings.mk  shortest benches at the crossings of the ranges
# ---------------------------------------------------------------------------

CROSSING_CORNERS := ss_cold_high ss_hot_low ff_hot_low ff_cold ss_cold_passives_fast ff_hot_passives_slow
CROSSING_BENCHES := pixel_op shifter switches ota_op loop cmloop startup equations settling noise

.PHONY: crossings

# About 15 minutes on one core; the log is summarised in doc/crossings.rst
crossings: netlists rtl
	rm -f $(BUILD)/crossings.log
	for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner >> $(BUILD)/crossings.log 2>&1; \
	    done; \
	done
	grep -E '^(row|[a-z_]+ [a-z_]+( [a-z]+=[-0-9.]+)*:)' $(BUILD)/crossings.log
