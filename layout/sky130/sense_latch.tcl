# StrongARM latch, SKY130

# Draws sense_latch from layout/sky130/latch_geometry.tcl and sizes/sky130_latch.tcl
# with the shared script of both kits, layout/common/sense_latch.tcl.
set env(KIT) sky130
source [file join [file dirname [file normalize [info script]]] .. common sense_latch.tcl]
