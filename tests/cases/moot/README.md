# Command line test cases

Input files for `tests/cli.test`, written here. Each is named for what it gets wrong.

| File | What it is |
|---|---|
| `params_sky130.tcl` | a valid parameter file at tt, 27 C only, with the sizes of `sizes/sky130.tcl` |
| `params_garbled.tcl` | a fit whose threshold is not a number |
| `params_unknown_command.tcl` | a line that sets a variable, which a parameter file may not do |
| `params_no_fit.tcl` | a pull-up device with no fit |
| `params_other_kit.tcl` | a valid file of kit ihp-sg13g2 |
| `params_other_sizes.tcl` | a valid file fitted at a pull-up width of 0.84 um |
| `sizes_garbled.tcl` | a width that is a word |
| `sizes_missing.tcl` | no access length |
| `sizes_command.tcl` | a sizes file that runs a command besides setting variables |
| `netlist_wide_pullup.spice` | the SKY130 cell with one pull-up 0.84 um wide |
| `report_garbled.json` | a signoff report cut off in the middle |
| `report_hold.json` | a signoff report with two hold SNM rows and a read SNM row, in the form signoff writes them, for `tests/compare.test` |
