# xschemrc, sky130 testbenches: written by elmpac.benches. Generated: run make benches rather than editing.
source [file dirname [info script]]/../../xschem/sky130/xschemrc
