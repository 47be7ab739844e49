# SG13G2 bitcell floor plan

This guide gives the floor plan of the SG13G2 fingerprint bitcell `puf_cell` and its tap `puf_tap`, and the count of kit rules that makes the outline 2.00 by 2.40 um. The specification limits the cell to 5 um2 of bounding box, which this floor plan exceeds. The section on area counts every floor plan of its topology over the limit, and the section on the thin cell counts that topology over it too. You build both with `make`, which runs `layout/sg13g2/puf_cell.tcl` and the shared tap script `layout/common/puf_tap.tcl` under Magic and writes GDS, LEF and Magic views under `build/sg13g2/`. The coordinates come from `layout/sg13g2/bitcell_geometry.tcl`, which reads the device sizes from `sizes/sg13g2.tcl`. All six devices are 0.30 um wide and 0.13 um long, with one finger each.

## The cell

The cell keeps the topology of the SKY130 cell. The script draws one half and paints its copy turned 180 degrees about the cell centre, so the two inverters are identical. The two pull-ups share a p diffusion on the centre line, with the supply contact in the middle, inside an n well band that runs through the row. Each half holds an n strip with its pull-down and access device, above the band in one half and below it in the other. Rows stack by translation, and a `puf_tap` closes each row end.

| Port | Layer | Place |
|---|---|---|
| BL, BLB | Metal3 | vertical lines 0.795 um right and left of the centre, over the full height |
| WL | Metal2 | band through the centre, 1.22 um tall and open round the supply via stack |
| Q, QB | Metal1 | the cross-coupling bars above and below the centre |
| VDD | Metal4 | rail through the centre |
| VSS | Metal4 | rails along the top and bottom edges |

The bit line contact sits at the end of its n strip, its centre 0.28 um inside the top edge. A ground rail at that edge on Metal2 or Metal3 would cross the bit line's via stack, so both supply rails take Metal4, above the bit lines. The word line then runs on Metal2, and its band opens round the via stack that brings the supply contact up to Metal4.

## Rules

The count uses these values, named as in the kit's DRC deck.

| Rule | Value (um) | Use |
|---|---|---|
| Cnt.a | 0.16 | contact size |
| Cnt.f | 0.11 | diffusion contact to gate |
| Cnt.c, Cnt.d | 0.07 | diffusion and poly enclosure of a contact |
| Cnt.e | 0.14 | poly contact to diffusion |
| Gat.b | 0.18 | poly space |
| Gat.c | 0.18 | gate end beyond the diffusion |
| Gat.d | 0.07 | poly to diffusion |
| Act.b | 0.21 | diffusion space |
| NW.c, NW.d | 0.31 | well enclosure of p diffusion, well to n diffusion |
| M1.b | 0.18 | Metal1 space |
| M1.c1, V1.c1, M2.c1 | 0.05 | endcap enclosure of contacts and vias |
| V1.a, V2.a, V3.a | 0.19 | via size |
| M2.a, M2.b | 0.20, 0.21 | width and space of Metal2 to Metal4 |
| M1.d, M2.d | 0.09, 0.144 um2 | least metal area |

## Width

A contact centre sits 0.08 + 0.11 + 0.065 = 0.255 um from the next gate centre. The n strip holds the ground contact, the pull-down gate, the Q contact, the access gate and the bit line contact, four such pitches.

Rows stack by translation, so the turned half of the next row brings its pull-down gate to the mirrored place. A pull-down gate at x clears the next row's at -x by Gat.b once x is at least (0.13 + 0.18) / 2 = 0.155 um. The strip's pull-down gate therefore sits 0.10 um left of the pull-up gate at 0.255 um, and each inverter's gate jogs by 0.10 um between its two diffusions.

The bit line contact centre then lies at 0.155 + 3 x 0.255 = 0.92 um, and the Metal1 over it ends at 0.92 + 0.08 = 1.00 um, half the cell width. The cell is 2.00 um wide, four sites of 0.50 um. The strip's diffusion ends 0.07 um past the side edge, where the next cell's strip in the row lies 0.68 um away.

A strip centred under the pull-up diffusion would be narrower, but it puts the Q wiring, the word line contact and the other inverter's gate contact in the same 0.62 um band between the diffusions, and that band holds one Metal1 track beside the supply via.

## Height

