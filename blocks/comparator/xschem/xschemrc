# CACE netlists the DUT schematic with xschem started in this folder, which reads ./xschemrc: use the blocks' rc
# (the kit's sky130 setup plus the project's own symbol folders).
source [file dirname [file normalize [info script]]]/../../xschemrc
