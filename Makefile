PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# The path keeps a copy of the tree, such as a planted fault's, on its own sources and not on the
# editable install's, which points at the tree that made the virtual environment.
RUN := PYTHONPATH=$(CURDIR) $(PY)
GDS := build/gds

MOS_CELLS := nfet_0p42x0p15 nfet_2x0p15_nf4 nfet_1x8 nfet_80x0p5_nf16 nfet_548p9x2_nf20 \
	pfet_0p42x0p15 pfet_2x0p15_nf4 pfet_1p2x8 pfet_16x4_nf4 pfet_548p9x2_nf20
MIM_CELLS := mim_10x10 mim_3x3 mim_5x5 mim_5x30 mim_split5 mim_split10 mim_split15
ROUTE_CELLS := route_mos route_dense route_mirror
RES_CELLS := res_0p51 res_250k res_2meg
PRIMITIVES := $(MOS_CELLS) via_li1_met4 ptap_ring nwell_ring $(MIM_CELLS) $(ROUTE_CELLS) $(RES_CELLS)
MIRROR_CELLS := mirror_cc mirror_id mirror_bias mirror_bias_24x3
CORE_CELLS := core buffer
LAYOUTS := $(PRIMITIVES:%=$(GDS)/%.gds) $(MIRROR_CELLS:%=$(GDS)/%.gds) $(GDS)/bank.gds $(CORE_CELLS:%=$(GDS)/%.gds) \
	$(GDS)/xosc.gds $(GDS)/xosc_tr.gds
PICTURES := $(MIRROR_CELLS:%=build/doc/%.png) build/doc/bank.png $(CORE_CELLS:%=build/doc/%.png) build/doc/xosc.png \
	build/doc/rneg_ss.png

