.subckt satrel_cmfb VDD VSS OUTP OUTN TRIM NBIAS REF

* OUTPUT AVERAGE
XRAP1 OUTP AP1 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0 ; 2 MOhm in eleven units, light load on the outputs
XRAP2 AP1 AP2 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAP3 AP2 AP3 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAP4 AP3 AP4 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAP5 AP4 AP5 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAP6 AP5 AP6 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAP7 AP6 AP7 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAP8 AP7 AP8 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAP9 AP8 AP9 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAP10 AP9 AP10 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAP11 AP10 SENSE VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAN1 OUTN AN1 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0 ; 2 MOhm, as XRAP1
XRAN2 AN1 AN2 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAN3 AN2 AN3 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAN4 AN3 AN4 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAN5 AN4 AN5 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAN6 AN5 AN6 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAN7 AN6 AN7 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAN8 AN7 AN8 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAN9 AN8 AN9 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAN10 AN9 AN10 VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XRAN11 AN10 SENSE VSS rhigh w=0.5e-6 l=61.5e-6 m=1 b=0
XCAP OUTP SENSE cap_cmim w=7u l=7u m=1 ; bypass cancels the pole of 1 MOhm and the sense gate
XCAN OUTN SENSE cap_cmim w=7u l=7u m=1

* REPLICA
* IREP and the injector's dump current both land here, so REF moves by about a tenth of the
* headroom drop when TEST toggles.
XREP REF REF HEAD VSS sg13_lv_nmos w=1.2u l=3.3u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; a third of an input finger at a third of its current, same L, so it tracks the pair's Vgs
XRH HEAD VSS VSS rhigh w=0.5e-6 l=60.8e-6 m=1 b=0 ; 180 kOhm: the tail keeps 70 mV at fast, and the trim gate and injector keep 32 mV at slow

* ERROR AMPLIFIER
* Diode loads keep the trim gate a low-impedance node, so the loop is wide and needs no
* compensation capacitor. Its gain is the trim current over 2 n kT/q.
XES SIDE SENSE COMMON VSS sg13_lv_nmos w=2u l=2u ng=2 m=1 ad=0.68p as=0.68p pd=5.36u ps=5.36u ; two fingers for the ABBA row, W/L of 1 lifts its Vgs so the trim gate keeps its Vds at slow as the pair's Vgs rises
XER TRIM REF COMMON VSS sg13_lv_nmos w=2u l=2u ng=2 m=1 ad=0.68p as=0.68p pd=5.36u ps=5.36u ; as XES
XET COMMON NBIAS VSS VSS sg13_lv_nmos w=12u l=2u ng=3 m=1 ad=2.88p as=2.88p pd=17.44u ps=17.44u ; three tail units, 3 uA, so each trim can reach 7.5 uA
XLS SIDE SIDE VDD VDD sg13_lv_pmos w=4.5u l=4.5u ng=2 m=1 ad=0.765p as=1.53p pd=5.54u ps=11.08u ; balances the diode side
XLD TRIM TRIM VDD VDD sg13_lv_pmos w=4.5u l=4.5u ng=2 m=1 ad=0.765p as=1.53p pd=5.54u ps=11.08u ; two of the trim units

.ends satrel_cmfb
