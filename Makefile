# ==============================================================================
# Makefile -- Scivane build, benches and sign-off
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
SIGNOFF    ?= signoff
CONFIG     := signoff/scivane.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SWEEPS     := sweeps/sweeps.toml
CORNER     ?= tt
BLOCKS     := bias pfd cp ring kvco_step resistors replica finecap d2s cgate div2 divn wcomp
CROSSED    := ss_cold ff_hot_low ss_passive_low ff_passive_high
STAMP      := build/.requirements
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT     := build/layout/ringcore.mag

.PHONY: all requirements tools layout loop loop-logic check test signoff pending benches logic flow cosim-check \
        tuning noise-split supply-sweep crossings behave plots clean

# ------------------------------------------------------------------------------
# Main job: the closed transistor loop at the typical corner
# ------------------------------------------------------------------------------

all: loop

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@mkdir -p build && touch $@

requirements: $(STAMP)

tools:
	@for tool in ngspice iverilog vvp yosys magic netgen klayout openroad $(SIGNOFF) $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT/sky130A" >&2; exit 1; }
	@test -n "$$FLOW_HOME" && test -f "$$FLOW_HOME/Makefile" || { echo "missing flow: FLOW_HOME" >&2; exit 1; }

loop: $(STAMP) tools $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# ------------------------------------------------------------------------------
# Ring core layout, drawn from the kit's device generators
# ------------------------------------------------------------------------------

layout: $(LAYOUT)

# the script writes ringcore.mag last, so a failed run leaves none
$(LAYOUT): layout/*.tcl | tools
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ringcore.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -f $@ || { tail -20 build/layout/magic.log; echo "layout: ringcore.mag not written" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: test signoff pending

test: $(STAMP)
	$(PYTHON) -m pytest -q

# signoff starts its runs in the order of the rows, one a slot (seen with -j 2:
# the osc runs start first though the loop bench is listed first): the three
# loop runs, the longest (1557 to 2707 s of CPU a corner on the extracted core,
# single runs), wait behind the osc, psr and model runs and the 60 duty
# samples, and each fault gets the slots divided by the number of faults. At
# nearly two runs a core the loop runs start sooner, and the duty fault's 60
# samples run five at a time. Each ngspice run takes one thread and about
# 1 GB: at the start the osc, psr (two decks each), model and duty runs hold
# about 18 GB (an estimate from their sizes), so the configurations run one
# after the other.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 15 / 8 )))

signoff: $(STAMP) tools $(LAYOUT)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Block benches and sweeps (results recorded in doc/datasheet.rst)
# ------------------------------------------------------------------------------

benches: $(STAMP) tools $(LAYOUT)
	@for bench in $(BLOCKS); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

logic: $(STAMP) tools
	$(SIGNOFF) sim $(CONFIG) logic

# scivane_ctrl through the stock OpenROAD flow on sky130hd (flow/), into build/flow
flow: tools
	bash flow/run.sh build/flow

# the loop bench with scivane_ctrl under d_cosim driving the codes, hold and gate
loop-logic: $(STAMP) tools
	$(SIGNOFF) sim $(SWEEPS) loop_logic --corner $(CORNER) --out build/loop_logic_$(CORNER)

cosim-check: $(STAMP) tools
	$(PYTHON) -m scivane.cosim check

tuning: $(STAMP) tools
	$(SIGNOFF) sim $(SWEEPS) tuning --corner $(CORNER)

# the ring bias part of the jitter estimate by device, without the whole model bench
noise-split: $(STAMP) tools
	$(SIGNOFF) sim $(SWEEPS) noise_split --corner $(CORNER) --out build/noise_split_$(CORNER)
	@cat build/noise_split_$(CORNER)/spec/noise_split/$(CORNER)/command.log

# the psr bench's open-loop ring and buffer under 2, 10, 25 and 50 MHz tones
# and a 50 mV step, on the extracted ring core; SUPPLY_TONES_MHZ=10,25,50 leaves
# out the two 2 us decks of the 2 MHz tone
supply-sweep: $(STAMP) tools $(LAYOUT)
	$(SIGNOFF) sim $(SWEEPS) supply_sweep --corner $(CORNER) --out build/supply_sweep_$(CORNER)
	@cat build/supply_sweep_$(CORNER)/spec/supply_sweep/$(CORNER)/command.log

# each block's shortest bench at the crossings of the specification's ranges;
# make -j8 crossings runs eight at a time
CROSSING_LOGS := $(foreach corner,$(CROSSED),$(foreach bench,$(BLOCKS),build/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_LOGS)
	@grep -h -e "^[a-z_0-9]* [a-z_]*:" -e "^exit [1-9]" $^

build/crossings/%.log: | $(STAMP) tools
	@mkdir -p build/crossings
	$(SIGNOFF) sim $(SWEEPS) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --out build/crossings/$* > $@.tmp 2>&1; \
	  echo "exit $$?" >> $@.tmp; mv $@.tmp $@

behave: $(STAMP)
	$(PYTHON) benches/behave.py

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Plots (generated, committed with their generators)
# ------------------------------------------------------------------------------

# from the run folders of `make loop` and `signoff sim $(CONFIG) model --corner tt`
plots: $(STAMP) $(LAYOUT)
	$(PYTHON) benches/plot_lock.py
	$(PYTHON) benches/plot_noise.py
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ringcore.gds doc/ringcore_layout.png
