# slope-pair

An event-driven converter block for wearable sensor chips on SKY130 (1.8 V devices): the asynchronous extrema
converter of Kelly's dissertation in integrated form: an 8-bit SAR ADC with a rail-to-rail pair of clocked
comparators, a TDC, a gain-cell buffer, and a Python behavioural view kept in agreement with the transistors.

On a fresh machine (the EDA tools and the sky130A kit in `$PDK_ROOT` as on the project's machine image):

    make setup signoff          # set up, then sign off the default block (comparator): benches, layout, DRC, LVS, PEX, datasheet
    make test                   # the test suite; CI runs exactly this (.ci/run)

The main job writes `blocks/<block>/datasheet.md` and `blocks/<block>/layout.png`, and builds everything else
(netlists, GDS, extraction, logs, waveforms) under `build/`, which git ignores.

## Status

See [the unmet list](#the-unmet-list): every figure not yet met, printed by CI (`make unmet`).

## Layout of the repository

| path | what |
|---|---|
| `spec/spec.yaml` | the one spec table: every limit, its statistic, its corners and views, the brief's figure beside it |
| `slope_pair/` | the one Python package: spec checker and unmet list, ngspice runner, corner runner, benches, sign-off runners (xschem, Magic, KLayout, netgen), datasheet |
| `blocks/<block>/` | one folder a block: `block.yaml`, xschem schematics, CACE datasheet and benches, layout script, datasheet |
| `blocks/cells/` | our own small gates (inverter, NAND2, NOR2) drawn from kit transistors |
| `tests/` | pytest suite; `tests/cases/` holds inputs the project writes itself, `tests/fixtures/` files taken from elsewhere |
| `Makefile` | the one entry point: `setup`, `signoff`, `signoff-full`, `test`, `unmet` |
| `.ci/run` | CI: set-up, `make test`, the unmet list |
