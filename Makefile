# ------------------------------------------------------------------
# Makefile  darsize main job and checks
# ------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
CONFIG := signoff/ds_preamp.toml
REBUILT := build/rebuilt
SIZING  := design/ds_preamp.sizing.toml

export PATH            := $(CURDIR)/$(VENV)/bin:$(PATH)
export OMP_NUM_THREADS := 1

.PHONY: all views check test rebuild guard-ring signoff clean

# main job
all: views

views: $(VENV)/.installed
	darsize size
	darsize char
	darsize netlist
	darsize layout
	darsize benches

# tests, rebuilt views, the guard ring check on the rebuilt layout and the
# whole sign-off
check: test rebuild guard-ring signoff

# one pytest worker a core; the slowest cases are printed for the budget
test: $(VENV)/.installed
	@start=$$(date +%s); pytest -q -n auto --durations=15; status=$$?; \
	echo "time: pytest $$(( $$(date +%s) - start )) s"; exit $$status

rebuild: $(VENV)/.installed
	rm -rf $(REBUILT)
	@start=$$(date +%s); darsize size --out $(REBUILT)/$(SIZING) --bias-folder build/rebuilt_bias; \
	status=$$?; echo "time: darsize size $$(( $$(date +%s) - start )) s"; exit $$status
	darsize --sizing $(REBUILT)/$(SIZING) netlist --out $(REBUILT)
	darsize --sizing $(REBUILT)/$(SIZING) layout  --out $(REBUILT)
	darsize --sizing $(REBUILT)/$(SIZING) benches --out $(REBUILT)

signoff: rebuild
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "time: signoff run $$(( $$(date +%s) - start )) s"; exit $$status
	@echo "signoff/pending:"
	@cat signoff/pending

# p+ guard ring of the stage on the built layout
PYTHON_EXE ?= /opt/eda/bin/python3

guard-ring:
	$(PYTHON_EXE) checks/guard_ring.py build/gds/ds_preamp.gds ds_stage

# python environment
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

clean:
	rm -rf build
