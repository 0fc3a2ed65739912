# ==============================================================================
# Makefile -- Scivane build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/scivane.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BLOCKS  := bias pfd cp ring kvco_step finecap d2s cgate div2 divn wcomp
STAMP   := build/.requirements

.PHONY: all requirements tools loop check test signoff pending benches tuning behave plots clean

# ------------------------------------------------------------------------------
# Main job: the closed transistor loop at the typical corner
# ------------------------------------------------------------------------------

all: loop

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@mkdir -p build && touch $@

requirements: $(STAMP)

tools:
	@for tool in ngspice $(SIGNOFF) $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT/sky130A" >&2; exit 1; }

loop: $(STAMP) tools
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: test signoff pending

test: $(STAMP)
	$(PYTHON) -m pytest -q

signoff: $(STAMP) tools
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Block benches and sweeps (results recorded in doc/datasheet.rst)
# ------------------------------------------------------------------------------

benches: $(STAMP) tools
	@for bench in $(BLOCKS); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

tuning: $(STAMP) tools
	$(SIGNOFF) sim $(CONFIG) tuning --corner $(CORNER)

behave: $(STAMP)
	$(PYTHON) benches/behave.py

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Plots (generated, committed with their generators)
# ------------------------------------------------------------------------------

plots: $(STAMP)
	$(PYTHON) benches/plot_lock.py
