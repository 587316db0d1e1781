# Orvet rules, as they are to be built

`qa/` and `drc/` are not built yet (`signoff/pending`: `plan:part:qa`, `plan:part:drc`). This
page holds the rule changes that the second review of the plan (issue 6) brought, so that they are
built that way.

## QA.STATIC

Flags every net that is dynamic in some clock phase: with asynchronous controls inactive, no
conducting path joins it to a rail or to a driven net in that phase, and it is the gate of some
device. A net on a storage loop is not exempt.

Why: a storage loop is found from gate connections alone, whatever the clock phase. HVDLAT with the
two clock phases of its feedback swapped, in schematic and layout alike, has its transmission gate
and its feedback on together while GATE = 1 and both off while GATE = 0; the storage node then
floats in the opaque phase, yet it still lies on a loop, so an exemption for loop nets would pass it.
The stack order is right and LVS matches, so no other rule would see it (DR-16).
A correct latch node is driven in both phases and stays clean. Case kept as
`plan:case:qa_static_phase` in `signoff/pending`, and as a fault case of the campaign when it is
written.

## ORV.a

Source/drain Activ of a device of one copy to source/drain Activ of a device of another copy
>= `copy_spacing_um`, leaving out well and substrate ties.

Why: the spacing study derives `copy_spacing_um` between a struck node and a neighbouring copy's
node, and those nodes are drain diffusions. Measured from Activ under a gate (the channel), a copy
whose drain reaches 0.60 um past its last gate passes at a drain-to-drain distance 0.60 um under the
limit (DR-17). Case kept as `plan:case:orv_a_drain`; its fault case: two copies
whose drains are one grid step inside the limit while their channels are outside it.
