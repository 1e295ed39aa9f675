# xschemrc, sg13g2 testbenches: written by elmpac.benches. Generated: run make benches rather than editing.
source [file dirname [info script]]/../../xschem/sg13g2/xschemrc
