# SG13G2 bitcell sizes

# Chosen by hand analysis (doc/sizing.md) until the sizing step writes this file.
# Widths and lengths are in um, one finger each.
set puf(width) 0.30
set puf(width_pullup) 0.30
set puf(width_pulldown) 0.30
set puf(width_access) 0.30
set puf(length_pullup) 0.13
set puf(length_pulldown) 0.13
set puf(length_access) 0.13
