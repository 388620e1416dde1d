# Replica cascode emitters shorted through the quad row

**Seen.** LVS of the drawn slice after the quad's emitters were taken straight down to the pair's
collector tracks: dcp and dcn were one net with cp and cn, so the replica cascodes merged and one
bleed resistor went missing (`signoff run signoff/vm_slice.toml --only drc,lvs --out
build/layout_helper/drawn2`).

**Cause.** The script looked the emitter's net up among the collector tracks, where dcp and dcn are
too. The replica cascodes' emitters, one row higher, then ran down on Metal3 through the quad row,
where each column's quad emitter sits on Metal3 in the same place.

**Fix.** Only the quad's emitters (cp, cn) go straight down. The replica cascodes' emitters run on
their own Metal4 lines to Metal3 risers at both ends of the rows, outside every device column.
