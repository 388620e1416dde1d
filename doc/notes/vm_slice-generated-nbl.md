# The driver rows' NWell grew a buried layer of its own

**Seen.** The kit's KLayout deck reported NBL.a (nBuLay narrower than 1 um) twice in each of the
six driver rows of the drawn slice, beside the NWell tie (`signoff run signoff/vm_slice.toml
--only drc,lvs`, the second run of layout/vm_slice.py).

**Cause.** The deck generates nBuLay under any NWell wider than 3 um in both directions: it shrinks
NWell by 1.5 um and grows it back by 0.5 um. Each row's NWell was 4.2 um tall, so a 2.2 um strip of
generated nBuLay ran along it and stopped 0.34 um short of the ntap1's own nBuLay, which left a
sliver between them.

**Fix.** The NWell tie (ntap1, 1 um square) sits beside the last PMOS at the height of the PMOS
row, and each row's NWell is 2.7 um tall, so no nBuLay is generated there. Keep a well that holds
a tie under 3 um in one direction, or give the tie's nBuLay room inside the generated one.
