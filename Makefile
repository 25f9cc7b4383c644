export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD := build
CELLS := divider comparator monostable gate_reference integrator sample_hold bias level_up level_down
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
DEMO := $(BUILD)/demo
DRAWN := comparator monostable gate_reference
LAYOUTS := $(DRAWN:%=$(BUILD)/layout/%.gds)
EXTRACTED := $(DRAWN:%=$(BUILD)/layout/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists rtl layout demo test
all: netlists rtl layout demo

# NETLISTS
netlists: $(NETLISTS) $(BUILD)/xschem/comparator_schematic.spice benches/pmt_pulse.spice

# The PMT pulse's PWL is generated and committed.
benches/pmt_pulse.spice: benches/pmt_pulse.py
	python3 benches/pmt_pulse.py $@

# xschem runs one at a time here, since several starting together can exit without a netlist.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -qi '^\.subckt $* ' $@ || { echo "Error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# The offset bench simulates the schematic comparator beside the extracted core, so it gets its own name.
$(BUILD)/xschem/comparator_schematic.spice: $(BUILD)/xschem/comparator.spice
	sed 's/^\.subckt comparator /.subckt comparator_schematic /' $< > $@
	@grep -q '^\.subckt comparator_schematic ' $@ || { echo "Error: $@ has no .subckt comparator_schematic"; rm -f $@; exit 1; }

# RTL
rtl: $(BUILD)/rtl/sequencer.vvp $(BUILD)/rtl/tile_sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/rtl/tile_sequencer.vvp: rtl/tile_sequencer_cosim.sv rtl/tile_sequencer.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# FLOW
# The sequencer through the stock OpenROAD flow in build/flow, and from its result in one run the bridges
# (spice/sequencer_edges.spice), the driven benches' edges (spice/sequencer_timing.spice) and each
# sequencer's supply charge for the tile benches (spice/sequencer_supply.spice). They are committed, so the
# channel benches do not wait for the flow. edges.py runs the flow itself, so edges does not depend on flow.
.PHONY: flow edges
flow:
	flow/run.sh

edges:
	python3 flow/edges.py

# LAYOUT
# Magic runs each cell's script in the build folder, where it leaves its .mag files. Magic goes on after
# an error in a sourced script, so its log is searched for one.
layout: $(LAYOUTS) $(EXTRACTED) $(BUILD)/layout/layout.png $(DRAWN:%=$(BUILD)/layout/%.png)

$(BUILD)/layout/%.gds: layout/%.tcl layout/add_extblock.py
	@mkdir -p $(@D)
	cd $(@D) && printf 'source $(CURDIR)/$<\nselect top cell\ngds write $*_raw.gds\nquit -noprompt\n' | \
	  magic -dnull -noconsole -rcfile $(MAGICRC) > $*.log 2>&1
	@if grep -n -i -E '^error|invalid command|can.t read|wrong # args' $(@D)/$*.log; then \
	  echo "Error: Magic failed on $<; see $(@D)/$*.log"; exit 1; fi
	$(PYTHON_EXE) layout/add_extblock.py $(@D)/$*_raw.gds $@

# The channel benches simulate signoff's extraction of each drawn cell less its floating rppd bodies.
$(BUILD)/layout/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice layout/drop_floating.py
	signoff extract signoff/core.toml $*
	$(PYTHON_EXE) layout/drop_floating.py $(BUILD)/extracted/$*.spice $@

# doc/layout.png is a copy of this picture, and doc/monostable.png and doc/gate_reference.png of those cells' own.
$(BUILD)/layout/layout.png: $(LAYOUTS) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUTS) $@

$(BUILD)/layout/%.png: $(BUILD)/layout/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# DEMO
# The channel at typical on three events, run by plain ngspice on copies of the decks with $ROOT filled in.
# It is simulated as it is signed off, with the drawn cells extracted and the others from their schematics.
DEMO_NETLISTS := $(filter-out $(DRAWN:%=$(BUILD)/xschem/%.spice),$(NETLISTS)) $(EXTRACTED)

demo: $(DEMO)/waveforms.png

