# Small test cell for the sign-off runners: an inverter from kit gencells (same contract as the block scripts:
# SP_OUT=<dir>; writes <dir>/inv_cell.mag and <dir>/inv_cell.gds).
set out $env(SP_OUT)
cd $out
foreach f [glob -nocomplain *.mag] { file delete $f }
load inv_cell
snap internal
set wn 1
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 MN w $wn l 0.15 nf 1 topc 1 botc 0
box 0 3.2um 0 3.2um
magic::gencell sky130::sky130_fd_pr__pfet_01v8 MP w 2 l 0.15 nf 1 topc 0 botc 1
snap user
# the nfet's centre is read from the cell (it moves with its width wn)
proc um {v} { return "${v}um" }
# source to guard ring (locali), both devices
select cell MN
set nb [box values]
set ncy [expr {([lindex $nb 1] + [lindex $nb 3]) / 2.0 / 200.0}]
set nhy [expr {([lindex $nb 3] - [lindex $nb 1]) / 2.0 / 200.0}]
puts "NCY=$ncy NHY=$nhy NB=$nb"; select clear
set pcy [expr {3.2 + 1.655}]
# nfet: geometry relative to centre (0.79, ncy); half diffusion height = wn/2, diff centred at -0.1 + ...
# read the met1 boxes instead of recomputing: source x 0.455..0.685, drain x 0.895..1.125
set nsrc_lo [expr {$ncy - $wn/2.0 - 0.155}]
set nsrc_hi [expr {$ncy + $wn/2.0 - 0.155}]
box [um 0.485] [um [expr {$ncy - $nhy + 0.25}]] [um 0.655] [um [expr {$nsrc_lo + 0.1}]]
paint locali
box [um 0.485] [um [expr {$pcy + 1.1}]] [um 0.655] [um [expr {$pcy + 1.74}]]
paint locali
# gate strip (met1) from the nfet gate contact up to the pfet gate contact
set ngate_lo [expr {$ncy + $wn/2.0 - 0.0}]
box [um 0.645] [um [expr {$nsrc_hi + 0.16}]] [um 0.935] [um [expr {$pcy - 1.025}]]
paint metal1
box [um 0.645] [um 2.6] [um 0.935] [um 2.8]
label A c metal1
port make 3
port use signal
# drains: right-hand vertical met1
box [um 0.895] [um [expr {$nsrc_lo}]] [um 2.3] [um [expr {$nsrc_lo + 0.3}]]
paint metal1
box [um 0.895] [um 4.5] [um 2.3] [um 4.8]
paint metal1
box [um 2.0] [um $nsrc_lo] [um 2.3] [um 4.8]
paint metal1
label Y c metal1
port make 4
port use signal
# rails labels on the sources
box [um 0.455] [um [expr {$pcy}]] [um 0.685] [um [expr {$pcy + 0.2}]]
paint metal1
label VDD c metal1
port make 1
port use power
box [um 0.455] [um [expr {$nsrc_lo + 0.1}]] [um 0.685] [um [expr {$nsrc_lo + 0.3}]]
paint metal1
label VSS c metal1
port make 2
port use ground
select top cell
writeall force
gds write inv_cell.gds
quit -noprompt
