# dac_sh area against dac.area (at most 6000 um2)

dac.area is a stretch row, missed. Below: the attempts at it, where the area goes, and what 6000 um2 would take. The
figure of record is the bounding box of the layout now, 105.84 x 70.09 um = 7419 um2, +24 % against 6000 (the
`layout/dac_sh.tcl` line in the layout step of `make signoff BLOCK=dac`, and the area step beside it that reads
Magic's box of the GDS against the .mag rectangles; `pytest tests/test_dac_area.py -s` prints it). The earlier attempts
were layout variants in run folders that were never committed, so their sizes cannot be rebuilt from the repository
and are not kept here; each was checked Magic drc(full) 0, KLayout sky130A_mr.drc (feol, beol, offgrid) 0 and LVS
match (pins, sizes) when it was drawn, and attempts 1 to 3 each made the cell smaller than the one before.

| attempt | change |
|---|---|
| 0 (first layout) | array 18 x 34 at 2.995 x 2.73 um; top block above, bit-switch block below with its channel; hb trunk right |
| 1 | columns in pairs, via2 margins facing (mean pitch 2.8625 um across, capm.11 and capm.2b at their minimum): the array narrower |
| 2 | 1 + both switch blocks side by side in one strip above the array; the channel above the top VSS shield, left of the top block; hb's lanes out to the left, the right trunk gone: the cell lower |
| 3 | 2 + hb and bb7 trunks under the left VSS shield; channel pitch 0.46 um: 105.84 x 70.15 um = 7425 um2 (issue 8's sign-off, `datasheet_ci_corners_200_draws.md`) |
| 3 + balance trim | vhold's run and bus widened over the VSS shields (inside the box) |
| 3 + row plan | the checkerboard replaced by row pairs (hold, DAC, DAC, hold, ...), one lane a row but in the small bits' rows, trunks and channel 0.14 um wide, vdac's trim over the bottom bar (inside the box) |
| 3 + row plan + issue 15's switch strip (the layout now) | bits 5..7 on 1, 2, 4 sp_drv and MH in nine fingers (kickback); the bit-switch block at the strip's left end beside the trunks, VDD over the blocks instead of in the channel, hb's and bb7's channel tracks 0.40 and 0.30 um: 105.84 x 70.09 um = 7419 um2 |

Where the area goes (the layout now): the array with its dummy ring and met3 shields is 101.05 x 52.86 um = 5342 um2
(89 % of the limit by itself: 612 units at 2.8625 x 2.73 um = 4782 um2, the shields 560 um2); the trunks left of it
4.8 um x 52.9 um = 250 um2; the strip above it (top shield, channel, switch blocks, VDD over them) 17.2 um x 105.8
um = 1820 um2, of which the two switch blocks themselves use 29.67 x 10.38 + 7.06 x 10.61 = 383 um2 (the block sizes
the layout script's line prints; the rest is arithmetic on the drawn pitches and the cell's box).

What 6000 um2 would take (not tried; hand analysis on the drawn geometry):
- the strip above the array at most about 6.5 um high with the trunks where they are, or the switch blocks beside
  the array within about 6 um of width in all: neither fits the two-row blocks of layout_lib.tcl (10.4 and 10.6 um on
  their short side). A one-block strip across the full array width (every switch in one n row and one p row, the
  bottom-plate risers lined up over the trunks so that no separate channel is needed) is the likeliest route; about
  7 to 8 um high, it would give roughly 105.8 x 62 = 6560 um2.
- The dummy ring is 100 units (about 780 um2); the top and bottom dummy rows alone are 2 x 2.73 x 101 = 550 um2.
  Dropping them would need the schematic's CDUM[99:0] changed and a measurement that the edge rows' units still
  match (dac.dnl): a schematic and bench change, not a layout change alone.
- The vertical pitch 2.73 um is capm 1.25 + 2 x 0.14 + 1.2 um (capm.2b between plates): nothing left there. Pairing
  the rows' via2 margins instead of the columns' gives the same 4.4 % (the margin moves from x to y).

The row plan against the checkerboard (C extraction, tt, nominal devices). The checkerboard (with the balance trim)
was a one-off variant: its DNL, INL and energy came out several times the row plan's, and its top plates further
apart. The row plan's figures, from the sign-offs' nominal tables (the every-code and energy benches of
`slope_pair/benches/dac.py`; vdac - vhold read from each layout's C extraction by `top_plate_capacitance` of
`tests/test_signoff_dac.py`, issue 8's built in the tree of git commit e7c9676 as blocks/dac/README.md, "Kickback",
writes out):

| layout | DNL / INL (levels) | gain error | pedestal | energy | vdac - vhold |
|---|---|---|---|---|---|
| row plan, issue 8's strip (`make signoff-long BLOCK=dac`, `datasheet_ci_corners_200_draws.md`) | 0.065 / 0.048 LSB | +9.2e-4 | 0.24 LSB | 3.51 pJ | -0.05 fF |
| row plan, issue 15's strip, the layout now (`make signoff BLOCK=dac`, `datasheet.md`) | 0.056 / 0.043 LSB | +8.8e-4 | 0.24 LSB | 3.53 pJ | -0.07 fF |

What is left of the energy (issue 8's layout: the charge model of the extracted netlist 3.48 pJ against the
schematic's 2.16 pJ, the same nominal table): a one-off split of the charge model by net groups put it, largest
first, in the bottom plates' capacitance to VSS (the plate over the substrate), the small bits' six lanes and the
adjacent trunks and channel tracks (bb0..bb5 pairs), the bit 6 rows facing the bit 7 rows across the vdac gaps
(bb6-bb7) and the DAC rows facing hold rows across the empty gaps (bb-hb). Spreading the small bits' lanes to a
0.5 um pitch took little off (and broke DRC where their stubs reached the hold row's); the trunks and channel tracks at
0.14 um instead of 0.30 took more.
