# kastel-ladder build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUN_CONFIGS := $(filter-out $(LIMITS) signoff/blocks.corners.toml,$(CONFIGS))

RTL := rtl/ladder_decoder.sv rtl/ladder_cosim.sv
COSIM := build/rtl/ladder_cosim.vvp

.PHONY: all rtl model stimuli decoder-bench blocks linearity-transient pytest signoff test clean

all: rtl layout model
	$(SIGNOFF) sim signoff/ladder.toml function --corner tt

rtl: $(COSIM)

# channel model, compiled for ngspice
MODEL := build/model/ladder.osdi

model: $(MODEL)

$(MODEL): model/ladder.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

stimuli:
	$(PYTHON) -m ladder.stimulus

# self-checking decoder bench, compiled afresh on every call
decoder-bench:
	mkdir -p build/tb
	iverilog -g2012 -o build/tb/ladder_decoder_tb.vvp rtl/ladder_decoder.sv tb/ladder_decoder_tb.sv
	vvp -n build/tb/ladder_decoder_tb.vvp

# Block benches, one corner a call, outside CI. Results land in build/blocks/.
BLOCK_BENCHES := bias enable bias_psrr buffer_loop buffer_step buffer_psrr tree string
CORNERS := tt ss_cold ss_hot ff_hot

