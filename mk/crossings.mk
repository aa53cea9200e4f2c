# ---------------------------------------------------------------------------
# crossings.mk  shortest benches at the crossings of the ranges
# ---------------------------------------------------------------------------

CROSSING_CORNERS := ss_cold_high ss_hot_low ff_hot_low ff_cold ss_cold_passives_fast ff_hot_passives_slow
CROSSING_BENCHES := pixel_op shifter switches ota_op loop cmloop startup equations settling noise
CROSSING_LOGS    := $(CROSSING_BENCHES:%=$(BUILD)/crossings/%.log)

.PHONY: crossings

# One bench a job, its corners in turn, because a bench's run folder is
# shared by its corners. About 4 minutes with make -j10.
crossings: $(CROSSING_LOGS)
	cat $^ | grep -E '^(row |[a-z_]+ [a-z_]+)'

$(BUILD)/crossings/%.log: netlists rtl
	mkdir -p $(BUILD)/crossings
	rm -f $@.part
	for corner in $(CROSSING_CORNERS); do \
	    signoff sim signoff/crossings/crossings.toml $* --corner $$corner >> $@.part 2>&1 \
	        || echo "$* $$corner: signoff sim exited with $$?" >> $@.part; \
	done
	mv $@.part $@