SOURCES := isoplate/*.py isoplate/model_limits.csv Makefile $(VENV)/done

.PHONY: all signoff test check-layout check-matched bank-schematic bank-wiring block-wiring net-stats early-extracted twin-check bench route-bench loop-cost mc crossings crossings-extracted crossings-transient record-study core-op buffer model-limits mim-study mim-sizes mirror-study pelgrom gmid pictures clean

all: $(LAYOUTS) $(PICTURES)

# SET-UP
$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# LAYOUTS
$(GDS)/nfet_0p42x0p15.gds: ARGS := nfet_01v8 0.42 0.15 1
$(GDS)/nfet_2x0p15_nf4.gds: ARGS := nfet_01v8 2 0.15 4
$(GDS)/nfet_1x8.gds: ARGS := nfet_01v8 1 8 1
$(GDS)/nfet_80x0p5_nf16.gds: ARGS := nfet_01v8 80 0.5 16
$(GDS)/nfet_548p9x2_nf20.gds: ARGS := nfet_01v8 548.9 2 20
$(GDS)/pfet_0p42x0p15.gds: ARGS := pfet_01v8 0.42 0.15 1
$(GDS)/pfet_2x0p15_nf4.gds: ARGS := pfet_01v8 2 0.15 4
$(GDS)/pfet_1p2x8.gds: ARGS := pfet_01v8 1.2 8 1
$(GDS)/pfet_16x4_nf4.gds: ARGS := pfet_01v8 16 4 4
$(GDS)/pfet_548p9x2_nf20.gds: ARGS := pfet_01v8 548.9 2 20
$(MOS_CELLS:%=$(GDS)/%.gds): $(GDS)/%.gds: cells/mos_cell.py $(SOURCES)
	@mkdir -p $(GDS)
	$(RUN) cells/mos_cell.py $(ARGS) $* $@

$(GDS)/via_li1_met4.gds: cells/via_cell.py $(SOURCES)
	@mkdir -p $(GDS)
	$(RUN) cells/via_cell.py li1 met4 1 via_li1_met4 $@

$(GDS)/ptap_ring.gds: cells/ring_cell.py $(SOURCES)
	@mkdir -p $(GDS)
	$(RUN) cells/ring_cell.py ptap 2 ptap_ring $@

$(GDS)/nwell_ring.gds: cells/ring_cell.py $(SOURCES)
	@mkdir -p $(GDS)
	$(RUN) cells/ring_cell.py nwell 2 nwell_ring $@

$(GDS)/mim_10x10.gds: ARGS := 100 1 10 --dummies none
$(GDS)/mim_3x3.gds: ARGS := 1840.41 9 14.3 --rows 3 --dummies ring
$(GDS)/mim_5x5.gds: ARGS := 25 1 5
$(GDS)/mim_5x30.gds: ARGS := 150 1 5
$(GDS)/mim_split5.gds: ARGS := 1099.89 5 6.6 --bus 16 --bar 4
$(GDS)/mim_split10.gds: ARGS := 1099.89 10 6.6 --bus 16 --bar 4
$(GDS)/mim_split15.gds: ARGS := 1099.89 15 6.6 --bus 16 --bar 4
$(MIM_CELLS:%=$(GDS)/%.gds): $(GDS)/%.gds: cells/mim_cell.py $(SOURCES)
	@mkdir -p $(GDS)
	$(RUN) cells/mim_cell.py $(ARGS) $* $@

$(GDS)/route_mos.gds: ARGS := mos
$(GDS)/route_dense.gds: ARGS := dense
$(GDS)/route_mirror.gds: ARGS := mirror
$(ROUTE_CELLS:%=$(GDS)/%.gds): $(GDS)/%.gds: cells/route_cell.py $(SOURCES)
	@mkdir -p $(GDS)
	$(RUN) cells/route_cell.py $(ARGS) $* $@

$(GDS)/res_0p51.gds: ARGS := 0.51 1
$(GDS)/res_250k.gds: ARGS := 6.805 5
$(GDS)/res_2meg.gds: ARGS := 13.585 20
$(RES_CELLS:%=$(GDS)/%.gds): $(GDS)/%.gds: cells/res_cell.py $(SOURCES)
	@mkdir -p $(GDS)
	$(RUN) cells/res_cell.py $(ARGS) $* $@

$(GDS)/mirror_cc.gds: ARGS := cc
$(GDS)/mirror_id.gds: ARGS := id
$(GDS)/mirror_bias.gds: ARGS := bias
$(GDS)/mirror_bias_24x3.gds: ARGS := bias_24x3
$(MIRROR_CELLS:%=$(GDS)/%.gds): $(GDS)/%.gds: cells/mirror_cell.py $(SOURCES)
	@mkdir -p $(GDS)
	$(RUN) cells/mirror_cell.py $(ARGS) $* $@

# The bank's schematic is generated from the same description as its layout.
$(GDS)/bank.gds: cells/bank_cell.py $(SOURCES)
	@mkdir -p $(GDS)
	$(RUN) cells/bank_cell.py --schematic build/bank.spice bank $@
	cmp -s build/bank.spice cells/bank.spice || { echo "cells/bank.spice is stale: make bank-schematic"; exit 1; }

$(CORE_CELLS:%=$(GDS)/%.gds): $(GDS)/%.gds: cells/core_cell.py cells/xosc.spice $(SOURCES)
	@mkdir -p $(GDS)
	$(RUN) cells/core_cell.py $* $@

# The block's twin xosc_tr is the same drawing under another top-cell name, extracted with "c" for the transients.
$(GDS)/xosc.gds: cells/block_cell.py cells/xosc.spice $(SOURCES)
	@mkdir -p $(GDS)
	$(RUN) cells/block_cell.py --twin $(GDS)/xosc_tr.gds $@

$(GDS)/xosc_tr.gds: $(GDS)/xosc.gds

# wiring resistance of the bank from its rc extraction, against the budget of 3 Ohm
bank-wiring: $(GDS)/bank.gds
	signoff extract signoff/matched.toml bank
	$(RUN) -m isoplate.measure.wiring build/extracted/bank.spice --budget 3 --path xi:XI:cap_mim:0 \
		--path xo:XO:cap_mim:0 --path return:VSS:nfet:0+2:1=^TRIM

# wiring of the block from its rc extraction: XI and XO to the bank's plates and the Pierce nfet, the bank's
# returns from the Pierce nfet's source, and the XI and XO routes across the channel between core (x <= -16 um)
# and bank (x >= -8 um), against 3 Ohm a path and 2% between the routes
block-wiring: $(GDS)/xosc.gds
	signoff extract signoff/xosc.toml xosc
	$(RUN) -m isoplate.measure.blockwiring build/extracted/xosc.spice --budget 3 --match 2 \
		--channel=-16,-113.4,-8,113.4

# resistors and nodes of each net of the rc netlists by layer, and the shorted dummy devices; NET_CELLS and
# NET_CONFIG name other cells, such as core and buffer in signoff/xosc.toml
NET_CELLS ?= bank mirror_bias_24x3
NET_CONFIG ?= signoff/matched.toml
net-stats: $(VENV)/done $(filter $(LAYOUTS),$(NET_CELLS:%=$(GDS)/%.gds))
	signoff extract $(NET_CONFIG) $(NET_CELLS)
	@for cell in $(NET_CELLS); do $(RUN) -m isoplate.measure.netstats build/extracted/$$cell.spice || exit 1; done

# Rneg at ss and the duty deck's CPU time per simulated us on the extracted core, buffer and bank, outside CI,
# then the net table of each of their rc netlists, on the newest of Magic's rc files of each cell
EARLY_CELLS := core buffer bank
early-extracted: $(VENV)/done $(EARLY_CELLS:%=$(GDS)/%.gds)
	$(RUN) -m isoplate.early
	@for cell in $(EARLY_CELLS); do $(RUN) -m isoplate.measure.netstats build/early/rc/$$cell.spice || exit 1; done

# the duty bench at tt on the block's rc netlist against its "c" twin xosc_tr, outside CI (about an hour)
twin-check: $(VENV)/done $(GDS)/xosc.gds
	$(RUN) -m isoplate.twin

# rewrite the committed schematic of the bank from its description
bank-schematic: $(VENV)/done
	@mkdir -p $(GDS)
	$(RUN) cells/bank_cell.py --schematic cells/bank.spice bank $(GDS)/bank.gds

# GEOMETRIC CHECK
# cell:units:pattern of every matched structure, with the unit sizes (such as pfet_24x3, or several joined by
# commas) as a fourth field in a cell that holds other groups beside it; RINGED cells are checked for their rings
# alone. check-matched holds the structures of signoff/matched.toml, whose planted fault breaks the mirror
# generator that the core also draws with. In the block, P1 and P2 and the bank's units (whole and half) are
# checked again, so that a ring deleted inside the block's ring fails there as well. check-layout runs every
# check before it fails, so that a fault of the bank is reported by the bank's check and the block's.
MATCHED := mirror_cc:mos:common-centroid mirror_id:mos:interdigitated mirror_bias:mos:common-centroid \
	mirror_bias_24x3:mos:common-centroid bank:mim:common-centroid
BLOCK_MATCHED := core:mos:common-centroid:pfet_24x3 xosc:mos:common-centroid:pfet_24x3 \
	xosc:mim:common-centroid:mim_14p3x14p3,mim_7p15x14p3
RINGED := $(RES_CELLS) route_mos buffer xosc

# the shell loop over cell:units:pattern[:sizes] entries; a failed check sets status and the loop goes on
check-entries = for entry in $(1); do \
	set -- $$(echo $$entry | tr : ' '); \
	$(RUN) -m isoplate.check $(GDS)/$$1.gds --units $$2 --pattern $$3 $${4:+--select $$4} \
		--report build/check/$$1_$$2.txt || status=1; \
	done

check-layout: $(MIRROR_CELLS:%=$(GDS)/%.gds) $(GDS)/bank.gds $(GDS)/core.gds $(RINGED:%=$(GDS)/%.gds)
	@status=0; $(call check-entries,$(MATCHED) $(BLOCK_MATCHED)); \
	for cell in $(RINGED); do \
		$(RUN) -m isoplate.check $(GDS)/$$cell.gds --rings-only --report build/check/$${cell}_rings.txt || status=1; \
	done; exit $$status

check-matched: $(MIRROR_CELLS:%=$(GDS)/%.gds) $(GDS)/bank.gds
	@status=0; $(call check-entries,$(MATCHED)); exit $$status

# SIGN-OFF
signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/matched.toml
	signoff run signoff/xosc.toml

test: all
	$(MAKE) check-layout
	signoff run signoff/primitives.toml
	signoff run signoff/matched.toml
	signoff run signoff/xosc.toml
	@echo "signoff/pending:"
	@cat signoff/pending
	$(PY) -m pytest -q

bench: $(VENV)/done
	$(RUN) scripts/bench_generators.py

# one route of a fixed random set of nets on 200 x 200 um
route-bench: $(VENV)/done
	$(RUN) scripts/route_bench.py

# the bins where ngspice's model check can fail, read from the kit with ngspice
model-limits: $(VENV)/done
	$(RUN) scripts/model_limits.py isoplate/model_limits.csv

# strap coverage and bus width of the MIM arrays, for doc/segmentation.md
mim-study: $(VENV)/done
	$(RUN) scripts/mim_study.py

# formula error of MIM units against their size and of least-size arrays, for doc/segmentation.md
mim-sizes: $(VENV)/done
	$(RUN) scripts/mim_sizes.py

# Rneg at ss of the block against the variant without its amplitude loop, for doc/core.md
loop-cost: $(VENV)/done
	$(RUN) -m isoplate.loopcost

# the core's mirror bench with 300 samples at tt, ss and ff, for doc/core.md
mc: $(VENV)/done
	signoff sim signoff/xosc.toml mirror --schematic --corner tt,ss,ff --samples 300 --out build/mc
	@cat build/mc/spec/table.md

# the core's short benches and the power-up at every process, its own and the other passive corners, -40 and
# 125 C and 1.62 and 1.98 V, for doc/core.md
CROSSINGS := tt,ss,ff,sf,fs,tt_passives_low,tt_passives_high,ss_passives_low,ff_passives_high
CROSSINGS := $(CROSSINGS),sf_passives_low,sf_passives_high,fs_passives_low,fs_passives_high
crossings: $(VENV)/done
	signoff sim signoff/studies.toml rneg supply mirror powerup --schematic --corner $(CROSSINGS) \
		--at temp=-40,125 --at vdd=1.62,1.98 --out build/crossings
	@cat build/crossings/spec/table.md

# the buffer alone and the duty transients at every process against both passive corners, at the same
# temperatures and supplies; about 40 minutes on 8 cores
# the same crossings on the block's extractions, and the start-up bench at its slowest crossing
crossings-extracted: $(VENV)/done $(GDS)/xosc.gds
	signoff sim signoff/studies.toml rneg supply powerup --corner $(CROSSINGS) \
		--at temp=-40,125 --at vdd=1.62,1.98 --out build/crossings_extracted
	@cat build/crossings_extracted/spec/table.md
	signoff sim signoff/studies.toml startup --corner ss_passives_high --at temp=-40 --at vdd=1.62 \
		--out build/crossings_startup
	@cat build/crossings_startup/spec/table.md

CROSSINGS_TRANSIENT := tt,tt_passives_low,tt_passives_high,ss,ss_passives_low,ff,ff_passives_high,sf_passives_low
CROSSINGS_TRANSIENT := $(CROSSINGS_TRANSIENT),sf_passives_high,fs_passives_low,fs_passives_high
crossings-transient: $(VENV)/done
	signoff sim signoff/studies.toml buffer duty --schematic --corner $(CROSSINGS_TRANSIENT) \
		--at temp=-40,125 --at vdd=1.62,1.98 --out build/crossings_transient
	@cat build/crossings_transient/spec/table.md

# the shortest duty record that settles at tt, ss and ff, from 20 us of XI at codes 0 and 31, for doc/core.md
record-study: $(VENV)/done
	signoff sim signoff/studies.toml record --schematic --corner tt,ss,ff --out build/record
	$(RUN) -m isoplate.record $(foreach corner,tt ss ff,$(foreach code,0 31,build/record/spec/record/$(corner)/record_code$(code).txt))

# the core's operating point at tt, ss and ff with 10 uA out of the pin, for doc/core.md
core-op: $(VENV)/done
	signoff sim signoff/studies.toml op --schematic --corner tt,ss,ff --out build/op

# the squaring buffer alone on a sine of 0.2 to 0.8 V at tt, ss and ff, for doc/core.md
buffer: $(VENV)/done
	signoff sim signoff/studies.toml buffer --schematic --corner tt,ss,ff --out build/buffer
	@cat build/buffer/spec/table.md

# schematic Monte Carlo of bias-mirror sizes, for doc/matched.md
mirror-study: $(VENV)/done
	$(RUN) scripts/mirror_study.py

# Pelgrom sigma of each mirror against the Monte Carlo sigma of the last matched sign-off
pelgrom: $(VENV)/done
	$(RUN) -m isoplate.pelgrom

# gm/ID sizes of the Pierce nfet at four lengths and their Rneg at ss, at W and at W/3
gmid: $(VENV)/done
	$(RUN) scripts/gmid.py

# pictures of the mirrors for doc/matched.md, and of the core for doc/core.md; the waveforms at ss take the
# duty transient of two minutes, so they are drawn here and not by make
pictures: $(PICTURES) build/doc/duty_ss.png
$(filter-out build/doc/rneg_ss.png,$(PICTURES)): build/doc/%.png: $(GDS)/%.gds scripts/picture.py
	@mkdir -p build/doc
	$(RUN) scripts/picture.py $< $@

# Rneg against the trim code at ss on the block's schematic, for doc/core.md
build/doc/rneg_ss.png: cells/xosc.spice cells/bank.spice benches/rneg.sp scripts/plot_rneg.py $(VENV)/done
	@mkdir -p build/doc
	signoff sim signoff/xosc.toml rneg --corner ss --schematic --out build/plot
	$(RUN) scripts/plot_rneg.py $@ "9.5 uA=build/plot/spec/rneg/ss_iref_9.5u/rneg.txt" \
		"10.5 uA=build/plot/spec/rneg/ss_iref_10.5u/rneg.txt"

# XI, XO and CLKOUT over the last periods at ss and code 31, for doc/core.md
build/doc/duty_ss.png: cells/xosc.spice cells/bank.spice benches/duty.sp scripts/plot_wave.py $(VENV)/done
	@mkdir -p build/doc
	signoff sim signoff/xosc.toml duty --corner ss --schematic --out build/plot_duty
	$(RUN) scripts/plot_wave.py $@ build/plot_duty/spec/duty/ss/duty_code31.txt --title "at ss, code 31"

clean:
	rm -rf build
