# slope-pair: the one entry point. `make setup signoff` (main job, default block), `make test` (what CI runs).
PYTHON  := build/venv/bin/python
BLOCK   ?= comparator
export TMPDIR ?= /tmp

.PHONY: setup signoff signoff-long signoff-full test test-fast mutants unmet clean

setup: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Main job: schematic benches at the CI corners (30-sample Monte Carlo), layout, DRC on both decks, LVS,
# extraction, the same benches after extraction, and the block's datasheet + layout PNG.
signoff: setup
	$(PYTHON) -m slope_pair signoff $(BLOCK) --corners ci

# Long sign-off forms, each writing its short report beside the datasheet:
# 200-draw Monte Carlo at the CI corners, and every one of the 45 corners at the CI draw count.
signoff-long: setup
	$(PYTHON) -m slope_pair signoff $(BLOCK) --corners ci --samples full

signoff-full: setup
	$(PYTHON) -m slope_pair signoff $(BLOCK) --corners full --samples ci

# The test command (CI runs exactly this). pytest's exit 5 (no test ran) is a failure.
test: setup
	@$(PYTHON) -m pytest; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "pytest ran no test: failing"; exit 1; fi; exit $$rc

# The quick subset for development: everything but the simulator and layout-flow tests (marker `slow`).
test-fast: setup
	@$(PYTHON) -m pytest -m "not slow"; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "pytest ran no test: failing"; exit 1; fi; exit $$rc

# Every known mutant of the gates, each in a fresh clone of the committed tree through `make test`; writes the report.
mutants: setup
	$(PYTHON) -m slope_pair.mutants --report tests/mutants_report.md

unmet: setup
	@$(PYTHON) -m slope_pair unmet

clean:
	rm -rf build/runs build/results
