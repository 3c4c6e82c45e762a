# the whole converter's sine on transistors, and the datasheet's plots; neither runs in CI

COMMIT = $(shell git log -1 --format=%h)
SIGNOFF_DEPS := $(NETLISTS) build/pex/stage1.spice build/logic/siacor_logic.vvp

SINE_RUN := build/records/sine
SINE_MODEL := build/records/model_tt
SINE_COMMAND := signoff sim records/sine.toml sine --corner tt --out $(SINE_RUN) -j 1
SINE_MODEL_COMMAND := signoff sim signoff/siacor.toml model --corner tt --out $(SINE_MODEL) -j 1

.PHONY: sine datasheet

# the record is written whenever the deck wrote its codes, so a missed SNDR row is recorded too
sine: all
	@start=$$(date +%s); \
	$(SINE_COMMAND) || test -s $(SINE_RUN)/spec/sine/tt/sine.txt || exit 1; \
	echo "$$(( $$(date +%s) - start ))" > build/records/sine_seconds
	$(SINE_MODEL_COMMAND)
	$(PYTHON) -m siacor.sine --dir $(SINE_RUN)/spec/sine/tt --vddd 1.8 --model $(SINE_MODEL)/spec/model/tt \
		--record doc/record_sine.rst --commit $(COMMIT) --seconds $$(cat build/records/sine_seconds) \
		--command "$(SINE_COMMAND)" --model-command "$(SINE_MODEL_COMMAND)"

# datasheet runs: the model at every corner to find its worst SNDR, the rest at one corner each
DATASHEET := build/datasheet
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot
LOOP_CORNER := ff_hot
SETTLING_CORNER := ss_hot

# the model runs two decks at a time of its own, hence one corner at a time
$(DATASHEET)/model/spec/table.md: $(SIGNOFF_DEPS) siacor/model.py siacor/model_blocks.py
	signoff sim signoff/siacor.toml model --corner $(MODEL_CORNERS) --out $(DATASHEET)/model -j 1

$(DATASHEET)/ramp/spec/table.md: $(SIGNOFF_DEPS) benches/ramp.sp siacor/ramp.py
	signoff sim signoff/siacor.toml ramp --corner tt --out $(DATASHEET)/ramp -j 1

$(DATASHEET)/settling/spec/table.md: $(SIGNOFF_DEPS) benches/settling.sp siacor/settling.py
	signoff sim signoff/siacor.toml settling --corner $(SETTLING_CORNER) --out $(DATASHEET)/settling -j 1

$(DATASHEET)/ota_s1_loop/spec/table.md: build/pex/ota_s1.spice benches/ota_s1_loop.sp
	signoff sim signoff/ota_s1.toml ota_s1_loop --corner $(LOOP_CORNER) --out $(DATASHEET)/ota_s1_loop -j 1

$(DATASHEET)/layout_stage1.png: build/layout/stage1.gds
	@mkdir -p $(DATASHEET)
	$(LAYOUT_PYTHON) -m siacor.layout_png $< $@

DATASHEET_RUNS := model ramp settling ota_s1_loop

datasheet: all $(patsubst %,$(DATASHEET)/%/spec/table.md,$(DATASHEET_RUNS)) $(DATASHEET)/layout_stage1.png
	$(PYTHON) -m siacor.datasheet_plots --runs $(DATASHEET) --commit $(COMMIT) --out doc/plots \
		--loop-corner $(LOOP_CORNER) --settling-corner $(SETTLING_CORNER)

# the electrical table from a whole sign-off run of signoff/siacor.toml (make test leaves one)
SIGNOFF_RUN ?= build/signoff/siacor
SIGNOFF_LABEL ?= signoff run signoff/siacor.toml of commit $(COMMIT) ($(SIGNOFF_RUN))

.PHONY: datasheet_table
datasheet_table:
	$(PYTHON) -m siacor.datasheet_table $(SIGNOFF_RUN) --label "$(SIGNOFF_LABEL)" --out doc/datasheet_table.rst
