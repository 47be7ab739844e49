# Butterfly test cases

The curve files in these folders are written by `make_cases.tcl`, which also states what each case is for.
To change a case, edit the generator and rerun `tclsh tests/cases/butterfly/make_cases.tcl` from the project root, never edit the files by hand.
Test butterfly-6.1 fails when any file here differs from what the generator writes.