$(DEMO)/waveforms.png: $(DEMO_NETLISTS) $(BUILD)/rtl/sequencer.vvp spice/channel.spice spice/sequencer_edges.spice benches/demo.sp benches/board.spice benches/pmt_pulse.spice benches/channel_bench.spice benches/plot_waveforms.py
	@mkdir -p $(DEMO)/benches $(DEMO)/spice
	for file in channel.spice sequencer_edges.spice; do sed 's|\$$ROOT|$(CURDIR)|g' spice/$$file > $(DEMO)/spice/$$file; done
	cp benches/board.spice benches/pmt_pulse.spice benches/channel_bench.spice $(DEMO)/benches/
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $(DEMO)/benches/.spiceinit
	for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(OSDI)/$$model.osdi" >> $(DEMO)/benches/.spiceinit; done
	{ head -n 1 benches/demo.sp; \
	  for part in MOSlv:mos_tt MOShv:mos_tt RES:res_typ CAP:cap_typ HBT:hbt_typ DIO:dio_tt; do \
	    echo ".lib $(MODELS)/corner$${part%%:*}.lib $${part#*:}"; done; \
	  echo ".option method=gear reltol=1e-4 rshunt=1e15"; \
	  for cell in $(DEMO_NETLISTS); do echo ".include $(CURDIR)/$$cell"; done; \
	  tail -n +2 benches/demo.sp; } > $(DEMO)/benches/demo.sp
	cd $(DEMO)/benches && ngspice -b demo.sp > demo.log 2>&1; status=$$?; grep -E '^(held_|in_lowest)' demo.log; \
	  if [ $$status -ne 0 ] || grep -q '^Error' demo.log || [ $$(grep -c '^held_' demo.log) -ne 3 ]; then \
	    echo "Error: the demo run failed; see $(DEMO)/benches/demo.log"; exit 1; fi
	python3 benches/plot_waveforms.py $(DEMO)/benches/waveforms.txt $@

