# Defects and the tester's procedure

The production test reads the step that TEST makes at each gain code, once with TSEL low (the test current into INP) and once with TSEL high (into INN). The procedure in the datasheet (Tester's procedure) passes a part where every step lies in its window and every ratio of steps on the same input lies in its window. We judge it by the defects that it must reject. Each defect below is a patch in tests/defects, applied to a copy of the project by `make defects`, and the copy's schematic is run at the tester's typical corner (tt, 27 C, 1.2 V).

The defects are an open and a stuck-closed switch in each branch, an open unit in Rf and in each branch, on each side, and the injector's INN steering switch held open. The readings are the differential steps in mV with the test current into INP and into INN. A defect that the procedure passes is listed as an escape with its reason and does not fail CI.

<!-- defects -->
Written by scripts/defects.tcl from make defects on commit bf0eef4, 2026-12-23, each copy's schematic at tester_tt.

| Copy | Defect | Code 0, INP / INN (mV) | Code 1 | Code 2 | Code 3 | Procedure | INP checks alone |
|---|---|---|---|---|---|---|---|
| healthy | none (the unpatched schematic) | 92.33 / -92.33 | 22.22 / -22.22 | 3.764 / -3.764 | 3.082 / -3.083 | passes | passes |
| gain0_switch_closed_inn | The GAIN0 switch of the INN side is held closed: its NMOS gate sits on VDD and its PMOS gate on VSS, whatever the pin. | 92.32 / -22.22 | 22.22 / -22.22 | 3.763 / -3.083 | 3.082 / -3.083 | rejected: code 0 INN step, INN code 1/0, INN code 2/0, INN code 3/0, INN code 3/2 | escapes |
| gain0_switch_closed_inp | The GAIN0 switch of the INP side is held closed: its NMOS gate sits on VDD and its PMOS gate on VSS, whatever the pin. | 22.22 / -92.32 | 22.22 / -22.22 | 3.083 / -3.763 | 3.082 / -3.083 | rejected: code 0 INP step, INP code 1/0, INP code 2/0, INP code 3/0, INP code 3/2 | rejected: code 0 INP step, INP code 1/0, INP code 2/0, INP code 3/0, INP code 3/2 |
| gain0_switch_open_inn | The GAIN0 switch of the INN side is held open: its NMOS gate sits on VSS and its PMOS gate on VDD, whatever the pin. | 92.33 / -92.33 | 22.22 / -92.32 | 3.764 / -3.764 | 3.083 / -3.763 | rejected: code 1 INN step, INN code 1/0, INN code 3/0, INN code 3/2 | escapes |
| gain0_switch_open_inp | The GAIN0 switch of the INP side is held open: its NMOS gate sits on VSS and its PMOS gate on VDD, whatever the pin. | 92.33 / -92.33 | 92.32 / -22.22 | 3.764 / -3.764 | 3.763 / -3.083 | rejected: code 1 INP step, INP code 1/0, INP code 3/0, INP code 3/2 | rejected: code 1 INP step, INP code 1/0, INP code 3/0, INP code 3/2 |
| gain0_unit_open_inn | On the INN side, the third of the six GAIN0 branch units is open at one end, so its chain carries no current. | 92.33 / -92.33 | 22.21 / -92.3 | 3.764 / -3.764 | 3.082 / -3.764 | rejected: code 1 INN step, INN code 1/0, INN code 3/0, INN code 3/2 | escapes |
| gain0_unit_open_inp | On the INP side, the third of the six GAIN0 branch units is open at one end, so its chain carries no current. | 92.33 / -92.33 | 92.3 / -22.21 | 3.764 / -3.764 | 3.764 / -3.082 | rejected: code 1 INP step, INP code 1/0, INP code 3/0, INP code 3/2 | rejected: code 1 INP step, INP code 1/0, INP code 3/0, INP code 3/2 |
| gain1_switch_closed_inn | The GAIN1 switch of the INN side is held closed: its NMOS gate sits on VDD and its PMOS gate on VSS, whatever the pin. | 92.32 / -3.76 | 22.23 / -3.079 | 3.764 / -3.764 | 3.082 / -3.083 | rejected: code 0 INN step, code 1 INN step, INN code 1/0, INN code 2/0, INN code 3/0 | escapes |
| gain1_switch_closed_inp | The GAIN1 switch of the INP side is held closed: its NMOS gate sits on VDD and its PMOS gate on VSS, whatever the pin. | 3.759 / -92.32 | 3.079 / -22.23 | 3.764 / -3.764 | 3.082 / -3.083 | rejected: code 0 INP step, code 1 INP step, INP code 1/0, INP code 2/0, INP code 3/0 | rejected: code 0 INP step, code 1 INP step, INP code 1/0, INP code 2/0, INP code 3/0 |
| gain1_switch_open_inn | The GAIN1 switch of the INN side is held open: its NMOS gate sits on VSS and its PMOS gate on VDD, whatever the pin. | 92.33 / -92.33 | 22.22 / -22.22 | 3.759 / -92.32 | 3.079 / -22.23 | rejected: code 2 INN step, code 3 INN step, INN code 2/0, INN code 3/0, INN code 3/2 | escapes |
| gain1_switch_open_inp | The GAIN1 switch of the INP side is held open: its NMOS gate sits on VSS and its PMOS gate on VDD, whatever the pin. | 92.33 / -92.33 | 22.22 / -22.22 | 92.32 / -3.76 | 22.23 / -3.079 | rejected: code 2 INP step, code 3 INP step, INP code 2/0, INP code 3/0, INP code 3/2 | rejected: code 2 INP step, code 3 INP step, INP code 2/0, INP code 3/0, INP code 3/2 |
| gain1_unit_open_inn | On the INN side, the one GAIN1 branch unit is open at one end, so its chain carries no current. | 92.33 / -92.33 | 22.22 / -22.22 | 3.738 / -92.3 | 3.074 / -22.23 | rejected: code 2 INN step, code 3 INN step, INN code 2/0, INN code 3/0, INN code 3/2 | escapes |
| gain1_unit_open_inp | On the INP side, the one GAIN1 branch unit is open at one end, so its chain carries no current. | 92.33 / -92.33 | 22.22 / -22.22 | 92.3 / -3.739 | 22.23 / -3.074 | rejected: code 2 INP step, code 3 INP step, INP code 2/0, INP code 3/0, INP code 3/2 | rejected: code 2 INP step, code 3 INP step, INP code 2/0, INP code 3/0, INP code 3/2 |
| inn_steering_open | The INN steering switch of the injector is held open: its gate sits on VDD, whatever TEST and TSEL are. | 92.33 / -0.0004851 | 22.22 / -0.0002214 | 3.764 / -0.0001538 | 3.082 / -0.0001496 | rejected: code 0 INN step, code 1 INN step, code 2 INN step, code 3 INN step, INN code 1/0, INN code 2/0, INN code 3/0, INN code 3/2 | escapes |
| rf_unit_open_inn | On the INN side, the ninth of the 18 Rf units is open at one end, so its chain carries no current. | 119.7 / -208 | 22.22 / -30.04 | 3.764 / -4.042 | 3.082 / -3.288 | rejected: code 0 INP step, code 0 INN step, code 1 INN step, INP code 1/0, INP code 2/0, INP code 3/0, INN code 1/0, INN code 2/0, INN code 3/0 | rejected: code 0 INP step, INP code 1/0, INP code 2/0, INP code 3/0 |
| rf_unit_open_inp | On the INP side, the ninth of the 18 Rf units is open at one end, so its chain carries no current. | -1.081 / -92.54 | 30.04 / -22.22 | 4.042 / -3.764 | 3.288 / -3.083 | rejected: code 0 INP step, code 1 INP step, INP code 1/0, INP code 2/0, INP code 3/0 | rejected: code 0 INP step, code 1 INP step, INP code 1/0, INP code 2/0, INP code 3/0 |

15 defects, 15 rejected.

<!-- /defects -->

The last column judges the same readings with the INP checks alone, as the test was run before TSEL. Seven defects escape it: every branch switch and unit defect on the INN side except the open Rf unit, and the INN steering switch. The open Rf unit on the INN side also moves the INP steps (119.7 against 92.33 mV at code 0), so the INP checks see it too. Note that the readings are DC steps, so these copies run the schematic, which the capacitance-only extraction of the drawn blocks does not change at DC.
