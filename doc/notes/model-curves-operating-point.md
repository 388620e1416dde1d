# Model bench: code curves that stalled the operating point

**Seen.** The first version of the model bench took each slice's code curve with both slices at the
same code, three runs a code. At tt, code 2, with the Q sign down, ngspice's operating point failed
direct iteration, dynamic and true gmin stepping, and fell back to source stepping. That one run
took minutes, against about 3 s for a state of the trim.

**Cause.** With both slices at a low code the quads carry little more than the bleed current, and
with one sign flipped the shared load's two sides sit far apart. The kit's HBT model with
self-heating converges badly near zero current, and no state of the table puts both
slices at a low code.

**Fix.** The other slice is held at full scale with its sign up, so every curve run is a state the
macro meets in use, four runs a code (`model/transistors.py`). The curve runs then converged like
the trim's. The sessions also set `option noopiter`, because every operating point of the macro
needed gmin stepping anyway.