| Item | From the centre line (um) | Rule |
|---|---|---|
| pull-up diffusion edge | 0.15 | half of the 0.30 um width |
| well edge | 0.46 | NW.c |
| n strip | 0.77 to 1.07 | NW.d, then the 0.30 um width |
| gate end | 1.25 | Gat.c |
| cell edge | 1.20 | Gat.d |

The next row's strip begins at twice the half height less 1.07 um, and it must keep Gat.d from the gate end at 1.25 um. The half height is therefore at least (1.25 + 0.07 + 1.07) / 2 = 1.195 um, which the geometry rounds up to 1.20 um on a 0.05 um grid. The cell is 2.40 um tall, and its gate ends cross the top and bottom edges by 0.05 um.

## Area

The specification's cell area is the bounding box of the cell's GDS, not its outline. The strips reach 0.07 um past the side edges and the gate ends 0.05 um past the top and bottom edges, so the box is 2.14 by 2.50 um, 5.35 um2. You measure it with the `klayout` Python module, reading `build/sg13g2/gds/puf_cell.gds` and taking the top cell's `dbbox()`. The box is centred on the cell, because the second half is the first turned about the centre.

The count below keeps the topology. The shared p diffusion pins the pull-up gates 0.255 um and their drains 0.51 um either side of the supply contact. Each n strip holds five items in a row, 0.15 + 4 x 0.255 + 0.15 = 1.32 um long. By this count no floor plan of the topology fits 5 um2.

### Height of the box

From the centre line outward, half the p diffusion, NW.c, NW.d, the strip and Gat.c add to 0.15 + 0.31 + 0.31 + 0.30 + 0.18 = 1.25 um, so the box is at least 2.50 um tall.

| Gate ends of adjacent rows | Least height (um) | Widest box within 5 um2 (um) |
|---|---|---|
| meeting at the row edge, staggered | 2.50 | 2.00 |
| facing each other, Gat.b apart | 2.68 | 1.865 |

A stagger fails inside a box 2.00 um wide. That box puts the pull-down gate at an x between -0.595 and 0.085 um. The next row's turned strip brings its gates to -x and -x - 0.51 um, and each of 2x, 2x + 0.51 and 2x + 1.02 must then lie 0.31 um or more from zero, which no such x allows. A small gap between the gate ends eases this through Gat.b's Euclidean corner measure only from a 2.63 um height, at one single x, where the access gate lands on the pull-up gate or above the other gate's end cap.

### Width of the box at 2.68 um

The box is then at most 1.865 um wide. Each 0.62 um band between the p diffusion and a strip holds one Metal1 track, since the contact metal of the two diffusions leaves 0.40 um where two tracks need 0.16 + 0.18 + 0.16 = 0.50 um. Cnt.e keeps a poly contact between 0.37 and 0.55 um from the centre line, so its 0.30 um pad fills the band's height. The band must carry the Q wiring from the pull-up drain to the other gate's contact, and the access gate's word line contact.

| Word line contact | What it needs | Shortfall (um) |
|---|---|---|
| in the band, right of the Q wiring, as drawn | contact centre at 0.59 + 0.18 + 0.08 = 0.85 um, pad edge at 1.00 um | 0.07 |
| in the band, left of the Q wiring | the access gate reaches the pad only across the other gate's pad | no fit |
| shared with the row neighbour on the centre line at the side edge | access gate Gat.b from the pull-up gate, so the strip ends at 0.97 um or beyond | 0.04 |
| in the band, with the own gate's contact instead of the other's | the Q wiring crosses the band at 0.48 um or beyond, so the strip ends at 1.14 um or beyond | 0.21 |

Reversing the strip or centring it under the p diffusion puts the access gate above the other gate's end cap, where the two pads find no room. A second Metal1 track needs each band 0.10 um taller, and the count then still ends with the strip past the edge of a 1.672 by 2.99 um box.

## The thin cell, attempt 3

The third attempt counts the thin cell. Every gate runs in one direction, an n strip along each of two opposite edges carries a pull-down and an access device, the two pull-ups lie in one well between the strips, the storage nodes join across on Metal1, and the contacts at the ends of the n strips are shared with the next cell, which is this one mirrored. The count finds no floor plan of it within 5 um2 in either orientation, so `puf_cell` keeps the floor plan of this guide, whose 5.35 um2 box is the smaller. The cell was not drawn to completion.

### What the thin cell meets in this kit

