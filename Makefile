# ----------------------------------------------------------------------------
# Makefile  kakapo-pixel build, benches and tests
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
PDK       := ihp-sg13g2
PYTHON    ?= python3
SIGNOFF   ?= signoff
CORNER    ?= tt

KIT       := $(PDK_ROOT)/$(PDK)
XSCHEMRC  := $(KIT)/libs.tech/xschem/xschemrc
XHOME     := $(CURDIR)/build/home
NETDIR    := build/netlist

export PDK_ROOT PDK

# Leaf cells and logic
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(NETDIR)/%.spice)
LOGIC := seq vco_ctl

.PHONY: all netlists test sim clean
all: netlists

# ---- Schematic netlists ------------------------------------------------------
# xschem runs in parallel can exit 1 with no netlist unless each has its own
# undo store, so every call keeps its undo in memory and HOME has a .xschem.
netlists: $(NETLISTS) $(NETDIR)/seq.spice $(LOGIC:%=$(NETDIR)/%_xspice.spice)

$(NETDIR)/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(XHOME)/.xschem $(@D)
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ---- Benches -----------------------------------------------------------------
# make sim BENCH=buf_pm CORNER=slow
sim: netlists
	$(SIGNOFF) sim signoff/pixel.toml $(BENCH) --corner $(CORNER)

# ---- Tests -------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# ---- Logic benches ------------------------------------------------------------
# Each testbench prints its own counts; the sums are the sign-off figures, and
# a bench that can't run or prints no count leaves no sum, so the row fails.
LOGIC_BENCHES := $(LOGIC:%=build/rtl/%_tb.vvp)

build/rtl/%_tb.vvp: rtl/%_tb.sv rtl/%.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

.PHONY: seq_tb
seq_tb: $(LOGIC_BENCHES)
	@failures=0; unknown=0; \
	for bench in $^; do \
	  log=$$(vvp -n $$bench) || { echo "$$bench: vvp failed"; exit 1; }; \
	  echo "$$log" | grep -v -E '^(failures|reset_unknown) = '; \
	  count=$$(echo "$$log" | sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p'); \
	  flagged=$$(echo "$$log" | sed -n 's/^reset_unknown = \([0-9][0-9]*\)$$/\1/p'); \
	  if [ -z "$$count" ] || [ -z "$$flagged" ]; then echo "$$bench: no count printed"; exit 1; fi; \
	  echo "$$bench: failures $$count, reset_unknown $$flagged"; \
	  failures=$$((failures + count)); unknown=$$((unknown + flagged)); \
	done; \
	echo "failures = $$failures"; echo "reset_unknown = $$unknown"

# ---- Logic through the stock flow ---------------------------------------------
# Both logic blocks through OpenROAD-flow-scripts at the slow and fast corners,
# in build/flow; the same script is the bench seq_flow
.PHONY: flow
flow:
	flow/run.sh

# ---- Sequencer as kit cells ----------------------------------------------------
# Synthesis to the kit's cells at the typical Liberty corner, written as a
# SPICE netlist so the sequencer runs as transistors in the chain
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
SEQ_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

build/seq/seq.json: rtl/seq.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang $< --top seq; synth -top seq -flatten; \
	  dfflibmap -liberty $(SEQ_LIB); abc -liberty $(SEQ_LIB); opt_clean -purge; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; write_json $@"

$(NETDIR)/seq.spice: build/seq/seq.json scripts/seq_spice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/seq_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# ---- Logic as XSPICE -------------------------------------------------------------
# Every logic module as generic gates, run as XSPICE registers and gates
# behind kit port buffers. The kit flip-flops as transistors stall ngspice at
# clock edges and cost about a minute a simulated millisecond.
FLOPS := $(foreach type,P N NN0 NN1 NP0 NP1 PN0 PN1 PP0 PP1,-cell \$$_DFF_$(type)_ 01) \
         $(foreach type,NNN NNP NPN NPP PNN PNP PPN PPP,-cell \$$_DFFSR_$(type)_ 01)

build/gates/%.json: rtl/%.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang $< --top $*; synth -top $* -flatten; \
	  dfflegalize $(FLOPS); abc -g AND,NAND,OR,NOR,XOR,XNOR; opt_clean -purge; write_json $@"

$(NETDIR)/%_xspice.spice: build/gates/%.json scripts/logic_xspice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/logic_xspice.py $< $* $@

# The kit-cell sequencer alone; results are kept in doc/notes/seq-kit-flops.md
.PHONY: seq_gates
seq_gates: $(NETDIR)/seq.spice
	$(SIGNOFF) sim benches/seq_gates.toml seq_gates --corner $(CORNER)

# ---- Newton-limited MOS model ----------------------------------------------
# The kit's PSP 103 has no $limit, so ngspice stalls on NaN at switching edges
# (doc/notes/seq-kit-flops.md). This builds a limited copy from the kit's own
# source, and an ngspice start-up file that loads it in place of the kit's.
OSDI := build/osdi

$(OSDI)/psp103.osdi: models/psp103-limiting.patch
	rm -rf $(OSDI)/psp103 && mkdir -p $(OSDI)
	cp -r $(KIT)/libs.tech/verilog-a/psp103 $(OSDI)/psp103
	patch -s -d $(OSDI)/psp103 -p1 < $<
	cd $(OSDI)/psp103 && openvaf --target_cpu generic -D__NGSPICE__ psp103.va -o ../psp103.osdi

$(OSDI)/.spiceinit: $(OSDI)/psp103.osdi
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; echo "set norefvalue"; echo "set numdgt=10"; \
	  for model in mosvar psp103_nqs r3_cmc; do echo "osdi $(KIT)/libs.tech/ngspice/osdi/$$model.osdi"; done; \
	  echo "osdi $(CURDIR)/$(OSDI)/psp103.osdi"; \
	  echo "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )"; } > $@

