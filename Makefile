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

# Leaf cells
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(NETDIR)/%.spice)

.PHONY: all netlists test sim clean
all: netlists

# ---- Schematic netlists ------------------------------------------------------
# xschem runs in parallel can exit 1 with no netlist unless each has its own
# undo store, so every call keeps its undo in memory and HOME has a .xschem.
netlists: $(NETLISTS) $(NETDIR)/seq.spice $(NETDIR)/seq_xspice.spice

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

# ---- Sequencer ---------------------------------------------------------------
SEQ_SOURCES := rtl/seq.sv rtl/seq_tb.sv

build/seq/seq_tb.vvp: $(SEQ_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(SEQ_SOURCES)

.PHONY: seq_tb
seq_tb: build/seq/seq_tb.vvp
	vvp -n $<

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

# The same logic as generic gates for the chain, run as XSPICE registers and
# gates behind kit port buffers. The kit flip-flops as transistors stall
# ngspice at clock edges and cost about a minute a simulated millisecond.
build/seq/seq_gates.json: rtl/seq.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang $< --top seq; synth -top seq -flatten; \
	  dfflegalize -cell \$$_DFF_PN0_ 01 -cell \$$_DFF_PN1_ 01; \
	  abc -g AND,NAND,OR,NOR,XOR,XNOR; opt_clean -purge; write_json $@"

$(NETDIR)/seq_xspice.spice: build/seq/seq_gates.json scripts/seq_xspice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/seq_xspice.py $< $@

# The kit-cell sequencer alone; results are kept in doc/notes/seq-kit-flops.md
.PHONY: seq_gates
seq_gates: $(NETDIR)/seq.spice
	$(SIGNOFF) sim benches/seq_gates.toml seq_gates --corner $(CORNER)

# The VCO schematics are written by a script; edit the script, then run this
.PHONY: vco_cells
vco_cells:
	$(PYTHON) scripts/vco_cells.py cells
