.subckt satrel_cmfb VDD VSS OUTP OUTN TRIM NBIAS REF

* OUTPUT AVERAGE
XRAP OUTP SENSE VSS rhigh w=0.5e-6 l=676.5e-6 m=1 b=0 ; 2 MOhm, light load on the outputs
XRAN OUTN SENSE VSS rhigh w=0.5e-6 l=676.5e-6 m=1 b=0 ; 2 MOhm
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
XES SIDE SENSE COMMON VSS sg13_lv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; W/L of 1 lifts its Vgs so the trim gate keeps its Vds at slow as the pair's Vgs rises
XER TRIM REF COMMON VSS sg13_lv_nmos w=2u l=2u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as XES
XET COMMON NBIAS VSS VSS sg13_lv_nmos w=12u l=2u ng=3 m=1 ad=2.88p as=2.88p pd=17.44u ps=17.44u ; three tail units, 3 uA, so each trim can reach 7.5 uA
XLS SIDE SIDE VDD VDD sg13_lv_pmos w=4.5u l=4.5u ng=2 m=1 ad=0.765p as=1.53p pd=5.54u ps=11.08u ; balances the diode side
XLD TRIM TRIM VDD VDD sg13_lv_pmos w=4.5u l=4.5u ng=2 m=1 ad=0.765p as=1.53p pd=5.54u ps=11.08u ; two of the trim units

* WIRE LOADS
XCWS SENSE VSS cparasitic c=5f
XCWR REF VSS cparasitic c=10f ; runs to the bias block and injector

.ends satrel_cmfb
