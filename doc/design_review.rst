Second review of the plan: cases that held
==========================================

Cases of issue 6, checked against the plan. Each is kept in ``signoff/pending`` until the part it
concerns is built and shows it; the rule each brings is in the project's description of that part.

1. **HVDFFR's clear lets Q pulse at each rising edge.** With the clear only in the clocked NAND2
   feedbacks, the transparent master follows D, and the slave opens onto it before the clear has
   come through. Held: ``tests/cases/review2/dffr_clear_pulse.sp`` gives a pulse of 2.96 V, 0.16 ns
   wide, on Q with RESET_B held at 0. The master's input stage becomes a NAND2 of D and RESET_B
   (0.009 V). Rule in ``docs/cells.md``; pending ``plan:case:dffr_clear_pulse``.

2. **QA.STATIC exempted floating nodes that lie on a loop.** A feedback clocked in the wrong phase
   leaves the storage node floating in the opaque phase while it still lies on a loop found from gate
   connections. Held, by reading the rule: nothing in the loop definition looks at the phase.
   QA.STATIC now flags every dynamic net. Rule in ``docs/rules.md``; pending
   ``plan:case:qa_static_phase``.

3. **ORV.a measured from the channel.** The spacing limit is derived between drains, so measuring
   from Activ under a gate lets drains come closer than the limit by their extension past the last
   gate. Held, by reading the rule against the spacing study. ORV.a now measures source/drain Activ
   to source/drain Activ, ties left out. Rule in ``docs/rules.md``; pending ``plan:case:orv_a_drain``.

4. **C * VM is the wrong cross-check for a short strike.** Held:
   ``tests/cases/review2/cvm_crosscheck.sp`` finds a critical charge of 31.1 fC for a node of
   11.2 fF with VM 1.545 V, 1.81 times C * VM and 0.85 times C * VDD. The check now uses each node's
   flip voltage, found by bisection. Rule in ``docs/studies.md``; pending ``plan:case:cvm_crosscheck``.
