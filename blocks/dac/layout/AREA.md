# dac_sh area against dac.area (at most 6000 um2)

dac.area is a stretch row; the spec lets a miss stand only with three recorded attempts and their figures. Every
figure below is the bounding box that `layout/dac_sh.tcl` reports (the extracted cell's size), each layout checked
Magic drc(full) 0, KLayout sky130A_mr.drc (feol, beol, offgrid) 0, LVS match (pins, sizes) unless marked otherwise.
Run folders: build/runs/daclayout2/{base,a1,a2,a3,t3}.

| attempt | change | size (um) | area (um2) | against 6000 |
|---|---|---|---|---|
| 0 (first layout) | array 18 x 34 at 2.995 x 2.73 um; top block above, bit-switch block below with its channel; hb trunk right | 111.28 x 81.23 | 9040 | +51 % |
| 1 | columns in pairs, via2 margins facing (mean pitch 2.8625 um across, capm.11 and capm.2b at their minimum) | 107.05 x 81.23 | 8696 | +45 % |
| 2 | 1 + both switch blocks side by side in one strip above the array; the channel above the top VSS shield, left of the top block; hb's lanes out to the left, the right trunk gone | 107.05 x 70.51 | 7548 | +26 % |
| 3 | 2 + hb and bb7 trunks under the left VSS shield; channel pitch 0.46 um | 105.84 x 70.15 | 7425 | +24 % |
| 3 + balance trim | vhold's run and bus widened over the VSS shields (inside the box) | 105.84 x 70.15 | 7425 | +24 % |
| 3 + row plan | the checkerboard replaced by row pairs (hold, DAC, DAC, hold, ...), one lane a row but in the small bits' rows, trunks and channel 0.14 um wide, vdac's trim over the bottom bar (inside the box); run folder build/runs/daclayout3/final4 | 105.84 x 70.15 | 7425 | +24 % |
| 3 + row plan + issue 15's switch strip (the layout now) | bits 5..7 on 1, 2, 4 sp_drv and MH in nine fingers (kickback); the bit-switch block (29.67 x 10.38 um) at the strip's left end beside the trunks, VDD over the blocks instead of in the channel, hb's and bb7's channel tracks 0.40 and 0.30 um; `pytest tests/test_dac_area.py -s` | 105.84 x 70.09 | 7419 | +24 % |

Where the area goes (attempt 3): the array with its dummy ring and met3 shields is 101.05 x 52.86 um = 5342 um2
(89 % of the limit by itself: 612 units at 2.8625 x 2.73 um = 4782 um2, the shields 560 um2); the trunks left of it
4.8 um x 52.9 um = 250 um2; the strip above it (top shield, channel, switch blocks, VDD over them) 17.3 um x 105.8 um
= 1830 um2, of which the two switch blocks themselves use 17.1 x 9.7 + 7.1 x 10.6 = 240 um2.

What 6000 um2 would take (not tried):
- the strip above the array at most about 6.5 um high with the trunks where they are, or the switch blocks beside
  the array within about 6 um of width in all: neither fits the two-row blocks of layout_lib.tcl (9.7 and 10.6 um on
  their short side). A one-block strip across the full array width (every switch in one n row and one p row, the
  bottom-plate risers lined up over the trunks so that no separate channel is needed) is the likeliest route; about
  7 to 8 um high, it would give roughly 105.8 x 62 = 6560 um2.
- The dummy ring is 100 units (about 780 um2); the top and bottom dummy rows alone are 2 x 2.73 x 101 = 550 um2.
  Dropping them would need the schematic's CDUM[99:0] changed and a measurement that the edge rows' units still
  match (dac.dnl): a schematic and bench change, not a layout change alone.
- The vertical pitch 2.73 um is capm 1.25 + 2 x 0.14 + 1.2 um (capm.2b between plates): nothing left there. Pairing
  the rows' via2 margins instead of the columns' gives the same 4.4 % (the margin moves from x to y).

Row plan (daclayout3), C extraction, tt, nominal devices (bench: codes and energy benches of slope_pair/benches/dac.py):

| layout | DNL / INL (levels) | gain error | pedestal | energy | vdac - vhold |
|---|---|---|---|---|---|
| checkerboard + trim | 0.226 / 0.197 LSB | +1.1e-3 | 0.21 LSB | 4.89 pJ | +0.11 fF |
| row plan, bit 7's lanes on the vdac side, TRIM_DH + TRIM_DB | 0.065 / 0.048 LSB | +9.2e-4 | 0.24 LSB | 3.51 pJ | -0.05 fF |

What is left of the energy (charge model of the extracted netlist, 3.50 pJ; the schematic's 2.16 pJ): the bottom
plates' capacitance to VSS (about 0.29 fF a unit, the plate over the substrate: 0.29 pJ), the small bits' six lanes
and the adjacent trunks and channel tracks (bb0..bb5 pairs 10 to 16 fF each: about 0.42 pJ), the bit 6 rows facing the
bit 7 rows across the vdac gaps (bb6-bb7 16 fF: 0.09 pJ) and the DAC rows facing hold rows across the empty gaps
(bb-hb 40 fF: 0.14 pJ). Spreading the small bits' lanes to a 0.5 um pitch took only 0.03 pJ off (and broke DRC where
their stubs reached the hold row's); the trunks and channel tracks at 0.14 um instead of 0.30 took 0.09 pJ off.