# TEST
# What CI runs: the measurement tests, then every sign-off configuration whole, then the open items.
# The other configurations run beside the channel's, whose last runs leave most cores idle, and their
# logs are printed once all have ended.
test: all
	python3 -m pytest -q tests
	@rm -rf $(BUILD)/test; mkdir -p $(BUILD)/test
	@status=0; others=""; \
	for config in signoff/*.toml; do case $$config in *.limits.toml|signoff/apugate.toml) continue;; esac; \
	  name=$$(basename $$config .toml); others="$$others $$name"; \
	  signoff run $$config > $(BUILD)/test/$$name.log 2>&1 & echo $$! > $(BUILD)/test/$$name.pid; done; \
	echo "signoff run signoff/apugate.toml"; signoff run signoff/apugate.toml || status=1; \
	for name in $$others; do wait $$(cat $(BUILD)/test/$$name.pid) || status=1; \
	  echo "signoff run signoff/$$name.toml"; cat $(BUILD)/test/$$name.log; done; \
	exit $$status
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CROSSINGS
# Each block's shortest bench runs once at every crossing of the ranges, outside CI, two runs at a time and
# the longest first. The drawn cells are simulated as extracted and the others from their schematics.
# results.txt keeps every run's figures or its failure, and the target fails once all have run if a run
# failed or its deck does not exist.
CROSSINGS := ss_cold ff_hot_low ss_passives_fast ff_passives_slow ff_cold_high
CROSSINGS_HOT := ff_hot_low ff_passives_slow
CROSSING_BENCHES := channel_gain bias_startup timing comparator_offset integrator_loop buffer_loop monostable_loop gate_length
CROSSING_RUNS := $(BUILD)/crossings

.PHONY: crossings
crossings: $(NETLISTS) $(EXTRACTED) $(BUILD)/rtl/sequencer.vvp $(BUILD)/rtl/tile_sequencer.vvp
	@rm -rf $(CROSSING_RUNS); mkdir -p $(CROSSING_RUNS)
	{ for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done; \
	  for corner in $(CROSSINGS_HOT); do echo hold_droop $$corner; done; } | \
	  xargs -P 2 -L 1 sh -c 'run=$(CROSSING_RUNS)/$$0.$$1; \
	    if [ ! -f benches/$$0.sp ]; then echo "$$0 $$1: not run, benches/$$0.sp does not exist" > $$run.txt; exit 0; fi; \
	    signoff sim -j 1 benches/crossings.toml $$0 --corner $$1 --out $$run > $$run.log 2>&1; status=$$?; \
	    grep -F "$$0 $$1" $$run.log > $$run.txt; \
	    if [ $$status -ne 0 ]; then echo "$$0 $$1: not run, signoff sim exited $$status; see $$run.log" >> $$run.txt; fi'
	cat $(CROSSING_RUNS)/*.txt > $(CROSSING_RUNS)/results.txt
	@cat $(CROSSING_RUNS)/results.txt
	@if grep -q 'not run' $(CROSSING_RUNS)/results.txt; then \
	  echo "Error: some runs at the crossings failed or do not exist; see $(CROSSING_RUNS)/results.txt"; exit 1; fi

# RECORDS
# Records too long for CI come from the model, with the block figures of the model bench at each corner,
# and the transistor points from the inl bench at tt. The hold's noise for the datasheet's total and the
# inl bench at half its step come from benches/records.toml. The sign-off runs go four at a time. Each
# run is judged against every row of its configuration at that corner, and the tt-only model row misses
# at the other corners, so a run is taken when it printed its figures.
RECORDS := $(BUILD)/records
RECORD_CORNERS := tt slow_cold fast_hot
MODEL_SOURCES := model/apugate_channel.sv model/channel_tb.sv model/model_bench.py model/characterise.py model/channel_run.sp rtl/sequencer.sv

.PHONY: records
records: $(RECORDS)/transfer.png $(RECORDS)/timing.png $(RECORDS)/walk.txt $(TILE_BARE)/record.txt

$(RECORDS)/runs.done: $(NETLISTS) $(EXTRACTED) $(BUILD)/rtl/sequencer.vvp $(BUILD)/rtl/tile_sequencer.vvp $(MODEL_SOURCES) benches/inl.sp benches/hold_noise.sp benches/records.toml
	@rm -rf $(RECORDS); mkdir -p $(RECORDS)
	{ for corner in $(RECORD_CORNERS); do echo signoff/apugate.toml model $$corner; done; \
	  echo signoff/apugate.toml inl tt; echo benches/records.toml hold_noise tt; \
	  for corner in tt slow_cold; do echo benches/records.toml inl_fine $$corner; done; } | \
	  xargs -P 4 -L 1 sh -c 'signoff sim -j 1 $$0 $$1 --corner $$2 --out $(RECORDS)/$$1_$$2 > $(RECORDS)/$$1_$$2.log 2>&1; \
	    grep -q -E "^$$1 $$2: [a-z_0-9]+=" $(RECORDS)/$$1_$$2.log || \
	    { echo "Error: $$1 at $$2 gave no figures; see $(RECORDS)/$$1_$$2.log"; exit 255; }'
	@grep -h -E '^(model|inl|inl_fine|hold_noise) [a-z_]+: [a-z_0-9]+=' $(RECORDS)/*.log
	touch $@

$(RECORDS)/transfer.txt $(RECORDS)/walk.txt: $(RECORDS)/%.txt: $(RECORDS)/runs.done
	python3 model/model_bench.py record $* $(RECORDS)/model_tt/spec/model/tt/blocks/parameters.txt $@

$(RECORDS)/transfer.png: $(RECORDS)/transfer.txt model/plot_records.py
	python3 model/plot_records.py transfer $< $(RECORDS)/inl_tt/spec/inl/tt/inl_points.txt $@

$(RECORDS)/timing.png: $(RECORDS)/runs.done model/plot_records.py
	python3 model/plot_records.py timing $@ $(foreach corner,$(RECORD_CORNERS),$(RECORDS)/model_$(corner)/spec/model/$(corner)/blocks/parameters.txt)

# TILE WITHOUT DECOUPLING
# tile_crosstalk at tt on a copy of the tile less its decoupling instances, run apart from the model's
# records. The copy keeps the decks' relative paths, and the build fails unless it dropped six instances.
TILE_BARE := $(BUILD)/tile_bare
TILE_BARE_DECKS := benches/tile_crosstalk.sp benches/tile_bench.spice benches/tile_board.spice benches/pmt_pulse.spice

$(TILE_BARE)/record.txt: $(NETLISTS) $(EXTRACTED) spice/tile.spice spice/channel.spice spice/sequencer_timing.spice spice/sequencer_supply.spice $(TILE_BARE_DECKS) benches/tile_measure.py benches/records.toml
	@rm -rf $(TILE_BARE); mkdir -p $(TILE_BARE)/spice $(TILE_BARE)/benches
	cp spice/channel.spice spice/sequencer_timing.spice spice/sequencer_supply.spice spice/sequencer_edges.spice $(TILE_BARE)/spice/
	grep -v '^xdecoupling_' spice/tile.spice > $(TILE_BARE)/spice/tile.spice
	@test $$(grep -c '^xdecoupling_' spice/tile.spice) -eq 6 || { echo "Error: spice/tile.spice does not hold six decoupling instances"; exit 1; }
	cp $(TILE_BARE_DECKS) $(TILE_BARE)/benches/
	signoff sim -j 1 benches/records.toml tile_crosstalk_bare --corner tt --out $(TILE_BARE)/run > $(TILE_BARE)/run.log 2>&1; \
	  grep -E '^tile_crosstalk_bare tt: ' $(TILE_BARE)/run.log > $@ || \
	  { echo "Error: tile_crosstalk_bare gave no figures; see $(TILE_BARE)/run.log"; rm -f $@; exit 1; }
	@cat $@

