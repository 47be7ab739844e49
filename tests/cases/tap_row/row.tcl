# Bitcell row between taps

# Place tap, bitcell and tap by abutment and extract the row flat.
set build $env(BUILD)
set out $env(OUT)
path search [concat [file join $build mag] [path search]]
load puf_tap
set tap_width [lindex [property FIXED_BBOX] 2]
load puf_cell
set cell_width [lindex [property FIXED_BBOX] 2]
load tap_row -force
box 0 0 0 0
getcell puf_tap
box ${tap_width}i 0 ${tap_width}i 0
getcell puf_cell
set right [expr {$tap_width + $cell_width}]
box ${right}i 0 ${right}i 0
getcell puf_tap
select top cell
cd $out
extract path $out
flatten tap_row_flat
load tap_row_flat
extract all
ext2spice lvs
ext2spice
quit -noprompt
