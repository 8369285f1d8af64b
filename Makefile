# DESTA build, test and sign-off

PYTHON_BASE ?= python3.11
VENV ?= .venv
PYTHON := $(VENV)/bin/python

# Hide setuptools' notice on every editable install, which is not the project's output
INSTALL := PYTHONWARNINGS="ignore:Editable installation" $(PYTHON) -m pip install --quiet

DESIGN := spec/prims.toml
PRIMS := build/prims

.PHONY: all install views gds lef pex check-guard check-spacing plots study vco-study rf-shift layout-cost models em test signoff clean

all: install views pex

# Install the package and its test runner in a local virtual environment
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(INSTALL) --upgrade pip
	$(INSTALL) -e '.[test]'
	touch $@

# Write SPICE, GDS, LEF and description of every listed primitive, and every view of the VCO with
# its own extraction (build/ftvco/pex/ftvco.spice)
views: install
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.cli prim from $(DESIGN) -o $(PRIMS)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.cli block ftvco --spec spec/ftvco.toml -o build/ftvco

gds lef: views

# Extract the cells that hold spiral inductors, which Magic alone cannot
pex: views
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.extract $(PRIMS) -o build/pex

check-guard: views
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.checks.guard $(PRIMS) --block build/ftvco/ftvco.json

# The kit's width-dependent metal space rules, which its DRC deck misses between two wide lines
# (README, Known issues)
check-spacing: views
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.checks.spacing $(PRIMS) build/ftvco/ftvco.gds

# Regenerate the inductor models from desta.analysis.inductor
models: install
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.analysis.inductor --write models/inductors.lib

# Solve the spirals of spec/em.toml with Palace from scratch and rewrite the tables in
# tests/cases/em; outside CI, about 90 minutes on six ranks
RANKS ?= 6

em: install
	$(INSTALL) -e '.[em]'
	rm -rf build/em
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.analysis.em --ranks $(RANKS)

# Redraw the layout pictures of doc/primitives.rst
plots: views
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/layout_plots.py $(PRIMS)
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/vco_layout_plot.py build/ftvco/ftvco.gds

# Redraw the plots of the Re{Yin} study and the inductor datasheet, which need matplotlib,
# and write the datasheet's tables of the field-solver study
study: install
	$(INSTALL) -e '.[doc]'
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/yin_plots.py doc
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/inductor_plots.py doc
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/inductor_tables.py doc/em

# Studies of the VCO behind its datasheet: the tail ratio against stress and margin and the
# tail's noise, the band against tank wiring, the margin with RF-model varactors, the coils'
# coupling and its signs, and the rejection and 3f0 swing against vtune with their plot
JOBS ?= 2

vco-study: views
	$(INSTALL) -e '.[doc]'
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.analysis.tail
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.analysis.band
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.analysis.margin
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.analysis.coupling --check benches/edges.sp
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.analysis.rejection --signs --corners tt,slow,fast --jobs $(JOBS)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.analysis.rejection --corners tt,slow --jobs $(JOBS)
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/rejection_plots.py build/study/rejection/rejection.csv doc/ftvco_rejection.png

# Tune and edges benches on the extracted netlist with the varactors and the pair in the kit's RF
# model, beside the quasi-static figures that signoff judges; a few minutes a corner
RF_CORNERS ?= slow

rf-shift: views
	PYTHONPATH=$(CURDIR) $(PYTHON) -m desta.analysis.rf_shift --netlist build/ftvco/pex/ftvco.spice \
		--tune-corner $(RF_CORNERS) --edges-corner $(RF_CORNERS) --jobs 4

# Figures on the schematic and extracted netlists at every corner, the tank nets' extracted wiring and
# the time of one tune transient on each, written to doc/ftvco_layout_cost.rst
layout-cost: views
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/layout_cost.py --build build/ftvco --jobs $(JOBS)

test: install
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/prims.toml
	signoff run signoff/ftvco.toml

clean:
	rm -rf build
