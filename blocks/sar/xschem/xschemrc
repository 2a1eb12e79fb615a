# CACE netlists the DUT schematic with xschem started in this folder, which reads ./xschemrc: the blocks' rc (the kit's
# sky130 setup plus the project's own symbol folders, this one among them).
source [file dirname [file normalize [info script]]]/../../xschemrc