# ---- Stand-in runs with the limited model ------------------------------------
# signoff loads the kit's psp103.osdi ahead of any the project lists, so it
# can't run the limited model. This assembles a bench through signoff sim,
# whose own run may stall, and runs that deck again with the limited model.
# The kit's flip-flops as transistors needed trtol 0.1 to toggle once an edge
# (note "Sequencer as kit transistors stalls the chain"); the logic now runs as XSPICE
# gates, so the default is ngspice's own. Pass OWN_OPTIONS=trtol=0.1 for them.
# make own BENCH=chain CORNER=tt
OWN := build/own/$(BENCH)-$(CORNER)/spec/$(BENCH)/$(CORNER)
OWN_OPTIONS ?=

.PHONY: own
own: netlists $(OSDI)/.spiceinit
	@mkdir -p build/own
	-$(SIGNOFF) sim whole/whole.toml $(BENCH) --corner $(CORNER) --out build/own/$(BENCH)-$(CORNER) \
	  > build/own/$(BENCH)-$(CORNER).log 2>&1
	sed -i 's/^\.option seed=.*/& $(OWN_OPTIONS)/' $(OWN)/run.sp
	cd $(OWN) && SPICE_USERINIT_DIR=$(CURDIR)/$(OSDI) ngspice -b run.sp > run.log 2>&1
	@grep -E '^[a-z_0-9]+ += ' $(OWN)/run.log | grep -v -E ' (failed|out of interval)' || true
	@if [ "$(BENCH)" = chain ]; then $(PYTHON) -m pixel.measure chain $(OWN)/chain.txt $(OWN)/run.log; fi

# The whole channel on the stand-in at each corner, one run a core:
# make -j3 standin
STANDIN_CORNERS ?= tt slow fast
.PHONY: standin $(STANDIN_CORNERS:%=standin-%)
standin: $(STANDIN_CORNERS:%=standin-%)
$(STANDIN_CORNERS:%=standin-%): standin-%: netlists $(OSDI)/.spiceinit
	$(MAKE) own BENCH=chain CORNER=$*

# ---- Stand-in run in CI --------------------------------------------------------
# iq at tt on the stand-in, held to the specification's iq row. The kit's
# model stops this deck within its first millisecond, so the row's 'tool:'
# entry stays pending. own runs that kit-model attempt first to assemble the deck.
.PHONY: standin-iq
standin-iq:
	$(MAKE) own BENCH=iq CORNER=tt
	$(PYTHON) -m pixel.standin signoff/pixel.limits.toml iq build/own/iq-tt/spec/iq/tt/run.log

# ---- Corner crossings --------------------------------------------------------
# Each block's shortest bench once at the crossings of the specification's
# ranges, outside CI. Results are kept in doc/crossings.md.
CROSSING_BENCHES ?= buf_dc buf_pm sh_droop pix_fs dark_level drv_balance lvl_check lvl_gap vco_step vco_cmp int_pm
CROSSING_CORNERS ?= ss_cold,ff_hot_low,ss_bcs,ff_wcs

.PHONY: crossings
crossings: netlists
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j 2 --out build/crossings

# ---- Dark level under mismatch -------------------------------------------------
# dark_level with 60 mismatch samples a corner, outside CI. The datasheet's
# dark rate is computed from these samples' mean and sigma.
DARK_SAMPLES ?= 60

.PHONY: dark-mc
dark-mc: netlists
	$(SIGNOFF) sim signoff/pixel.toml dark_level --corner tt,slow,fast \
	  --samples $(DARK_SAMPLES) -j 2 --out build/dark-mc
	$(PYTHON) -m pixel.dark build/dark-mc/spec/dark_level

