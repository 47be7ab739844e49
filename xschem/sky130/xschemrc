# xschem settings, SKY130

# Take the kit's settings, then find the project's own symbols beside this file.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
