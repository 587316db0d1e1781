# Studies, as they are to be built

`seu/` is not built yet (`signoff/pending`: `plan:part:seu`).

## Cross-check of a short strike's critical charge

At a strike much shorter than the cell's response, the critical charge of a node is compared, within
25%, with C times the node's flip voltage, where C comes from the extracted netlist and the flip
voltage is found for that node: the struck node is started at a set voltage with the other node of
its loop at its stored value, and the voltage at which the loop flips is found by bisection. It
replaces C * VM (node at 0) and C * (VDD - VM) (node at 1).

Why: a short strike moves the struck node before the other node of the loop can move, and from
there the loop returns to its stored state unless the struck node passes the other one; in a
symmetric latch that takes the full swing, not VM (DR-18).

Shown by `tests/cases/review2/cvm_crosscheck.sp` (two cross-coupled inverters of HVINV_X1's
devices, schematic level, typical corner, 3.3 V, 25 C, tau1 1 ps, tau2 5 ps, 20-step bisection
between 1 fC and 200 fC after both ends were simulated; ngspice 45 by `make cases`, run of 2026-12-19):
`vm = 1.545 V`, `c_x = 11.2 fF` (peak step of a 0.5 fC strike), `qcrit = 31.1 fC`, which is
1.81 times C * VM and 0.85 times C * VDD. A bench held to C * VM within 25% would fail this correct
result. Case kept as `plan:case:cvm_crosscheck` until `seu/` is built with the flip-voltage check.
