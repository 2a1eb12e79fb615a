.subckt inv_cell VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM3 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
