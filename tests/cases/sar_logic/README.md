# Stored outputs of the SAR logic's tools (for tests/test_sar_logic_readers.py)

- `sta_tt.rpt`: the sign-off STA report at tt (slope_pair.digital.sta.run_corner: OpenSTA 2.x with the kit's
  sky130_fd_sc_hd__tt_025C_1v80 Liberty, the routed macro of the flow's run with OR_SEED 1, its SPEF at RC x1.00).
  Its printed paths: max asynchronous (recovery, slack 38.543224 ns), max clk (36.587955 ns), min asynchronous
  (removal, 9.072104 ns), min clk (0.257370 ns); no DRV violator.
- `two_nets.spef.txt` (a SPEF; `.txt` as built SPEFs are not committed): the head, two name-map entries, two ports and the first two nets of the same run's 6_final.spef
  (OpenRCX).

Regenerate with `python -m slope_pair signoff sar_logic` (build/runs/signoff/sar_logic/sta/tt/ and flow/results/).
