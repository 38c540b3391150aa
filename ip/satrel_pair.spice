.subckt satrel_pair OUTN OUTP INP INN TAIL VSS

* INPUT PAIR, ABBA ROW
* Each side is two 3.6/3.3 um fingers, 11.9 um2 each, twice the area of the first 3/2 um fingers
* for half their 1/f power. W/L drops from 1.5 to 1.09 because the longer device has a lower
* threshold: at 3 uA a finger keeps Vgs - Vdsat at 120 mV (ff, 70 C), which the code-0 test
* current and the code-3 network drop both need, where the wider, shorter device of the plan
* has a Vgs of 0.14 V.
XA1 OUTN INP TAIL VSS sg13_lv_nmos w=3.6u l=3.3u ng=1 m=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u ; outer A
XB1 OUTP INN TAIL VSS sg13_lv_nmos w=3.6u l=3.3u ng=1 m=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u ; inner B
XB2 OUTP INN TAIL VSS sg13_lv_nmos w=3.6u l=3.3u ng=1 m=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u ; inner B
XA2 OUTN INP TAIL VSS sg13_lv_nmos w=3.6u l=3.3u ng=1 m=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u ; outer A

.ends satrel_pair
