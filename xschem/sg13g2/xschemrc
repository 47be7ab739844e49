# xschem settings, SG13G2

# Take the kit's settings for this kit, whatever PDK the shell names, then find this
# kit's schematics and the shared symbols. The kit's file reads PDK to find its own.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set here [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$here :[file join [file dirname $here] common]
