# xschemrc for slope-pair blocks: the kit's sky130 setup plus the project's own symbol folders.
# Use from anywhere:  xschem --rcfile /path/to/blocks/xschemrc ...
# The kit rc is sourced first (sky130_fd_pr symbols, models path); then blocks/cells/xschem,
# blocks/comparator/xschem, blocks/dac/xschem, blocks/sar_logic/xschem and blocks/sar/xschem are appended so sp_inv.sym,
# comparator_n.sym, dac8.sym, sar_logic.sym ... resolve by bare name.
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {}} {
  set sp_pdk_root $env(PDK_ROOT)
} else {
  set sp_pdk_root /opt/pdk
  set env(PDK_ROOT) $sp_pdk_root
}
if {![info exists env(PDK)] || $env(PDK) eq {}} { set env(PDK) sky130A }
source $sp_pdk_root/$env(PDK)/libs.tech/xschem/xschemrc
set sp_blocks_dir [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$sp_blocks_dir/cells/xschem
append XSCHEM_LIBRARY_PATH :$sp_blocks_dir/comparator/xschem
append XSCHEM_LIBRARY_PATH :$sp_blocks_dir/dac/xschem
append XSCHEM_LIBRARY_PATH :$sp_blocks_dir/sar_logic/xschem
append XSCHEM_LIBRARY_PATH :$sp_blocks_dir/sar/xschem
# batch netlisting must not open the kit's TCP listener (port 2022)
set bespice_listen_port {}
