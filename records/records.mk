# records too long for CI: the comparator's 300-sample spread and the corner crossings

RECORDS := build/records
CROSSINGS := ff_hot_1v71 ff_hot_rc_high ss_cold_rc_low ss_hot_rc_low ff_cold sf_cold fs_cold
CROSSING_BENCHES := ota startup clkgen comparator sw_ron sw_tau comp_decision cap_ratio ota_s1_loop stage1_gain
CROSSING_EXTRA_BENCHES := settling aperture
COMPARATOR_CORNERS := tt ss_cold
COMPARATOR300 ?= $(RECORDS)/comparator300
RECORD_JOBS ?= 3

.PHONY: comparator300 crossings records_doc records_doc_comparator records_doc_crossings

# 300 fixed-seed samples a corner, about an hour of wall time each at -j 3
comparator300: all
	@mkdir -p $(RECORDS)/comparator300
	git log -1 --format=%h > $(RECORDS)/comparator300/commit.txt
	for corner in $(COMPARATOR_CORNERS); do \
		start=$$(date +%s); \
		signoff sim signoff/siacor.toml comparator --corner $$corner --samples 300 \
			--out $(RECORDS)/comparator300/$$corner -j $(RECORD_JOBS) \
			> $(RECORDS)/comparator300/$$corner.log 2>&1; \
		echo "$$corner exit $$? seconds $$(( $$(date +%s) - start ))" >> $(RECORDS)/comparator300/times.txt; \
	done

# one bench on one corner; a failed run is logged and the others go on, so that every crossing
# gets its table, and a rerun's line in times.txt stands over the earlier one
CROSSING_JOBS ?= 4
define crossing_run
	mkdir -p $(RECORDS)/crossings/$$1; \
	start=$$(date +%s); \
	signoff sim records/crossings.toml $$2 --corner $$1 --samples 0 \
		--out $(RECORDS)/crossings/$$1/$$2 -j 1 > $(RECORDS)/crossings/$$1/$$2.log 2>&1; \
	echo "$$1 $$2 exit $$? seconds $$(( $$(date +%s) - start ))" >> $(RECORDS)/crossings/times.txt
endef

# every block's shortest bench once per crossing, CROSSING_JOBS runs at a time, one thread each
crossings: all
	@mkdir -p $(RECORDS)/crossings
	git log -1 --format=%h > $(RECORDS)/crossings/commit.txt
	for bench in $(CROSSING_BENCHES) $(CROSSING_EXTRA_BENCHES); do \
		for corner in $(CROSSINGS); do echo "$$corner $$bench"; done; \
	done | xargs -P $(CROSSING_JOBS) -L 1 sh -c '$(crossing_run)' run

CROSSING_PLAN = --crossing-corners $(CROSSINGS) --benches $(CROSSING_BENCHES) --extra-benches $(CROSSING_EXTRA_BENCHES)

records_doc: records_doc_comparator records_doc_crossings

records_doc_comparator:
	$(PYTHON) -m siacor.records doc --comparator $(COMPARATOR300) --samples 300 --corners $(COMPARATOR_CORNERS) \
		--out doc/records_comparator.rst

records_doc_crossings:
	$(PYTHON) -m siacor.records doc --crossings $(RECORDS)/crossings $(CROSSING_PLAN) --out doc/records_crossings.rst