# ---- Whole VCO and channel ------------------------------------------------------
# The long benches on the kit's model, outside CI. Results are kept in
# doc/whole-runs.md, failures too.
WHOLE_BENCHES ?= vco_fs vco_recover chain
WHOLE_CORNERS ?= tt,slow,fast
WHOLE_JOBS    ?= 4

.PHONY: whole
whole: netlists
	$(SIGNOFF) sim whole/whole.toml $(WHOLE_BENCHES) --corner $(WHOLE_CORNERS) \
	  -j $(WHOLE_JOBS) --out build/whole

# ---- Schematic figures ---------------------------------------------------------
# The pictures in doc/figures are generated by scripts/schematic_png.sh, which
# needs xvfb-run (Debian package xvfb)
.PHONY: schematic-png
schematic-png:
	scripts/schematic_png.sh

# ---- Datasheet plots ------------------------------------------------------------
# Rate against signal from the model bench and one pulse from drv_balance, both
# at tt; the PNGs in doc/figures are generated here
.PHONY: plots
plots: netlists layout
	$(SIGNOFF) sim signoff/pixel.toml model drv_balance --corner tt --samples 0 -j 2 --out build/plots
	@mkdir -p doc/figures
	$(PYTHON) scripts/plots.py rate doc/figures/rate.png build/plots/spec/model/tt/command.log
	$(PYTHON) scripts/plots.py pulse doc/figures/pulse.png \
	  build/plots/spec/drv_balance/tt_isel_0/balance.txt build/plots/spec/drv_balance/tt_isel_1/balance.txt

# ---- Drawn core --------------------------------------------------------------
# Magic draws vco_core with the kit's device generators; the GDS is not kept.
PYTHON_EXE ?= $(PYTHON)
MAGICRC    := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := build/layout/vco_core.gds

.PHONY: layout layout-png
layout: $(LAYOUT)

$(LAYOUT): layout/vco_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/vco_core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see $(@D)/vco_core.log)"; exit 1; }

# The picture in doc/ is generated from the GDS by scripts/layout_png.py
layout-png: $(LAYOUT)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) $(KIT)/libs.tech/klayout/tech/sg13g2.lyp doc/vco_core_layout.png

# ---- Driver balance under mismatch ----------------------------------------------
# drv_balance and drv_ratio with the same 50 seeds at slow and 30 uA, outside
# CI; both benches instance the same devices in the same order, so a seed
# draws the same mismatch in each. Results are kept in doc/drv-runs.md.
DRV_SAMPLES ?= 50
DRV_OUT     ?= build/drv-mc
DRV_MC      := $(DRV_OUT)/spec

.PHONY: drv-mc drv-train
drv-mc: netlists
	$(SIGNOFF) sim signoff/drvsim.toml drv_balance drv_ratio --corner slow --at isel=1 \
	  --samples $(DRV_SAMPLES) -j 2 --out $(DRV_OUT)
	$(PYTHON) -m pixel.drvmc $(DRV_MC)/drv_balance $(DRV_MC)/drv_ratio

# Pulse train at 476 Hz and 30 uA at each corner, and the drv-mc sample of
# largest imbalance at slow. signoff sim runs samples from the first seed on,
# so that sample's deck is drv_balance's assembled deck of the same seed with
# the train's circuit in place of the pulse's. Run drv-mc first.
TRAIN_CORNERS ?= tt,slow,fast
TRAIN_OUT     ?= build/drv-train
TRAIN_SAMPLE  := $(TRAIN_OUT)/sample

drv-train: netlists
	$(SIGNOFF) sim signoff/drvsim.toml drv_train --corner $(TRAIN_CORNERS) --at isel=1 \
	  -j 2 --out $(TRAIN_OUT)
	sample=$$($(PYTHON) -m pixel.drvmc --worst $(DRV_MC)/drv_balance $(DRV_MC)/drv_ratio) && \
	rm -rf $(TRAIN_SAMPLE) && mkdir -p $(TRAIN_SAMPLE) && \
	cp $(DRV_MC)/drv_balance/$$sample/cells.spice $(TRAIN_SAMPLE)/ && \
	{ sed '/^\.include cells\.spice$$/q' $(DRV_MC)/drv_balance/$$sample/run.sp; \
	  sed 1d benches/drv_train.sp; } > $(TRAIN_SAMPLE)/run.sp && \
	echo "$$sample" > $(TRAIN_SAMPLE)/sample
	cd $(TRAIN_SAMPLE) && SPICE_USERINIT_DIR=$(abspath $(DRV_OUT))/spice ngspice -b run.sp > run.log 2>&1
	$(PYTHON) -m pixel.drvmc --residual $(TRAIN_OUT)/spec/drv_train/*/run.log $(TRAIN_SAMPLE)/run.log
