# After the floorplan (POST_FLOORPLAN_TCL; after the flow's dead-logic removal, which would take the diodes out).
#
# An input port the logic never reads has a pin and no wire: its pin shape is floating metal, which the kit's
# KLayout deck flags (m2.x / m3.x, floating_met). Each such input gets an antenna diode (sky130_fd_sc_hd__diode_2:
# one reverse-biased junction to VSS, no gate, picoamperes), so the pin is wired to a device as every other input
# is. slope_pair.digital.macro_signoff adds these diodes, from the DEF, to the LVS reference.
set sp_block [ord::get_db_block]
set sp_diode [[ord::get_db] findMaster sky130_fd_sc_hd__diode_2]
foreach sp_bterm [$sp_block getBTerms] {
  if { [$sp_bterm getIoType] ne "INPUT" } { continue }
  set sp_net [$sp_bterm getNet]
  if { [llength [$sp_net getITerms]] != 0 } { continue }
  set sp_name "unused_input_diode_[regsub -all {[^A-Za-z0-9_]} [$sp_bterm getName] _]"
  set sp_inst [odb::dbInst_create $sp_block $sp_diode $sp_name]
  [$sp_inst findITerm DIODE] connect $sp_net
  puts "SP_UNUSED_INPUT [$sp_bterm getName] $sp_name"
}

# Pins placed evenly round the die on the platform's pin layers, so the flow skips its global placement without
# pins (3_1); the io placement step (3_2) then moves them next to the cells they serve.
place_pins -hor_layers met3 -ver_layers met2
