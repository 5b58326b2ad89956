PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

BUILD := build
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LEAF_CELLS := delay_unit bias_gen swap_mux arbiter trim_bank
LEAF_NETLISTS := $(LEAF_CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists decoder layout clean

all: netlists decoder layout

netlists: $(LEAF_NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

decoder: $(BUILD)/spice/tdc_decoder.sp

$(BUILD)/decoder/tdc_decoder.v: rtl/tdc_decoder.sv scripts/synth_decoder.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp DECODER_NETLIST=$@ yosys -q -l $(@D)/synth.log -c scripts/synth_decoder.tcl

$(BUILD)/spice/tdc_decoder.sp: $(BUILD)/decoder/tdc_decoder.v scripts/verilog_to_spice.py
	@mkdir -p $(@D)
	python3 scripts/verilog_to_spice.py $< -o $@
	@grep -q '^\.subckt tdc_decoder ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 start_q stop_q code0 code1 code2 code3 code4 code5 code6 code7 done vdd vss$$' $@ \
	  || { echo "unexpected port list in $@"; exit 1; }

# lsb_stage: layout drawn by Magic, its schematic for LVS, and a picture for the documents
layout: $(BUILD)/lsb_stage/lsb_stage.gds $(BUILD)/lsb_stage/lsb_stage.spice doc/lsb_stage_layout.png

$(BUILD)/lsb_stage/lsb_stage.gds: scripts/lsb_stage_layout.tcl
	@mkdir -p $(@D)
	cd $(@D) && LSB_STAGE_GDS=lsb_stage.gds magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1
	@grep -q 'Generating output for cell lsb_stage' $(@D)/magic.log || { echo "no layout in $@"; rm -f $@; exit 1; }

$(BUILD)/lsb_stage/lsb_stage.spice: $(BUILD)/xschem/arbiter.spice $(BUILD)/xschem/swap_mux.spice \
  $(BUILD)/xschem/delay_unit.spice spice/swap_stage.sp spice/lsb_stage.sp
	@mkdir -p $(@D)
	{ cat $(wordlist 1,3,$^); awk '/^\.subckt hold_chain /,/^\.ends/' spice/swap_stage.sp; cat spice/lsb_stage.sp; } > $@

doc/lsb_stage_layout.png: $(BUILD)/lsb_stage/lsb_stage.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

clean:
	rm -rf $(BUILD)

# the whole check: build, sign-off on every configuration, measurement tests
.PHONY: check sim
check: all
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config; \
	done
	python3 -m pytest -q tests

# one whole-converter run at typical, printing its codes
sim: all
	signoff sim signoff/rostime.toml sequence --corner tt
