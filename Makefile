# OmniCornerWatch
PYTHON ?= python3

# Pin OpenBLAS to one kernel, so that the sampling rounds pick the same points on every x86-64
# host and a rebuilt library matches the committed one
export OPENBLAS_CORETYPE := Haswell
# Keep numpy on its AVX2 kernels, whose exp and log round otherwise than the AVX-512 ones, so that a
# host with AVX-512 takes the same points as one without
export NPY_DISABLE_CPU_FEATURES := X86_V4 AVX512_ICL AVX512_SPR
VENV := .venv
# Import the package from this tree, also in a copy of it
CW := env PYTHONPATH=src $(VENV)/bin/python -m cornerwatch
JOB ?= config/default.toml
CI_JOB := config/ci.toml
CI_FFSS_JOB := config/ci_ffss.toml
# Sign-off configuration of each job
SIGNOFF_ci := cornerwatch
SIGNOFF_ci_ffss := cornerwatch_ffss
SIGNOFF_default := cornerwatch_default
SIGNOFF_full := cornerwatch_full
SIGNOFF_NAME = $(SIGNOFF_$(basename $(notdir $(JOB))))
STAGE := scripts/stage.sh
SELECT := $(if $(CELLS),--cells $(CELLS)) $(if $(CORNERS),--corners $(CORNERS))
# PROCESSES= narrows the characterisation of make run to some model files of the job, such as PROCESSES=ss
# CELLS= narrows only the characterisation of make run; the later stages take every job cell with surfaces
CORNER_SELECT := $(if $(CORNERS),--corners $(CORNERS))
# Dask scheduler address for make run's sessions, such as tcp://host:8786, or empty for the local pool
SCHEDULER ?=

.PHONY: run check venv test check-netlists characterise lib report signoff map inversion paths baseline assemble pending bench clean

# Main job on the embedded default, or JOB=config/full.toml family by family with CELLS=
run: venv
	$(CW) characterise $(JOB) $(SELECT) $(if $(PROCESSES),--processes $(PROCESSES)) $(if $(SCHEDULER),--scheduler $(SCHEDULER))
	$(CW) liberty $(JOB) $(CORNER_SELECT)
	$(CW) report $(JOB)
	$(CW) map $(JOB) $(CORNER_SELECT)
	$(CW) inversion $(JOB)
	$(CW) paths $(JOB) $(CORNER_SELECT)

# Everything CI does, each stage timed
check:
	@rm -f build/stage-times
	$(STAGE) install $(MAKE) --no-print-directory venv
	$(STAGE) tests $(VENV)/bin/pytest -q
	$(STAGE) check-netlists $(CW) check-netlists
	$(STAGE) characterise $(CW) characterise $(CI_JOB)
	$(STAGE) liberty $(CW) liberty $(CI_JOB)
	$(STAGE) baseline $(CW) baseline $(CI_JOB) --out build/baselines
	$(STAGE) report $(CW) report $(CI_JOB)
	@echo "== signoff/pending"; cat signoff/pending
	$(STAGE) signoff signoff run signoff/cornerwatch.toml
	$(STAGE) paths $(CW) paths $(CI_JOB)
	$(STAGE) map $(CW) map $(CI_JOB)
	$(STAGE) histogram $(CW) histogram --signoff build/signoff/cornerwatch --out build/reports/ci
	$(STAGE) inversion $(CW) inversion $(CI_JOB)
	$(STAGE) characterise-ffss $(CW) characterise $(CI_FFSS_JOB)
	$(STAGE) liberty-ffss $(CW) liberty $(CI_FFSS_JOB)
	$(STAGE) baseline-ffss $(CW) baseline $(CI_FFSS_JOB) --out build/baselines
	$(STAGE) report-ffss $(CW) report $(CI_FFSS_JOB)
	$(STAGE) signoff-ffss signoff run signoff/cornerwatch_ffss.toml
	$(STAGE) map-ffss $(CW) map $(CI_FFSS_JOB)
	$(STAGE) histogram-ffss $(CW) histogram --signoff build/signoff/cornerwatch_ffss --out build/reports/ci_ffss
	@echo "== cost of the characterisations"; cat build/reports/ci/cost.md build/reports/ci_ffss/cost.md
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

# Sign off what a job wrote (default: make run's libraries), then draw its kit error histograms
signoff: venv
	@test -n "$(SIGNOFF_NAME)" || { echo "no sign-off configuration for $(JOB)"; exit 1; }
	signoff run signoff/$(SIGNOFF_NAME).toml
	$(CW) histogram --signoff build/signoff/$(SIGNOFF_NAME) --out build/reports/$(basename $(notdir $(JOB)))

# Map the small design with each library of a job and prove it
map: venv
	$(CW) map $(JOB) $(SELECT)

# Temperature-inversion map of a job's cells on tt, with bisection in ngspice
inversion: venv
	$(CW) inversion $(JOB) $(if $(CELLS),--cells $(CELLS))

# Time the chain of written cells in OpenSTA against ngspice at a job's corners
paths: venv
	$(CW) paths $(JOB) $(CORNER_SELECT)

# Write the baseline files of the cells that the job's last characterisation fitted
baseline: venv
	$(CW) baseline $(JOB) $(CORNER_SELECT)

# Write a job's libraries and reports from build/surfaces and the committed baselines, characterising nothing
assemble: venv
	$(CW) liberty $(JOB) $(CORNER_SELECT)
	$(CW) report $(JOB)
	$(CW) map $(JOB) $(CORNER_SELECT)
	$(CW) paths $(JOB) $(CORNER_SELECT)

pending:
	@cat signoff/pending

bench: venv
	$(CW) bench

clean:
	rm -rf build
