# Stored sign-off outputs (for tests/test_signoff_parsers.py)

Real tool outputs captured on this machine (Magic 8.3.629, KLayout 0.30.8, netgen 1.5.321, sky130A) from a small
test cell: an inverter of two kit gencells (`inv_cell.tcl`, same SP_OUT/SP_FAULT contract as the block layout
scripts; `inv_cell.sch` its schematic, ports VDD VSS A Y). Regenerate with slope_pair.signoff on that script.

| file | made from | expected |
|---|---|---|
| magic_drc_clean.txt | `magic_drc` on the clean inverter | 0 |
| magic_drc_one_error.txt | fault `one_width` (a met1 spur 0.10 um wide; rule 0.14) | exactly 1 (met1.1) |
| magic_drc_cut.txt | first two lines of the one-error report | parse error (no end line) |
| klayout_clean.lyrdb.xml | `klayout_drc` (sky130A_mr.drc, feol beol offgrid floating_met) on the clean inverter | 0 |
| klayout_one_error.lyrdb.xml | same deck, fault `one_width` | exactly 1 (m1.1) |
| klayout_cut.lyrdb.xml | first 20000 bytes of the one-error report | parse error (malformed XML) |
| netgen/clean | LVS of the clean inverter | match |
| netgen/property_error | fault `missize_input` (nFET W 1.5 vs 1) | fail: property error, final line still "Circuits match uniquely." |
| netgen/short | fault `short` (A shorted to Y) | fail |
| netgen/subcell_pin_mismatch | netgen on two netlists of cell `buf` (two inverters): the extracted clean inverter, and its xschem netlist with an extra unconnected pin EN on the inverter (netlists not kept: no extracted netlist is committed) | fail: subcell pin unmatched, final line still "Circuits match uniquely." |

The `.lyrdb` reports are stored as `.lyrdb.xml` because the repository ignores `*.lyrdb` build outputs.
