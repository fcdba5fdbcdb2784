# OmniCornerWatch
PYTHON ?= python3
VENV := .venv
# Import the package from this tree, also in a copy of it
CW := env PYTHONPATH=src $(VENV)/bin/python -m cornerwatch
JOB ?= config/default.toml
CI_JOB := config/ci.toml
STAGE := scripts/stage.sh
SELECT := $(if $(CELLS),--cells $(CELLS)) $(if $(CORNERS),--corners $(CORNERS))

.PHONY: run check venv test check-netlists characterise lib report signoff map pending bench clean

# Main job on the embedded default
run: venv
	$(CW) characterise $(JOB) $(SELECT)
	$(CW) liberty $(JOB) $(SELECT)
	$(CW) report $(JOB) $(SELECT)
	$(CW) map $(JOB) $(SELECT)

# Everything CI does, each stage timed
check:
	@rm -f build/stage-times
	$(STAGE) install $(MAKE) --no-print-directory venv
	$(STAGE) tests $(VENV)/bin/pytest -q
	$(STAGE) check-netlists $(CW) check-netlists
	$(STAGE) characterise $(CW) characterise $(CI_JOB)
	$(STAGE) liberty $(CW) liberty $(CI_JOB)
	$(STAGE) report $(CW) report $(CI_JOB)
	@echo "== signoff/pending"; cat signoff/pending
	$(STAGE) signoff signoff run signoff/cornerwatch.toml
	$(STAGE) map $(CW) map $(CI_JOB)
	$(STAGE) histogram $(CW) histogram --out build/reports/ci
	@echo "== wall time by stage"; cat build/stage-times

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet --upgrade pip
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

test: venv
	$(VENV)/bin/pytest -q

check-netlists: venv
	$(CW) check-netlists $(if $(CELLS),--cells $(CELLS))

characterise: venv
	$(CW) characterise $(JOB) $(SELECT)

# Characterise and write Liberty for a job, or for some of its cells and corners
lib: venv
	$(CW) characterise $(JOB) $(SELECT)
	$(CW) liberty $(JOB) $(SELECT)

report: venv
	$(CW) report $(JOB) $(SELECT)

signoff:
	signoff run signoff/cornerwatch.toml

# Map the small design with each library of a job and prove it
map: venv
	$(CW) map $(JOB) $(SELECT)

pending:
	@cat signoff/pending

bench: venv
	$(CW) bench

clean:
	rm -rf build
