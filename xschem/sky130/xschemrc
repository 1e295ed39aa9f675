# xschemrc, sky130: written by elmpac.schematic. Generated: run make schematics KIT=sky130 rather than editing.
# The kit's own set-up from PDK_ROOT, for its device symbols, then this folder, for the cells' symbols.
set ::env(PDK) sky130A
source $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
