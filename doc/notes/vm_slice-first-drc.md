# Spacing errors of the first drawn slice

**Seen.** The first DRC run of layout/vm_slice.py (`signoff run signoff/vm_slice.toml --only
drc,lvs`) found 45 pSD.b errors between the npn13G2 cells and 14 M3.b notches in the driver rows
and at the keep-alive sources.

**Cause.** The kit's npn13G2 cell carries pSD 3.35 um either side of its centre, so a 7.0 um
pitch left 0.30 um between neighbours, under the 0.31 um of pSD.b. Where a Metal3 riser joined
two via pads, the riser was 0.3 um wide and the pads 0.4 um, which leaves 50 nm notches.

**Fix.** The HBTs abut at a 6.7 um pitch, so their pSD merges and their substrate rings stay
0.4 um apart. Every Metal3 riser is as wide as its via pads (0.4 um).
