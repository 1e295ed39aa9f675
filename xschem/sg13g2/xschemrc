# xschemrc, sg13g2: written by elmpac.schematic. Generated: run make schematics KIT=sg13g2 rather than editing.
# The kit's own set-up from PDK_ROOT, for its device symbols, then this folder, for the cells' symbols.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
