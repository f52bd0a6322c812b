# ----------------------------------------------------------------------
# Makefile  suggestsar build, sign-off and tests
# ----------------------------------------------------------------------
SPEC    ?= specs/hub_8b.toml
DESIGN  ?= hub8
BUILD   := build/$(DESIGN)
VENV    := .venv
PYTHON  := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv hub8 budget size layout rules test signoff agreement pending check clean loop-draft

all: hub8

# ----------------------------------------------------------------------
# environment
# ----------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# ----------------------------------------------------------------------
# design
# ----------------------------------------------------------------------
hub8: budget size layout rules

budget: venv
	suggestsar budget $(SPEC) --json build/$(DESIGN).budget.json

size: venv
	suggestsar size $(SPEC) --out $(BUILD)

layout: venv
	suggestsar layout $(BUILD)

rules: venv
	$(PYTHON) -m suggestsar.layout.rules $(BUILD)/*.gds

# ----------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q

signoff: venv
	signoff run signoff/sar8.toml; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

agreement: venv
	$(PYTHON) -m suggestsar.characterise.agreement $(BUILD)/predictions.toml build/signoff/sar8 \
		--sizes $(BUILD)/sizes.json --pending signoff/pending

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending | sed '/^$$/d' | sed 's/^/  /'

check: test hub8 signoff agreement

# ----------------------------------------------------------------------
# studies outside CI
# ----------------------------------------------------------------------
WORKERS ?= $(shell nproc)

loop-draft: venv
	$(PYTHON) benches/loop_draft/run.py study designs/$(DESIGN) --workers $(WORKERS) \
		--conversions 16
	$(PYTHON) benches/loop_draft/run.py span designs/$(DESIGN) --workers $(WORKERS) \
		--conversions 4

clean:
	rm -rf build
