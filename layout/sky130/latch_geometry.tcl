# Latch geometry, SKY130

# Map the roles of layout/common/mos_rows.tcl onto SKY130's Magic layers. A tap of kind
# n is the substrate tap beside n devices, and one of kind p the well tap beside p
# devices.
array set layer {
    diff_n ndiff
    diff_p pdiff
    diff_contact_n ndiffc
    diff_contact_p pdiffc
    tap_n psubdiff
    tap_p nsubdiff
    tap_contact_n psubdiffcont
    tap_contact_p nsubdiffcont
    poly poly
    poly_contact polycont
    local li
    local_via mcon
    column metal1
    column_via via1
    track metal2
    track_via via2
    riser metal3
    well nwell
}

# Set the rules that the rows keep, in um, by the kit's names. Magic draws via1 and
# via2 with their least metal border inside them, so the bars and tracks add only the
# rest along their length.
set rule(contact) 0.17              ;# licon.1
set rule(contact_space) 0.17        ;# licon.2
set rule(diff_end) 0.04             ;# licon.5a
set rule(diff_side) 0.06            ;# licon.5c
set rule(tap_end) 0.12              ;# licon.7
set rule(butt_end) 0.08             ;# poly.6, a butted tap 0.3 um from the gate
set rule(contact_to_gate) 0.055     ;# licon.11
set rule(endcap) 0.13               ;# poly.8
set rule(poly_space) 0.21           ;# poly.2
set rule(poly_end) 0.08             ;# licon.8a
set rule(poly_side) 0.05            ;# licon.8
set rule(strap) 0.27                ;# a contact and licon.8 on both sides
set rule(diff_space) 0.27           ;# difftap.3
set rule(local_end) 0.08            ;# li.5
set rule(local_space) 0.17          ;# li.3
set rule(local_via) 0.17            ;# ct.1
set rule(local_via_space) 0.19      ;# ct.2
set rule(column_end) 0.06           ;# m1.5
set rule(bar) 0.26                  ;# via1 as Magic draws it
set rule(pad) 0.36                  ;# m1.6, the least area, with a via1 on it
set rule(column_space) 0.14         ;# m1.2
set rule(column_via) 0.26           ;# via.1a and its border
set rule(column_end_via) 0.03       ;# m1.5 and m2.5 past that border
set rule(track) 0.28                ;# via2.1a and its border
set rule(track_pitch) 0.46          ;# m2.2, and bars from above and below that meet
set rule(track_via) 0.28            ;# via2.1a and its border
set rule(track_end_via) 0.045       ;# m2.5 past that border
set rule(track_space) 0.14          ;# m2.2
set rule(cross_width) 0.14          ;# m2.1
set rule(riser) 0.34                ;# m3.4 around via2
set rule(riser_pitch) 0.64          ;# m3.2
set rule(riser_space) 0.3           ;# m3.2
set rule(well_enclosure) 0.18       ;# difftap.8 and difftap.10

# Set the floor plan's own distances, in um. The gaps on the axis keep the columns of
# other nets clear of the crossings, whose couplings Magic extracts to every shape
# within 8 um (doc/design_review.rst, R11.2). The clearance keeps a strap's jumper and
# the VDD rail and the tail track apart.
set rule(pair_near) 0.40
set rule(centre_gap) 1.4
set rule(input_centre_gap) 2.4
set rule(clearance) 0.6
