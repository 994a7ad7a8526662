# KLU operating point landed with q = qb

With `.option klu` the operating point of the retention row, and later of the
whole macro once the footer was 24 um, failed its first Newton solve. ngspice
then ran dynamic gmin stepping, which does not keep the nodesets, and settled
every cell of the row at q = qb with vg at 1.37 V. The judge after the
operating point reported 16 cell errors, and the access bench found its
output latches at mid-rail, so no access time was printed.

Fix: the benches use ngspice's default sparse solver, with which the same
operating points converge directly. The transient is made affordable by its
maximum step instead (see the note on the print step).

Later, with the cells held by ties in place of nodesets (see
`scripts/cellstate.tcl`), KLU was tried again to cut the run time: it ran
the end-word march on the extracted macro at tt in 250 s of CPU against
about 540 s with the sparse solver, with the same figures. At fs_cold and
ss_cold, though, the operating point of the whole macro, on the extracted
array and on the schematic alike, failed under KLU through dynamic and true
gmin stepping and source stepping, and only the transient fallback, which
runcheck voids, converged; the same decks converge by gmin stepping with
the sparse solver. The retention row alone converged under KLU at every
corner tried but ran no faster. The benches keep the sparse solver.

With the periphery redesigned for standby, KLU was tried twice more. On
the standby bench at fs_cold it failed the operating point the same way,
with and without pivrel = 0.1. On the macro bench's standby check at
fs_cold and ss_cold it failed dynamic gmin stepping with pivtol = 1e-30,
and again with pivtol = 1e-30 and pivrel = 0.01, while the sparse solver
converged both in about 9 s of analysis. A smaller absolute pivot does not
help, so the singular steps are not pivots below 1e-13. The benches keep
the sparse solver.

Fix for the sequencer benches on the whole macro: `scripts/two_pass.tcl`
runs each pattern twice. The first pass takes the standby check with the
sparse solver and writes the state with `wrnodev`; the second runs the whole
deck with KLU, holding every node inside the macro at that state for its
operating point through `.ic` lines, which KLU converges directly at every
corner. The pins and the host's nodes are left out of the `.ic` lines,
because a node that only a source drives has no diagonal term, which KLU
cannot add (ngspice stops with "out of memory"). At ss_cold one pattern of
the macro bench took 472 s with KLU against 886 s with the sparse solver
from the same state and 907 s from its own operating point, with the same
read margin (0.809994 V), the same access count and no errors.
