# =============================================================================
# Makefile                  build, run and check tubule-deskew
# =============================================================================

SHELL      := bash
PDK        ?= ihp-sg13g2
export PDK
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build
NETDIR     := $(BUILD)/netlist

CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix $(NETDIR)/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl loop test check clean logic-bench

# Every binary that a bench runs is built here, once, before signoff starts
# its benches side by side.
all: netlist rtl logic-bench model

# -----------------------------------------------------------------------------
# xschem netlists
# -----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 10 in batch mode even when it writes a good netlist, so its
# exit code is ignored and the netlist itself is checked. The top cell's
# .subckt lines, with the continuation of a long port list, come out commented
# and are restored for plain decks.
$(NETDIR)/%.spice: cells/%.sch
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	@rm -f $(NETDIR)/$*.raw.spice
	-xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(NETDIR)) -N $*.raw.spice $(abspath $<) > $(NETDIR)/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $(NETDIR)/$*.raw.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q 'IS MISSING' $(NETDIR)/$*.raw.spice || { grep 'IS MISSING' $(NETDIR)/$*.raw.spice; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(NETDIR)/$*.raw.spice > $@

# -----------------------------------------------------------------------------
# Logic for co-simulation
# -----------------------------------------------------------------------------

RTL        := $(wildcard rtl/*.sv)

rtl: $(BUILD)/rtl/deskew_cosim.vvp

$(BUILD)/rtl/deskew_cosim.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s deskew_cosim -o $@ $(RTL)

# -----------------------------------------------------------------------------
# Logic bench around the model, and reset test
# -----------------------------------------------------------------------------

LOGIC_BUILD := $(BUILD)/logic
LOGIC_RTL   := $(filter-out rtl/deskew_cosim.sv,$(RTL))

logic-bench: $(LOGIC_BUILD)/bench/Vtb_logic $(LOGIC_BUILD)/tb_reset.vvp

# Verilator's build log goes to a file and is shown only on a failure.
$(LOGIC_BUILD)/bench/Vtb_logic: $(LOGIC_RTL) model/deskew_model.sv tests/logic/tb_logic.sv
	@mkdir -p $(LOGIC_BUILD)
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module tb_logic \
	    -Mdir $(LOGIC_BUILD)/bench $^ > $(LOGIC_BUILD)/bench.log 2>&1 \
	    || { tail -30 $(LOGIC_BUILD)/bench.log; exit 1; }

$(LOGIC_BUILD)/tb_reset.vvp: $(LOGIC_RTL) tests/logic/tb_reset.sv
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -s tb_reset -o $@ $^

# -----------------------------------------------------------------------------
# Main job: closed loop at typical, with its lock plot
# -----------------------------------------------------------------------------

# The loop bench's block benches, then its settling run beside the hold and the
# lock-window run at typical, with the lock plot, then the model bench, which
# runs its own block benches and lock from reset.
loop: all
	python3 benches/loop.py --corner tt --plot-lock doc/loop_lock.png
	python3 benches/model.py --corner tt

# -----------------------------------------------------------------------------
# Real-number model and its benches, under Icarus and Verilator
# -----------------------------------------------------------------------------

MODEL_BUILD  := $(BUILD)/model
MODEL_TOP    := tb_model
MODEL_FILES  := model/tb_model.sv
MODEL_PARAMS := tests/cases/model_params.txt
MODEL_VVP    := $(MODEL_BUILD)/icarus/$(MODEL_TOP).vvp
MODEL_VBIN   := $(MODEL_BUILD)/verilator/$(MODEL_TOP)/V$(MODEL_TOP)

.PHONY: model model-test

model: $(MODEL_VVP) $(MODEL_VBIN)

$(MODEL_VVP): model/deskew_model.sv $(MODEL_FILES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s $(MODEL_TOP) -o $@ model/deskew_model.sv $(MODEL_FILES)

$(MODEL_VBIN): model/deskew_model.sv $(MODEL_FILES)
	@mkdir -p $(dir $@)
	verilator --binary --timing -j 2 --top-module $(MODEL_TOP) -Mdir $(dir $@) \
	    model/deskew_model.sv $(MODEL_FILES) > $(dir $@)build.log 2>&1 \
	    || { tail -20 $(dir $@)build.log; exit 1; }

model-test: model
	python3 benches/modelrun.py $(MODEL_TOP) --simulator icarus --lclk-cycles 2000 \
	    --require-pass +params=$(MODEL_PARAMS)
	python3 benches/modelrun.py $(MODEL_TOP) --simulator verilator --lclk-cycles 2000 \
	    --require-pass +params=$(MODEL_PARAMS)

# -----------------------------------------------------------------------------
# Model parameters from the block benches, development corners, 1.6 GHz
# -----------------------------------------------------------------------------

.PHONY: params

# One corner after the other, so one ngspice runs at a time.
params: netlist
	python3 benches/characterise.py --corner tt   --out model/params_tt.txt   --by "make params"
	python3 benches/characterise.py --corner slow --out model/params_slow.txt --by "make params"
	python3 benches/characterise.py --corner fast --out model/params_fast.txt --by "make params"

# -----------------------------------------------------------------------------
# Steps bench at every corner without mismatch, outside signoff
# -----------------------------------------------------------------------------

.PHONY: steps

# signoff runs the bench with mismatch. These runs keep the delay of every code
# in delays.txt, one corner after another.
steps: netlist
	@set -o pipefail; for corner in tt slow fast; do \
	    mkdir -p $(BUILD)/steps/$$corner; \
	    python3 benches/steps.py --corner $$corner --folder $(BUILD)/steps/$$corner \
	        --table $(BUILD)/steps/$$corner/delays.txt | tee $(BUILD)/steps/$$corner/figures.txt \
	        || exit 1; \
	done

# -----------------------------------------------------------------------------
# Steps bench at 6.2 and 3.1 ps, typical, outside CI
# -----------------------------------------------------------------------------

.PHONY: steps-time-step

# The two runs go side by side, one ngspice thread each, and both must pass.
steps-time-step: netlist
	@mkdir -p $(BUILD)/steps/tt_100 $(BUILD)/steps/tt_200
	python3 benches/steps.py --corner tt --steps 100 --folder $(BUILD)/steps/tt_100 \
	    --table $(BUILD)/steps/tt_100/delays.txt > $(BUILD)/steps/tt_100/figures.txt & fine=$$!; \
	python3 benches/steps.py --corner tt --steps 200 --folder $(BUILD)/steps/tt_200 \
	    --table $(BUILD)/steps/tt_200/delays.txt > $(BUILD)/steps/tt_200/figures.txt; status=$$?; \
	wait $$fine && exit $$status

# -----------------------------------------------------------------------------
# Duty error along the line, outside CI
# -----------------------------------------------------------------------------

.PHONY: line-duty

# At each corner, one run with a square source and one whose source is high
# 20 ps longer than low, side by side; figures go to
# build/line_duty/<corner>_<error>/figures.txt.
line-duty: netlist
	@for corner in tt slow fast; do \
	    pids=""; \
	    for error in 0 20; do \
	        mkdir -p $(BUILD)/line_duty/$${corner}_$$error; \
	        python3 benches/line_duty.py --corner $$corner --duty-error $$error \
	            --folder $(BUILD)/line_duty/$${corner}_$$error \
	            > $(BUILD)/line_duty/$${corner}_$$error/figures.txt & pids="$$pids $$!"; \
	    done; \
	    for pid in $$pids; do wait $$pid || exit 1; done; \
	    cat $(BUILD)/line_duty/$${corner}_*/figures.txt; \
	done

# -----------------------------------------------------------------------------
# Shortest block benches at the crossings, outside CI
# -----------------------------------------------------------------------------

.PHONY: crossings

# Four crossings, up to four ngspice runs at once; figures go to
# build/crossings/results.txt.
crossings: netlist
	nice -n 5 python3 benches/crossings.py --folder $(BUILD)/crossings

# -----------------------------------------------------------------------------
# Transistor loop through the 50 ps period step, outside CI
# -----------------------------------------------------------------------------

.PHONY: loop-long

CORNERS    ?= tt

# A corner takes hours on one ngspice thread, so the corners run one after
# another; figures go to build/loop_long/<corner>/figures.txt.
loop-long: netlist rtl
	@set -o pipefail; for corner in $(CORNERS); do \
	    mkdir -p $(BUILD)/loop_long/$$corner; \
	    python3 benches/loop_long.py --corner $$corner --folder $(BUILD)/loop_long/$$corner \
	        | tee $(BUILD)/loop_long/$$corner/figures.txt || exit 1; \
	done

# -----------------------------------------------------------------------------
# Tests, then signoff on every configuration
# -----------------------------------------------------------------------------

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	python3 -m pytest -q tests
	bash tests/logic/run.sh
	$(MAKE) -s model-test

check: test
	@echo "----- signoff/pending -----"; cat signoff/pending; echo "---------------------------"
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
