# Defects and the tester's procedure

The production test reads the step that TEST makes at each gain code, once with TSEL low (the test current into INP) and once with TSEL high (into INN). The procedure in the datasheet (Tester's procedure) passes a part where every step lies in its window and every ratio of steps on the same input lies in its window. We judge it by the defects that it must reject. Each defect below is a patch in tests/defects, applied to a copy of the project by `make defects`, and the copy's schematic is run at the tester's typical corner (tt, 27 C, 1.2 V).

The defects are an open and a stuck-closed switch in each branch, an open unit in Rf and in each branch, on each side, and the injector's INN steering switch held open. The readings are the differential steps in mV with the test current into INP and into INN. A defect that the procedure passes is listed as an escape with its reason and does not fail CI.

<!-- defects -->
<!-- /defects -->
