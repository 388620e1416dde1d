# Power-down: the slices' tails left to leakage

**Seen.** In the CI run of commit 46339d8 the supplies bench's power-down point did not converge at
ss_cold and ff_cold: gmin and source stepping failed, and the transient operating point stopped at
'timestep too small' on an input-pair npn of the I slice (x360) with every node voltage NaN. The
operating point of the planted fault vbc_replica_narrow, which the enable detector puts in
power-down, failed the same way at ss_hot.

**Cause.** In power-down VBN is at VSS, so the DAC's unit sources are off, and VB_IN is at VSS, so
the input pairs are off. The tail of each slice, the main and the dummy, with the DAC's drains and
source nodes behind it through the cascodes and the switches, was then an island joined to the rest
only by off junctions. At -40 C their leakage is far below the solver's gmin, so the island had no
defined voltage.

**Fix.** Four small NMOS in vm_bias, gate on the detector's PD signal, hold TAIL and TAILD of both
slices at VSS in power-down; in operation they are off and add about 1 fF to each tail. The drawn
slice is unchanged. The supplies bench's point with VCC at 0 V, where most nodes lie between off
devices, also puts 10 Gohm from every node to VSS beside its gmin of 0.1 nS. With both, the supplies
bench converged at ss_cold in 2.4 minutes (outside CI, on the work of this change, extracted slices
and the other blocks' schematics). Placed at its
power-down and VDD12-off points as well, the 10 Gohm set the split of a PMOS stack at ff_cold, a
second cascode 5 mV over 1.32 V, so it stays at the VCC-off point alone. In the CI run of commit
e8a06eb the supplies bench converged at every corner, 2.7 minutes at most.