blocks:
	rm -rf build/blocks && mkdir -p build/blocks
	@status=0; for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/ladder.toml $$bench --corner $$corner >> build/blocks/$$bench.txt 2>&1 \
			|| { echo "$$bench at $$corner failed"; status=1; }; \
	done; done; cat build/blocks/*.txt; exit $$status

# Linearity at typical without mismatch, by the whole channel's transient and by the linearity bench,
# with the largest difference of any code. The transient takes about 9 minutes.
RECORD := build/signoff/record

linearity-transient: rtl layout model
	$(SIGNOFF) sim signoff/ladder.toml linearity_transient --corner tt --samples 0 --out $(RECORD).transient
	$(SIGNOFF) sim signoff/ladder.toml linearity --corner tt --samples 0 --out $(RECORD).linearity
	$(PYTHON) -m ladder.compare $(RECORD).transient/spec/linearity_transient/tt $(RECORD).linearity/spec/linearity/tt

pytest: model
	$(PYTHON) -m pytest -q tests

signoff: rtl layout model
	@status=0; for config in $(RUN_CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build

# Drawn leaves, one Magic script a block, each writing build/layout/ladder_CELL.gds. The first string
# and the buffer also write their placements for the gradient checks, and the buffer and the enable
# print the resistance of their DC returns. `layout-png` redraws the datasheet pictures (it
# needs KLayout).
# Magic writes each MOS finger as a device, which made every channel bench about twice as slow as on
# the schematic. The channel simulates the leaves with MOS from build/merged/, Magic's extraction of
# each with its parallel fingers joined into one device.
MERGED_CONFIGS := buffer bias enable trees
MERGED_CELLS := ladder_buffer ladder_bias ladder_enable ladder_tree_a ladder_tree_b ladder_tree_f
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STRING1_GDS := build/layout/ladder_string1.gds
STRING1_PLACEMENT := build/layout/string1_placement.txt

.PHONY: layout layout-png layout-string1 layout-string2 layout-buffer layout-bias layout-enable layout-trees

layout: layout-string1 layout-string2 layout-buffer layout-bias layout-enable layout-trees
	mkdir -p build/merged
	for config in $(MERGED_CONFIGS); do $(SIGNOFF) extract signoff/$$config.toml || exit 1; done
	for cell in $(MERGED_CELLS); do \
		$(PYTHON) -m ladder.netlist build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

layout-string1:
	mkdir -p build/layout
	rm -f $(STRING1_GDS) $(STRING1_PLACEMENT)
	$(MAGIC) layout/string1.tcl </dev/null
	test -s $(STRING1_GDS) && test -s $(STRING1_PLACEMENT)
	$(PYTHON) -m ladder.placement $(STRING1_PLACEMENT)

PLAIN_LAYOUTS := layout-string2 layout-bias layout-enable

$(PLAIN_LAYOUTS): layout-%:
	mkdir -p build/layout
	rm -f build/layout/ladder_$*.gds
	$(MAGIC) layout/$*.tcl </dev/null
	test -s build/layout/ladder_$*.gds

BUFFER_GDS := build/layout/ladder_buffer.gds
BUFFER_PLACEMENT := build/layout/buffer_placement.txt

layout-buffer:
	mkdir -p build/layout
	rm -f $(BUFFER_GDS) $(BUFFER_PLACEMENT)
	$(MAGIC) layout/buffer.tcl </dev/null
	test -s $(BUFFER_GDS) && test -s $(BUFFER_PLACEMENT)
	$(PYTHON) -m ladder.pair_placement $(BUFFER_PLACEMENT)

TREE_GDS := build/layout/ladder_tree_a.gds build/layout/ladder_tree_b.gds build/layout/ladder_tree_f.gds

layout-trees:
	mkdir -p build/layout
	rm -f $(TREE_GDS)
	$(MAGIC) layout/trees.tcl </dev/null
	for gds in $(TREE_GDS); do test -s $$gds || exit 1; done

LAYOUT_PNGS := string1 string2 buffer bias enable tree_a tree_b tree_f

layout-png: layout
	for cell in $(LAYOUT_PNGS); do klayout -zz -rd cell=$$cell -r layout/png.py || exit 1; done

# Crossing corners, outside CI: each block's shortest bench once at every corner of
# crossings/ladder.toml, one corner a call. Results land in build/crossings/.
CROSSING_BENCHES := bias_psrr buffer_psrr tree string
CROSSING_CORNERS := ff_cold ff_cold_low ff_hot_low ss_cold_rclow ss_hot_rclow ff_cold_rchigh ff_hot_rchigh

.PHONY: crossings

crossings:
	rm -rf build/crossings && mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		$(SIGNOFF) sim crossings/ladder.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
			>> build/crossings/$$bench.txt 2>&1 || { echo "$$bench at $$corner failed"; status=1; }; \
	done; done; cat build/crossings/*.txt; exit $$status

# Model INL and monotonicity yield over mismatch seeds, outside CI. The short model bench characterises
# each corner under its two samples, whose spreads are pooled, and the model then runs 10,000 seeds a
# corner, three ngspice runs at a time. Results land in build/yield/results.
YIELD_SEEDS ?= 10000
YIELD_CORNERS ?= $(CORNERS)
YIELD_PROCESSES ?= 3
YIELD_VALUES ?=

.PHONY: yield psrr-curve floor-case

yield: rtl layout model
	rm -rf build/yield && mkdir -p build/yield
	@for corner in $(YIELD_CORNERS); do \
		$(SIGNOFF) sim signoff/ladder.toml model_short --corner $$corner --out build/yield/$$corner \
			> build/yield/$$corner.txt 2>&1 || { cat build/yield/$$corner.txt; exit 1; }; \
	done
	$(PYTHON) -m ladder.yield_sweep --seeds $(YIELD_SEEDS) --processes $(YIELD_PROCESSES) --out build/yield/results \
		$(if $(YIELD_VALUES),--transistors $(YIELD_VALUES)) build/yield/*/spec/model_short/*_sample_*
	cat build/yield/results/results.md

# Test case of the model's floor, outside CI: the short model bench at each corner, then the output
# buffer at code 0 on the transistors of each corner's first sample against the offset sum.
FLOOR_CORNERS := tt ss_cold ss_hot

floor-case: rtl layout model
	rm -rf build/floor && mkdir -p build/floor
	@for corner in $(FLOOR_CORNERS); do \
		$(SIGNOFF) sim signoff/ladder.toml model_short --corner $$corner --out build/floor/$$corner \
			> build/floor/$$corner.txt 2>&1 || { cat build/floor/$$corner.txt; exit 1; }; \
	done
	$(PYTHON) -m ladder.floor --work build/floor/decks --out tests/cases/model_floor.json \
		$(foreach corner,$(FLOOR_CORNERS),build/floor/$(corner)/spec/model_short/$(corner)_sample_1)

# Supply rejection against frequency at code 512, the core alone with its selects held, outside CI.
psrr-curve: layout
	rm -rf build/psrr_ac && mkdir -p build/psrr_ac
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/ladder.toml psrr_ac --corner $$corner --out build/psrr_ac/$$corner || exit 1; \
	done
