# Stored sign-off outputs (for tests/test_signoff_parsers.py, test_bench_outputs.py, test_cace_summary.py)

Real tool outputs captured on this machine (Magic 8.3.629, KLayout 0.30.8, netgen 1.5.321, ngspice-45, CACE 2.13.0,
sky130A); the layout ones from a small test cell: an inverter of two kit gencells (`inv_cell.tcl`, same SP_OUT
contract as the block layout scripts; `inv_cell.sch` its schematic, ports VDD VSS A Y). Regenerate with
slope_pair.signoff on that script. The damaged variants below (`one_width`, `missize_input`, `short`, `open`) were
drawn by the script as it stood at commit f1894dc, which still held them behind an SP_FAULT switch; the script now
draws the clean inverter only (a planted bug is a patch a test applies to a copy, tests/planting.py), and these stored
outputs stay as they were made.

| file | made from | expected |
|---|---|---|
| magic_drc_clean.txt | `magic_drc` on the clean inverter (its second line: the cell and DRC style Magic checked) | 0 |
| magic_drc_one_error.txt | fault `one_width` (a met1 spur 0.10 um wide; rule 0.14) | exactly 1 (met1.1) |
| magic_drc_cut.txt | first three lines of the one-error report | parse error (no end line) |
| klayout_clean.lyrdb.xml | `klayout_drc` (sky130A_mr.drc, feol beol offgrid floating_met) on the clean inverter | 0 |
| klayout_one_error.lyrdb.xml | same deck, fault `one_width` | exactly 1 (m1.1) |
| klayout_feol_offgrid_off.lyrdb.xml | the same deck on the clean inverter with `feol=0 offgrid=0` (beol, floating_met on) | parse error: no FEOL or off-grid category, the checks did not run; 0 when only beol and floating_met are required |
| klayout_cut.lyrdb.xml | first 20000 bytes of the one-error report | parse error (malformed XML) |
| netgen/clean | LVS of the clean inverter; `layout.spice` is its Magic extraction (`extract_lvs_netlist`), `schematic.spice` xschem's LVS netlist of inv_cell.sch (its `sch_path` comment made relative), the netlists netgen compared | match |
| netgen/property_error | fault `missize_input` (nFET W 1.5 vs 1) | fail: property error, final line still "Circuits match uniquely." |
| netgen/short | fault `short` (A shorted to Y) | fail; comp.json badnets name A and Y |
| netgen/subcell_pin_mismatch | netgen on two netlists of cell `buf` (two inverters): the extracted clean inverter, and its xschem netlist with an extra unconnected pin EN on the inverter (netlists not kept) | fail: subcell pin unmatched, final line still "Circuits match uniquely." |
| netgen/open | LVS of the inverter with fault `open` (the met1 gate strip cut above the nFET gate contact: the pFET gate floats, label A sits on no metal) | fail: "Top level cell failed pin matching."; comp.json badnets name A |
| netgen/device_mismatch | netgen on the two netlists stored beside it (`layout.spice`: an extra pFET in parallel, which netgen merges; `schematic.spice`: a MIM capacitor more), `netgen -batch lvs "layout.spice inv_cell" "schematic.spice inv_cell" SETUP comp.out -json` | fail: "Final result: Netlists do not match."; device counts 2 vs 3 in comp.out and comp.json alike |
| netgen/long_cell_name | netgen/clean's two netlists with the cell renamed `a_rather_long_cell_name_for_the_column_check` (sed), compared as that cell | match; comp.out cuts the name at 42 characters in its column headers |
| netgen/two_final_results | one netgen session comparing cell `inv_cell`, then cell `buf`, both logged into one comp.out (see below) | fail: two `Final result` lines, the first "Circuits match uniquely." (inv_cell), the last "Top level cell failed pin matching." (buf) |
| pex/inv_cell.pex_c.spice, pex/inv_cell.pex_rc.spice | `extract_parasitics` of the clean inverter, modes c and rc | 2 devices; 6 capacitors (c); 23 capacitors and 48 resistors (rc) |
| ngspice/comparator_static_tb_0.data, ngspice/comparator_decision_tb_0.data | ngspice's result files of the comparator's static-current and decision benches, run by CACE 2.13 (ngspice-45) for the datasheet's tt parameters (`test_cace_passes_on_the_schematic`) | read_table: 2 rows of 4 numbers; 1 row of 6 |
| cace/comparator_pair_summary.md | CACE's summary.md of that run (`-p *_tt`: the tt parameters run, the rest skipped) | every tt row Pass, every other row Skip |
| cace/comparator_pair_datasheet.yaml | the datasheet that run read (blocks/comparator/cace/comparator_pair.yaml as committed with it), cut to what the summary reader compares: its name and each parameter's display, tool and spec | |

netgen/open: `extract_lvs_netlist` of `inv_cell.tcl` (commit f1894dc) built with SP_FAULT=open,
`xschem.netlist(inv_cell.sch, lvs=True)`, then `run_netgen` (comp.out and comp.json as written).

netgen/two_final_results: netgen writes one `Final result` line an `lvs` command and truncates its log at each
`lvs`, so the second compare is logged by resuming the first's log. Netlists (not kept): layout side = the extracted
clean inverter followed by
`.subckt buf VDD VSS A Y` / `X1 VDD VSS A mid inv_cell` / `X2 VDD VSS A Y inv_cell` / `.ends` (the fault: X2's input on
A instead of mid); schematic side = xschem's LVS netlist of inv_cell.sch followed by the same `buf` with
`X2 VDD VSS mid Y inv_cell`. Script, run as `netgen -batch source two.tcl` (SETUP = the kit's sky130A_setup.tcl):

    lvs "layout_buf.spice inv_cell" "schematic_buf.spice inv_cell" SETUP comp.out -json
    netgen::log file comp.out
    netgen::log resume
    lvs "layout_buf.spice buf" "schematic_buf.spice buf" SETUP nolog.out -json
    netgen::log end

comp.out is as written; comp.json is the second compare's JSON (netgen names it after the log, nolog.json).

The `.lyrdb` reports are stored as `.lyrdb.xml` because the repository ignores `*.lyrdb` build outputs.

The parsers must also refuse what they cannot read: tests/test_signoff_parsers.py makes cut, emptied and garbled copies
of these files in a temporary folder (never stored) and requires one SlopePairError line for each.
