.subckt satrel_injsw VDD VSS TEST IINJ INP REF

* TEST INVERTER
XM1 TESTB TEST VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; long L keeps the static leakage low
XM2 TESTB TEST VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long L keeps the static leakage low

* STEERING SWITCHES
* Both switches sit in one n-well tied to IINJ. With the well at the source, the off switch at INP
* has almost no voltage on any of its junctions, and the on switch has no body effect at 0.3 V.
XM3 INP TESTB IINJ IINJ sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small, only 0.1 uA to pass
XM4 REF TEST IINJ IINJ sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as XM3 so that the source node moves little on a swap

.ends
