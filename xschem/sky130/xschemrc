# xschem settings, SKY130

# Take the kit's settings, then find this kit's schematics and the shared symbols.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set here [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$here :[file join [file dirname $here] common]

# Read the latch sizes, which the latch's schematic takes through tcleval.
source [file join [file dirname [file dirname $here]] sizes sky130_latch.tcl]
