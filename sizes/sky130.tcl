# SKY130 bitcell sizes

# Chosen by hand analysis (doc/sizing.md) until the sizing step writes this file.
# Widths and lengths are in um, one finger each.
set puf(width) 0.42
set puf(width_pullup) 0.42
set puf(width_pulldown) 0.42
set puf(width_access) 0.42
set puf(length_pullup) 0.15
set puf(length_pulldown) 0.15
set puf(length_access) 0.30