| Fact | Seen in | Effect on the count |
|---|---|---|
| Magic writes pSD 0.18 um around every pull-up diffusion (pSD.c), and the pSD is part of the cell's GDS and so of its box | a drawing of the turned cell below with the supply contacts shared across the side edges, made while counting and not kept, had a box of 1.68 by 3.48 um, 5.85 um2, its pSD 0.33 um past each side edge | a pull-up strip cannot share a contact across an edge of the box |
| the gates of an n strip end 0.18 um past it (Gat.c), where the next cell's gates end at the same places | Gat.b | n strips of two cells lie 0.54 um apart, each 0.27 um inside its edge, because a pull-down gate faces a gate of another net in every arrangement |
| a well without an n tie fails LU.a | the present `puf_cell` alone in the kit's full deck gives one LU.a error | a well that `puf_tap` cannot reach needs its own tie in the cell |
| signoff's drc places a row cell between taps in a row, with no row above or below | `build/signoff/puf_sg13g2/drc/placed.gds` | the cell's own well must enclose its pull-up strips across the row |

The count uses the rules of the table under Rules, and pSD.i (0.30 um), pSD.d1 (0.03 um) and NW.e (0.24 um). It does not use the relaxed variants for cells inside the kit's SRAM or DigiBnd markers, which belong to the kit's own cells.

### Gates along the row

This is the orientation of the plan. The well runs across the row as a column between the n strips, and rows mirror about their top and bottom edges.

| Item | Count (um) |
|---|---|
| width, from each side edge inward: inset, n strip, NW.d, NW.c, pull-up strip | 2 x (0.27 + 0.30 + 0.31 + 0.31 + 0.30) = 2.98, plus the gap between the pull-up strips |
| gap holding the gate contacts of the cross-coupling, Cnt.e from both strips | 0.14 + 0.16 + 0.14 = 0.44 |
| height of the well, which must enclose a pull-up strip of two contacts and a gate in the cell itself | 0.81 + 2 x 0.31 = 1.43 |
| box without a well tie | (2.98 + 0.44) x 1.43 = 4.89 um2, which fails LU.a |
| gap holding an n tie, 0.33 um (pSD.i and pSD.d1) from both pull-up gates, since the well has no height to spare | 0.33 + 0.30 + 0.33 = 0.96 |
| box with the tie | (2.98 + 0.96) x 1.43 = 5.63 um2 |

The n strips wall the well column off from `puf_tap` at the row's ends, so the tie is not optional. Sharing the pull-up supply contact across the top and bottom edges would lower nothing, because the well would then reach 0.31 um beyond the shared diffusion.

### Gates across the row

Turned a quarter, the well runs along the row as a band that `puf_tap` ties, as in the present cell. The n strips run along the top and bottom edges, the ground and bit line contacts are shared across the side edges with the mirrored neighbour, and the word line crosses the rows.

| Item | Count (um) |
|---|---|
| height, from each top and bottom edge inward: inset, n strip, NW.d, NW.c, pull-up strip | 2.98, plus the gap between the pull-up strips |
| width of the box set by the n strips, three contacts at 0.51 um with the end ones shared | 1.02 + 2 x 0.15 = 1.32 |
| a pull-up strip with its pSD, which cannot be shared | 0.81 + 2 x 0.18 = 1.17, so it fits a 1.32 um box only with its gate within 0.075 um of the centre |

Both pull-up gates then lie near the centre, turned into each other. Two ways remain for their contacts.

| Gate contacts | What it needs | Least box |
|---|---|---|
| in the gap between the pull-up strips | both gates pass into the gap, 0.31 um apart (Gat.b and the 0.13 um gate), so they sit 0.155 um either side of the centre and the pSD reaches 0.155 + 0.405 + 0.18 = 0.74 um from it; the gap is 0.44 um as above | 1.48 x 3.42 = 5.06 um2 |
| in the gap between a pull-up strip and its n strip | the gate ends face each other in the middle gap, which takes 3 x 0.18 = 0.54 um; the 0.62 um gap below must hold the access gate's contact, the other node's gate contact 0.575 um from it, and the own node's Metal1 between them, which needs 0.18 + 0.16 + 0.18 = 0.52 um of the 0.415 um between their Metal1, and the gap is too low to stack two contacts (0.14 + 0.16 + 0.18 + 0.16 + 0.14 = 0.78 um) | no fit |

