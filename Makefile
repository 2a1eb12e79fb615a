# slope-pair: the one entry point. `make setup signoff` (main job, default block), `make test` (what CI runs).
PYTHON  := build/venv/bin/python
BLOCK   ?= comparator
export TMPDIR ?= /tmp
# numpy's BLAS spreads even a 15k-element dot product over every core: its sums then depend on the core count, and
# beside other work its threads spin (the SER fit ran 15x slower). One thread, as every ngspice run has: the same
# figures on every machine.
export OPENBLAS_NUM_THREADS ?= 1

.PHONY: setup signoff signoff-long signoff-full cace cace-dac cace-sar test test-fast mutants unmet model bench-model model-linearity cases \
        clean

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

# The comparator's whole CACE datasheet (every bench at every CI corner) on the schematic; CI runs its tt parameters.
cace: setup
	cd blocks/comparator/cace && ../../../$(PYTHON) -m cace comparator_pair.yaml -s schematic --no-progress-bar --no-plot \
		-j 2 --run-path ../../../build/cace/comparator/runs_full

# The DAC's whole CACE datasheet on the schematic; CI runs its tt parameters.
cace-dac: setup
	cd blocks/dac/cace && ../../../$(PYTHON) -m cace dac_sh.yaml -s schematic --no-progress-bar --no-plot \
		-j 2 --run-path ../../../build/cace/dac/runs_full

# The converter's whole CACE datasheet on the schematic (its conversion bench at every CI corner); the logic's image is
# built and put in the run path first (CACE cannot compile it). CI runs its tt parameter.
cace-sar: setup
	$(PYTHON) -c "from slope_pair.benches.sar import cace_image; cace_image('build/cace/sar/runs_full')"
	cd blocks/sar/cace && ../../../$(PYTHON) -m cace sar_adc.yaml -s schematic --no-progress-bar --no-plot \
		-j 2 --run-path ../../../build/cace/sar/runs_full

# The test command (CI runs exactly this). pytest's exit 5 (no test ran) is a failure.
test: setup
	@$(PYTHON) -m pytest; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "pytest ran no test: failing"; exit 1; fi; exit $$rc

# The quick subset for development: everything but the simulator and layout-flow tests (marker `slow`).
test-fast: setup
	@$(PYTHON) -m pytest -m "not slow"; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "pytest ran no test: failing"; exit 1; fi; exit $$rc

# Every planted bug (tests/patches/), each in a fresh clone's product: the quick tests, then the tests it names;
# writes which test killed each (tests/mutants_report.md). MUTANTS_ARGS: --only NAME ..., --parallel N.
mutants: setup
	$(PYTHON) tests/mutants.py --report tests/mutants_report.md $(MUTANTS_ARGS)

unmet: setup
	@$(PYTHON) -m slope_pair unmet

# The behavioural view on one case (a file, or a name in tests/cases/model/): sampler, SAR, TDC, buffer,
# reconstruction; writes build/model/<case>/{events.csv,summary.txt,plot.png}. MODEL_ARGS: --sampler front_end,
# --corner ss_cold, --no-skip, --chip-seed N.
CASE ?= ecg_full_range
model: setup
	$(PYTHON) -m slope_pair model $(CASE) $(MODEL_ARGS)

# The model's throughput on every committed case and its real-time factor on the longest (a benchmark, not a test).
bench-model: setup
	$(PYTHON) -m slope_pair.model.bench

# DNL, INL, input range and the DNL yield that today's comparator figures imply (Monte Carlo of the SAR model).
model-linearity: setup
	$(PYTHON) -m slope_pair.model.transfer

# Regenerate the committed cases (tests/cases/model/) from their seeded recipes; `--check` is what the tests run.
cases: setup
	$(PYTHON) -m slope_pair.model.ecg --write

clean:
	rm -rf build/runs build/results
