# zout and ports: EN floated inside the bench's wrapper

**Seen.** In the CI run of commit 46339d8 the zout bench found no operating point at ff_cold:
dynamic and true gmin stepping and source stepping failed, the transient operating point ran into
the 30-minute limit, and the locked rows stab_zout_re_min and stab_mu_min had no value. The same deck
converged at tt. Removing `noopiter`, and turning self-heating off in the sign drivers, each made it
converge once and fail again after the next change to the bias.

**Cause.** The deck places the macro inside its own wrapper, vm_bare, four times. EN was driven by a
source at the top level, on a node named en, while vm_bare passed its own local node en to vm_top:
in each copy EN was connected to nothing. The enable detector's input then had no DC path, so the
solution depended on the solver's path. The ports deck had the same fault.

**Fix.** The EN source sits inside vm_bare, at VDD12, and vm_bare is one file, benches/bare.sp,
which both decks include, so the two copies can no longer differ. zout at ff_cold then
converged with its first attempt and met both rows: least real part 36.2 ohm, mu 2.13 (zout bench,
outside CI on the work of this change, extracted slices and the other blocks' schematics, 1.4
minutes; the same figures in the CI run
of commit e8a06eb).