By this count the thin cell's least box is 5.06 um2, over the limit before a wire of the cross-coupling is drawn. The specification's row stays missed at the present cell's 5.35 um2, with this count as attempt 3.

| Floor plan | Least box by count | Drawn box |
|---|---|---|
| present topology, shared pull-up diffusion on the centre line | over 5 um2, the nearest 0.04 um too wide (Area) | 2.14 x 2.50 um, 5.35 um2 |
| thin cell, gates along the row, with its well tie | 5.63 um2 | not drawn |
| thin cell, gates across the row | 5.06 um2 | a probe only, 5.85 um2 with shared supply contacts (first fact above) |

## The tap

`puf_tap` is 1.50 by 2.40 um, three sites of the row site `puf_site`, 0.50 by 2.40 um. An n tap at its centre ties the well band to VDD, and a substrate tap in line with each n strip ties the substrate to VSS. The bitcell's strips reach 0.07 um into the tap, and the substrate taps keep Act.b and pSD.d from them. signoff's drc places the tap at a row's right end flipped, so every shape of the tap is symmetric about both axes.

The cell declares no symmetry in its LEF. Its strips cross its side edges, and a flipped cell would overlap the strip of its neighbour.

`make lef` copies the built LEF of both cells and the site into `lef/sg13g2/`, which `signoff/puf_sg13g2.toml` holds to the built one.

## Results

The figures come from `signoff run signoff/puf_sg13g2.toml --only drc,lvs,pex,lef,rebuilt`.

| Check | Item | Result |
|---|---|---|
| drc | puf_cell, placed between taps | no violation in the kit's KLayout deck |
| drc | puf_tap | no violation |
| lvs | puf_cell | 6 devices and 7 ports match, in the port order of the configuration |
| lvs | puf_tap | refused, because its schematic holds no device |
| pex | puf_cell | 4.048 fF of wiring |
| lef, rebuilt | puf_cell, puf_tap, puf_site | size, pins and cover pass, committed LEF equal to the built one |
| area | puf_cell | 4.8 um2 of outline, over the limit as a bounding box (see Area) |

A throwaway check outside the repository also placed three rows of three cells between taps, stacked by translation and with each right tap flipped, and found no violation in the kit's KLayout deck (`run_drc.py --no_density`) or in Magic's full rules.

## The tile

`puf_tile8` places the signed-off cells and taps with `layout/sg13g2/puf_tile8.tcl` and the shared helpers of `layout/common/tile.tcl`, which also place the SKY130 tile. Eight rows of a tap, eight cells and a tap, 22 sites wide, stack by translation into an array of 19.0 by 19.2 um. The tile carries the word lines across the taps on the upper arm of the cell's Metal2 ring, narrowed to keep M2.b from the tap's supply pad, and joins the supply rails with a Metal5 strap over each tap column.

The kit's full deck holds the whole tile to global densities, and the array alone misses five of them. No fill fits inside the array, so it sits in a margin of 8.5 um, which the bit and word lines cross to the tile's edges.

| Layer | Array alone | Fill in the margin | Tile |
|---|---|---|---|
| Activ | 24.8 % | one ring of 3.4 um squares, from 4.6 um out, clear of the poly ring (AFil.c, AFil.d) | 35.4 % |
| GatPoly | 17.6 % | one ring of 2.2 um squares, 0.8 um apart, from 1.2 um out (GFil.d, GFil.e) | 15.4 % |
| Metal1 to Metal4 | 24.0 to 46.8 % | 2.0 um squares, 0.42 um apart and from any metal (MFil.c) | 36 to 47 % |
| Metal5 | 4.2 % | 2.0 um squares over the whole tile, 0.92 um apart | about 41 % |
| TopMetal1, TopMetal2 | none | 9 um squares, 3 um apart (TM1Fil.b) | about 56 % |

The tile figures are the deck's union of drawing and fill layers, measured on the built GDS. Magic locks its fill types against painting, and the script unlocks them one by one before it paints. Magic writes Metal5 and top metal fill on the drawing layers too, so the tile's LEF hides its inside under one obstruction a layer.

The tile is 36.0 by 36.2 um. signoff's drc with density, lvs (384 devices and 26 ports), pex and lef pass on it (`signoff run signoff/puf_sg13g2.toml --only drc,lvs,pex,lef`).
