.subckt satrel_injsw VDD VSS TEST TSEL IINJ INP INN REF

* DECODE
* GINP falls only with TEST high and TSEL low, GINN only with both high. The dump switch takes
* TEST itself, so TEST low sends the current to REF whatever TSEL is.
XM1 TSELB TSEL VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; long L keeps the static leakage low
XM2 TSELB TSEL VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long L keeps the static leakage low
XM6 GINP TEST VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; NAND of TEST and TSELB
XM7 GINP TSELB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM8 GINP TEST NANDP VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; series pair at twice the inverter width
XM9 NANDP TSELB VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM10 GINN TEST VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; NAND of TEST and TSEL
XM11 GINN TSEL VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM12 GINN TEST NANDN VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM13 NANDN TSEL VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* STEERING SWITCHES
* All three switches sit in one n-well tied to IINJ. With the well at the source, an off switch at
* INP or INN has almost no voltage on any of its junctions, and the on switch has no body effect.
XM3 INP GINP IINJ IINJ sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small, only 0.1 uA to pass
XM5 INN GINN IINJ IINJ sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; copy of XM3 so that both inputs see one leakage
XM4 REF TEST IINJ IINJ sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as XM3 so that the source node moves little on a swap

.ends
