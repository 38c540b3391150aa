.subckt satrel_pair OUTN OUTP INP INN TAIL VSS

* INPUT PAIR, ABBA ROW
* Each side is two 3/2 um fingers. W/L of 1.5 keeps Vgs near 0.33 V at 4 uA, above the code-3
* network drop, and the 12 um2 per side holds 1/f noise inside the budget. The wider, shorter
* device of the plan has a Vgs of 0.14 V here.
XA1 OUTN INP TAIL VSS sg13_lv_nmos w=3u l=2u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; outer A
XB1 OUTP INN TAIL VSS sg13_lv_nmos w=3u l=2u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; inner B
XB2 OUTP INN TAIL VSS sg13_lv_nmos w=3u l=2u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; inner B
XA2 OUTN INP TAIL VSS sg13_lv_nmos w=3u l=2u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; outer A

.ends satrel_pair
