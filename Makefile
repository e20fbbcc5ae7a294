# ------------------------------------------------------------------------------
# Makefile
# Builds netlists, the cosimulation library and the tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build

LEAVES   := sf_cmp sf_rectsw sf_matrix sf_timer sf_rescmp sf_ref sf_vreg
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

.PHONY: all netlists cosim layout extracted test test-tcl test-logic logic-reset logic-bench logic-build \
        logic-flow model typical signoff check clean records records-crossings records-sweeps \
        records-sweep47 records-mismatch records-model datasheet datasheet-flip

all: netlists cosim layout extracted

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# sf_ref is drawn around a sub-sheet so that its loop can be opened in a bench
$(BUILD)/xschem/sf_ref.spice: xschem/sf_ref_core.sch xschem/sf_ref_core.sym

# sf_vreg draws one flag detector twice
$(BUILD)/xschem/sf_vreg.spice: xschem/sf_vsdet.sch xschem/sf_vsdet.sym

# sf_matrix draws one driver six times and one bootstrap five times
$(BUILD)/xschem/sf_matrix.spice: xschem/sf_drv.sch xschem/sf_drv.sym xschem/sf_boot.sch xschem/sf_boot.sym

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------- layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/sf_matrix.gds

# magic writes its cells into build/layout and needs a writable home; beside
# the GDS goes a point on each inner net, for the extraction below
$(BUILD)/layout/sf_matrix.gds $(BUILD)/layout/sf_matrix.nets &: layout/sf_matrix.tcl
	@mkdir -p $(@D) $(BUILD)/home
	HOME=$(abspath $(BUILD)/home) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/sf_matrix.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -s $(BUILD)/layout/sf_matrix.gds && test -s $(BUILD)/layout/sf_matrix.nets || \
	  { tail -20 $(BUILD)/layout/magic.log; exit 1; }

# ---------------------------------------------------------------- extraction
# The matrix for the whole-interface benches: Magic's flat extraction with
# its wiring capacitance, then one device for each set of parallel fingers
EXTRACTED := $(BUILD)/extract/sf_matrix.spice

extracted: $(EXTRACTED)

$(BUILD)/extract/sf_matrix.flat.spice: layout/sf_matrix_extract.tcl $(BUILD)/layout/sf_matrix.gds \
                                       $(BUILD)/layout/sf_matrix.nets $(BUILD)/xschem/sf_matrix.spice
	@mkdir -p $(@D) $(BUILD)/home
	rm -f $@
	HOME=$(abspath $(BUILD)/home) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/sf_matrix_extract.tcl < /dev/null > $(BUILD)/extract/magic.log 2>&1
	@test -s $@ || { tail -20 $(BUILD)/extract/magic.log; exit 1; }

$(EXTRACTED): $(BUILD)/extract/sf_matrix.flat.spice tcl/sfmerge.tcl
	tclsh tcl/sfmerge.tcl $< $@

# ---------------------------------------------------------------- cosimulation
COSIM := $(BUILD)/cosim/sf_ctrl_shell.so

cosim: $(COSIM)

# vlnggen names its library after the first .v file and writes it where it runs.
$(COSIM): rtl/sf_ctrl_shell.v rtl/sf_ctrl.sv
	@mkdir -p $(@D)
	cd $(@D) && rm -rf sf_ctrl_shell_obj_dir && \
	  ngspice vlnggen -- --top-module sf_ctrl_shell \
	  $(abspath rtl/sf_ctrl_shell.v) $(abspath rtl/sf_ctrl.sv) > vlnggen.log 2>&1
	@test -s $@ || { cat $(@D)/vlnggen.log; exit 1; }

# ---------------------------------------------------------------- tests
test: test-tcl test-logic

# the model's tests run the built model
test-tcl: model
	tclsh tests/all.tcl

test-logic: $(BUILD)/logic/sf_ctrl_tb.vvp
	vvp -n $< | tee $(BUILD)/logic/sf_ctrl_tb.log
	@grep -q '^logic_failures = 0$$' $(BUILD)/logic/sf_ctrl_tb.log

$(BUILD)/logic/sf_ctrl_tb.vvp: rtl/sf_ctrl.sv tests/logic/sf_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# reset test: prints unknown_outputs for the sign-off bench
logic-reset: $(BUILD)/logic/sf_ctrl_reset_tb.vvp
	@vvp -n $< | grep '^unknown_outputs = '

$(BUILD)/logic/sf_ctrl_reset_tb.vvp: rtl/sf_ctrl.sv tests/logic/sf_ctrl_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# self-checking bench of the logic around the model; prints failures
LOGIC_PARAMS := tests/cases/model_tt.params

logic-bench: $(BUILD)/logic/sf_logic_tb.vvp
	@vvp -n $< +params=$(LOGIC_PARAMS) > $(BUILD)/logic/sf_logic_tb.log; \
	  status=$$?; cat $(BUILD)/logic/sf_logic_tb.log; exit $$status

$(BUILD)/logic/sf_logic_tb.vvp: model/sf_model.sv tests/logic/sf_logic_tb.sv rtl/sf_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# what the logic's sign-off bench runs, built from the sources
logic-build: $(BUILD)/logic/sf_ctrl_reset_tb.vvp $(BUILD)/logic/sf_logic_tb.vvp

# ---------------------------------------------------------------- model
MODEL := $(BUILD)/model/sf_model.vvp

model: $(MODEL)

$(MODEL): model/sf_model.sv model/sf_model_run.sv rtl/sf_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# OpenROAD-flow-scripts on sf_ctrl in build/flow; prints the worst slack of
# the slow and fast corners and the detailed router's violations
logic-flow:
	@tclsh flow/flow.tcl

# ---------------------------------------------------------------- interface runs
typical: all
	signoff sim signoff/scuttle_flip.toml harvest --corner tt

# every configuration in signoff/; the verdict line of each is printed, and
# the open items follow
signoff: all
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

check: all test signoff

# ---------------------------------------------------------------- records
# Runs too long for CI, each written into doc/corners.rst: the crossings of
# the specification's ranges, the 32-code sweeps at each sign-off corner and
# at 47 uH at typical, calibration under mismatch (which reads the typical
# sweeps), and the model over the board's inductor, the timer's R x C and VS.
records: records-crossings records-sweeps records-sweep47 records-mismatch records-model

records-crossings: all
	tclsh tcl/records.tcl crossings

records-sweeps: all
	tclsh tcl/records.tcl sweeps

records-sweep47: all
	tclsh tcl/records.tcl sweep47

records-mismatch: all
	tclsh tcl/records.tcl mismatch

records-model: model
	tclsh tcl/records.tcl model

# ---------------------------------------------------------------- datasheet
# doc/datasheet.rst and doc/plots from the last whole sign-off run (SIGNOFF_RUN),
# the records and one waveform run.
SIGNOFF_RUN    ?= $(BUILD)/signoff
DATASHEET_ARGS ?=

datasheet-flip: all
	rm -rf $(BUILD)/datasheet/flip
	signoff sim records/datasheet.toml flip_wave --corner tt --out $(BUILD)/datasheet/flip

datasheet:
	tclsh tcl/datasheet.tcl $(SIGNOFF_RUN) $(DATASHEET_ARGS)
