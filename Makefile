export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD := build
CELLS := divider comparator monostable integrator sample_hold bias level_up level_down
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
DEMO := $(BUILD)/demo

.PHONY: all netlists rtl demo test
all: netlists rtl demo

# NETLISTS
netlists: $(NETLISTS)

# xschem runs one at a time here, since several starting together can exit without a netlist.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -qi '^\.subckt $* ' $@ || { echo "Error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# RTL
rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# DEMO
# The channel at typical on three events, run by plain ngspice on copies of the decks with $ROOT filled in.
demo: $(DEMO)/waveforms.png

$(DEMO)/waveforms.png: $(NETLISTS) $(BUILD)/rtl/sequencer.vvp spice/channel.spice benches/demo.sp benches/board.spice benches/channel_bench.spice benches/plot_waveforms.py
	@mkdir -p $(DEMO)/benches $(DEMO)/spice
	sed 's|\$$ROOT|$(CURDIR)|g' spice/channel.spice > $(DEMO)/spice/channel.spice
	cp benches/board.spice benches/channel_bench.spice $(DEMO)/benches/
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $(DEMO)/benches/.spiceinit
	for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(OSDI)/$$model.osdi" >> $(DEMO)/benches/.spiceinit; done
	{ head -n 1 benches/demo.sp; \
	  for part in MOSlv:mos_tt MOShv:mos_tt RES:res_typ CAP:cap_typ HBT:hbt_typ DIO:dio_tt; do \
	    echo ".lib $(MODELS)/corner$${part%%:*}.lib $${part#*:}"; done; \
	  echo ".option method=gear reltol=1e-4"; \
	  for cell in $(NETLISTS); do echo ".include $(CURDIR)/$$cell"; done; \
	  tail -n +2 benches/demo.sp; } > $(DEMO)/benches/demo.sp
	cd $(DEMO)/benches && ngspice -b demo.sp > demo.log 2>&1; status=$$?; grep '^held_' demo.log; \
	  if [ $$status -ne 0 ] || grep -q '^Error' demo.log || [ $$(grep -c '^held_' demo.log) -ne 3 ]; then \
	    echo "Error: the demo run failed; see $(DEMO)/benches/demo.log"; exit 1; fi
	python3 benches/plot_waveforms.py $(DEMO)/benches/waveforms.txt $@

# TEST
# What CI runs: the measurement tests, then every sign-off configuration whole, then the open items.
test: all
	python3 -m pytest -q tests
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
