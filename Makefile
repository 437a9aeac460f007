CONFIG := signoff/rawiqmodulator.toml
MODE ?= hi
CORNER ?= tt
SEED ?= 1
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
LAYOUT_DIR := build/layout
# blocks drawn so far, each simulated from its merged extraction
BLOCKS := iq_core lo_buffer output_follower bias_mirror trim_dac
DRAWN := $(filter $(BLOCKS),$(basename $(notdir $(wildcard layout/*.tcl))))
MERGED_ALL := $(DRAWN:%=$(LAYOUT_DIR)/%.merged.spice)
# the assembled top, placed from the blocks' gds
TOP_MERGED := $(LAYOUT_DIR)/rawiqmodulator.merged.spice
TOP_CONFIG := signoff/rawiqmodulator_top.toml

# process corner to the configuration's corner of that process
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_ss_cold := ss_cold
corner_ff_hot := ff_hot
CORNER_NAME = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff, not '$(CORNER)'))

# each corner's own temperature, as the configuration's corners give it
# only the command line overrides it, because TEMP in the environment is often a folder
temp_tt := 27
temp_ss_cold := -20
temp_ff_hot := 85
ifneq ($(origin TEMP),command line)
TEMP = $(temp_$(CORNER_NAME))
endif

AT_CORNER = --corner $(CORNER_NAME) --at temp=$(TEMP) --samples 0

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim lo-sweep mc power headroom sumcap test pytest signoff check-mode

check-mode:
	@case "$(MODE)" in hi|lo) ;; *) echo "MODE must be hi or lo, not '$(MODE)'" >&2; exit 2;; esac

sim: check-mode $(MERGED_ALL)
	signoff sim $(CONFIG) tx_$(MODE) $(AT_CORNER)

lo-sweep: check-mode $(MERGED_ALL)
	signoff sim $(CONFIG) sweep_$(MODE) $(AT_CORNER)

mc: $(MERGED_ALL)
	signoff sim $(CONFIG) tx_hi tx_lo --corner tt --samples 16 --seed $(SEED)

# the carrier-trim search on the 16 samples of a seed, with the codes and the carrier before and after
TRIM_DIR := build/trim
.PHONY: trim
trim: $(MERGED_ALL)
	signoff sim $(CONFIG) trim --corner $(CORNER_NAME) --samples 16 --seed $(SEED) --out $(TRIM_DIR)
	$(PYTHON) -m rawiqmodulator.trim table $(TRIM_DIR)

power: $(MERGED_ALL)
	signoff sim $(CONFIG) power $(AT_CORNER)

headroom: $(MERGED_ALL)
	signoff sim $(CONFIG) headroom $(AT_CORNER)

sumcap: $(MERGED_ALL)
	signoff sim $(CONFIG) sumcap $(AT_CORNER)

# the model at one corner, with a 16-qam record through it
.PHONY: model lo-drive compression evm-drive
MODEL_DIR := build/model
LO_AMPS := 0.05,0.075,0.1,0.125,0.15
qam_bench_hi := qam16
qam_bench_lo := qam16_lo

model: check-mode $(MERGED_ALL)
	$(PYTHON) -m rawiqmodulator.model --corner $(CORNER) --mode $(MODE) --qam16

# records too long for ci: the model's gain against lo amplitude (each point from its own
# session of the whole modulator, beside the transistors' tone run) and against input level
lo-drive: $(MERGED_ALL)
	signoff sim $(CONFIG) model --corner $(CORNER_NAME) --samples 0 --at lo_amp=$(LO_AMPS) -j 3 --out $(MODEL_DIR)/lo_drive
	$(PYTHON) -m rawiqmodulator.records lo-drive $(MODEL_DIR)/lo_drive --run "make lo-drive CORNER=$(CORNER)" --out $(MODEL_DIR)/lo_drive.json

compression: $(MERGED_ALL)
	signoff sim $(CONFIG) model --corner $(CORNER_NAME) --samples 0 --out $(MODEL_DIR)/compression
	$(PYTHON) -m rawiqmodulator.records compression $(MODEL_DIR)/compression/spec/model/$(CORNER_NAME)/params.json --out $(MODEL_DIR)/compression.json

# the model's 16-qam evm against the record's peak level, up to the top of the compression fit
evm-drive: check-mode $(MERGED_ALL)
	signoff sim $(CONFIG) $(qam_bench_$(MODE)) --corner $(CORNER_NAME) --samples 0 --out $(MODEL_DIR)/evm_drive_$(MODE)
	$(PYTHON) -m rawiqmodulator.records evm-drive $(MODEL_DIR)/evm_drive_$(MODE)/spec/$(qam_bench_$(MODE))/$(CORNER_NAME)/params.json \
		--run "make evm-drive CORNER=$(CORNER) MODE=$(MODE)" --out $(MODEL_DIR)/evm_drive_$(MODE).json

# crossing runs, outside ci
# CROSSING=name,... runs only those corners. The core is drawn first and simulated from its extraction
.PHONY: crossings
CROSSING_CONFIG := benches/crossings.toml
crossings: $(MERGED_ALL)
	signoff sim $(CROSSING_CONFIG) headroom core_headroom tx_hi tx_lo $(if $(CROSSING),--corner $(CROSSING)) --samples 0 -j 3

# drawn blocks: magic draws each from its own script, signoff extracts it, and the
# extraction's fingers are merged back into one device each for simulation
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# schematic files behind each block's lvs
sources_iq_core := spice/iq_core.spice spice/gilbert_cell.spice spice/summing_load.spice
sources_lo_buffer := spice/lo_buffer.spice
sources_output_follower := spice/output_follower.spice
sources_bias_mirror := spice/bias_mirror.spice
sources_trim_dac := spice/trim_dac.spice
sources_top := spice/rawiqmodulator.spice $(sources_iq_core) $(sources_lo_buffer) $(sources_output_follower) $(sources_bias_mirror) $(sources_trim_dac)

.PHONY: draw drawn layout pex
# every drawn block and the top, redrawn only where older than their sources
drawn: $(MERGED_ALL) $(TOP_MERGED)

draw:
	rm -f $(MERGED_ALL) $(TOP_MERGED)
	$(MAKE) $(MERGED_ALL) $(TOP_MERGED)

# signoff extract refuses a missing extracted file, so the block's merged path is emptied for it
.SECONDEXPANSION:
$(LAYOUT_DIR)/%.merged.spice: layout/%.tcl layout/draw.tcl rawiqmodulator/fingers.py $$(sources_$$*)
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/$*.gds $@
	$(MAGIC) layout/$*.tcl > $(LAYOUT_DIR)/$*.magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/$*.magic.log; exit 1; }
	test -s $(LAYOUT_DIR)/$*.gds || { tail -20 $(LAYOUT_DIR)/$*.magic.log; echo "magic wrote no $*.gds" >&2; exit 1; }
	signoff extract signoff/$*.toml $* -D merged=
	$(PYTHON) -m rawiqmodulator.fingers build/extracted/$*.spice $@ --schematic $(sources_$*) --cell $*

# the top's own configuration is named apart, because signoff/rawiqmodulator.toml holds the models
$(TOP_MERGED): layout/rawiqmodulator.tcl layout/draw.tcl rawiqmodulator/fingers.py $(sources_top) $(MERGED_ALL)
	rm -f $(LAYOUT_DIR)/rawiqmodulator.gds $(LAYOUT_DIR)/rawiqmodulator.lef $@
	$(MAGIC) layout/rawiqmodulator.tcl > $(LAYOUT_DIR)/rawiqmodulator.magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/rawiqmodulator.magic.log; exit 1; }
	test -s $(LAYOUT_DIR)/rawiqmodulator.gds || { tail -20 $(LAYOUT_DIR)/rawiqmodulator.magic.log; echo "magic wrote no rawiqmodulator.gds" >&2; exit 1; }
	test -s $(LAYOUT_DIR)/rawiqmodulator.lef || { tail -20 $(LAYOUT_DIR)/rawiqmodulator.magic.log; echo "magic wrote no rawiqmodulator.lef" >&2; exit 1; }
	signoff extract $(TOP_CONFIG) rawiqmodulator -D merged=
	$(PYTHON) -m rawiqmodulator.fingers build/extracted/rawiqmodulator.spice $@ --schematic $(sources_top) --cell rawiqmodulator

layout: draw
	@for config in $(DRAWN:%=signoff/%.toml) $(TOP_CONFIG); do \
		echo "signoff run $$config --only drc,lvs"; \
		signoff run $$config --only drc,lvs || exit 1; \
	done

# pictures of the drawn core, the trim dac and the top for the readme, rendered with kLayout's python module
PYTHON_EXE ?= /opt/eda/bin/python3
doc/iq_core_layout.png: layout/render.py
	test -s $(LAYOUT_DIR)/iq_core.gds || { echo "no drawn core: run make layout first" >&2; exit 1; }
	$(PYTHON_EXE) layout/render.py $(LAYOUT_DIR)/iq_core.gds $@ --width 900

doc/trim_dac_layout.png: layout/render.py
	test -s $(LAYOUT_DIR)/trim_dac.gds || { echo "no drawn trim dac: run make layout first" >&2; exit 1; }
	$(PYTHON_EXE) layout/render.py $(LAYOUT_DIR)/trim_dac.gds $@ --width 600 --cell trim_dac

doc/rawiqmodulator_layout.png: layout/render.py
	test -s $(LAYOUT_DIR)/rawiqmodulator.gds || { echo "no drawn top: run make layout first" >&2; exit 1; }
	$(PYTHON_EXE) layout/render.py $(LAYOUT_DIR)/rawiqmodulator.gds $@ --width 900 --cell rawiqmodulator

# datasheet and its plots in doc/, from the last sign-off runs, make lo-drive and the model
.PHONY: datasheet
datasheet:
	$(PYTHON) doc/datasheet.py

pex: $(MERGED_ALL) $(TOP_MERGED)
	signoff sim $(CONFIG) tx_hi tx_lo sweep_hi sweep_lo $(AT_CORNER)
	signoff sim $(TOP_CONFIG) top_tx $(AT_CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: draw
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done
