# jiasize flow

SHELL       := /bin/bash
PYTHON_BASE ?= python3.11
VENV        := .venv
PY          := $(VENV)/bin/python
VENV_HDL21  := .venv-hdl21
PY_HDL21    := $(VENV_HDL21)/bin/python
PARAMS      ?= data/bandgap.params.json
KLAYOUT     ?= klayout
# The machine's default PDK names another kit; every kit tool here runs on ihp-sg13g2.
export PDK  := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# KLayout's own Python does not see the venv: let the generators it runs import the layout and
# jiasize packages from here
export KLAYOUT_PYTHONPATH := $(CURDIR)

.PHONY: all setup characterise size test-size netlist layout check-layout check-rarray check-wires rebuilt signoff test study-loop-cut study-noise study-crossings report clean
all: setup characterise size netlist layout check-layout check-wires check-rarray signoff

$(PY): pyproject.toml
	rm -rf $(VENV)
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $(PY)

# Hdl21 and ihp-hdl21 live in a venv of their own; make netlist runs the generators there
$(PY_HDL21): requirements-hdl21.txt
	rm -rf $(VENV_HDL21)
	$(PYTHON_BASE) -m venv $(VENV_HDL21)
	$(PY_HDL21) -m pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt
	touch $(PY_HDL21)

setup: $(PY) $(PY_HDL21)

# Characterise the devices into data/devices
characterise: $(PY)
	$(PY) -m jiasize.characterise --out data/devices --params $(PARAMS)

# Size the core into data/bandgap.params.json, data/sizing.md and data/sizing_vref.png
size: $(PY)
	$(PY) -m jiasize.size --devices data/devices --out data --runs build/runs/size

# Run the sizing's own tests
test-size: $(PY)
	$(PY) -m pytest -q tests/test_equations.py tests/test_model.py tests/test_size.py tests/test_layers.py

# Write the schematics
netlist: $(PY) $(PY_HDL21)
	$(PY) -m jiasize.netlist --params $(PARAMS) --out cells

# Regenerate into build/ for signoff's rebuilt check
rebuilt: $(PY) $(PY_HDL21)
	$(PY) -m jiasize.netlist --params $(PARAMS) --out build/cells
	$(PY) -m jiasize.characterise --out build/devices --runs build/runs/characterise-rebuilt --params $(PARAMS)
	$(PY) -m jiasize.size --devices build/devices --out build/size --runs build/runs/size-rebuilt
	$(PY) -m jiasize.noise --devices build/devices --params $(PARAMS) --cells build/cells --out build/noise --runs build/runs/noise-rebuilt
	$(PY) -m jiasize.report --devices build/devices --params $(PARAMS) --cells build/cells --out build/report --runs build/runs/report-rebuilt

# Draw the layouts. They are always redrawn (seconds), because a fault patch changes a script and
# signoff's copy must not reuse a GDS. Each KLayout run gets a TMPDIR of its own: the kit's PCell library
# writes a fixed file name in the temporary folder and deletes it, so two runs at once race.
LAYOUT_CELLS := qarray rarray
layout:
	@test -d "$(KLAYOUT_PATH)" || { echo "make layout: $(KLAYOUT_PATH): the kit's klayout folder is missing (is PDK_ROOT set?)" >&2; exit 1; }
	@mkdir -p build/gds
	@set -e; for cell in $(LAYOUT_CELLS); do \
	  mkdir -p $(CURDIR)/build/tmp/$$cell; \
	  echo "$(KLAYOUT) -zz -r layout/$$cell.py -rd params=$(PARAMS) -rd out=build/gds/jia_$$cell.gds"; \
	  TMPDIR=$(CURDIR)/build/tmp/$$cell $(KLAYOUT) -zz -r layout/$$cell.py -rd params=$(PARAMS) -rd out=build/gds/jia_$$cell.gds; \
	done

# Check the guard ring of every cell with bipolars, then LU.b and the space beside wide metal on
# every cell that make layout draws
BIPOLAR_CELLS := jia_qarray
check-layout: $(PY)
	@set -e; for cell in $(BIPOLAR_CELLS); do $(PY) -m layout.guard_check build/gds/$$cell.gds $$cell; done
	@set -e; for cell in $(LAYOUT_CELLS); do $(PY) -m layout.kit_rules build/gds/jia_$$cell.gds jia_$$cell; done

# Compare jia_rarray's extracted resistors with the schematic
check-rarray: $(PY)
	signoff extract signoff/bandgap.toml jia_rarray
	$(PY) -m layout.rarray_check --extracted build/extracted/jia_rarray.spice --schematic cells/jia_rarray.spice --gds build/gds/jia_rarray.gds --params $(PARAMS)

# Check the resistance of jia_qarray's drawn wiring and its effect on VREF
check-wires: $(PY)
	$(PY) -m layout.wire_check --gds build/gds/jia_qarray.gds --params $(PARAMS)

signoff: layout rebuilt
	signoff run signoff/bandgap.toml
	signoff run signoff/ldo.toml

test: $(PY) $(PY_HDL21)
	$(PY) -m pytest -q tests

# Run the loop-cut study (review case R2-1)
study-loop-cut:
	@mkdir -p build/runs/study/loop_cut
	cp benches/studies/loop_cut.sp build/runs/study/loop_cut/
	cd build/runs/study/loop_cut && OMP_NUM_THREADS=1 ngspice -b loop_cut.sp > loop_cut.out 2>&1
	@grep -E '^[a-z_]+ *= ' build/runs/study/loop_cut/loop_cut.out

# Run the noise sum, the (19) study and the ideal-amplifier noise bench
study-noise: $(PY)
	$(PY) -m jiasize.noise --devices data/devices --params $(PARAMS) --cells cells --out data --runs build/runs/noise

# Run op and line at the crossings of corners and sections, from three starts (reviews C-5, P-2, P-3)
study-crossings: $(PY)
	$(PY) benches/studies/crossings.py --runs build/runs/study/crossings

# Compare the sizing's prediction with ngspice at tt
report: $(PY)
	$(PY) -m jiasize.report --params $(PARAMS) --cells cells --out data --runs build/runs/report

clean:
	rm -rf build
