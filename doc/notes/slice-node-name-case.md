# An inner node of the slice was the same net as a pin

**Seen.** A scratch deck that probed v(xsi.d0) inside vm_slice failed: ngspice had no such vector.

**Cause.** SPICE names are not case-sensitive. The main switches' buffered gates were named d0..d5,
which are the pins D0..D5: the second inverter of each buffer drove the pin it was fed from. With
ideal code sources on the pins nothing showed (the inverter agreed with the source), but a real
driver would have fought it.

**Fix.** The buffered gates are ga0..ga5, the inverted ones gb0..gb5, the buffers' middles
gx0..gx5 (circuits/vm_slice.spice). Inner nets take names that no pin has in any case.
