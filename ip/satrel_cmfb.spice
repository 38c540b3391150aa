.subckt satrel_cmfb VDD VSS OUTP OUTN TRIM NBIAS REF

* OUTPUT AVERAGE
XRAP OUTP SENSE VSS rhigh w=0.5e-6 l=676.5e-6 m=1 b=0 ; 2 MOhm, light load on the outputs
XRAN OUTN SENSE VSS rhigh w=0.5e-6 l=676.5e-6 m=1 b=0 ; 2 MOhm
XCAP OUTP SENSE cap_cmim w=7u l=7u m=1 ; bypass cancels the pole of 1 MOhm and the sense gate
XCAN OUTN SENSE cap_cmim w=7u l=7u m=1

* REPLICA
* IREP and the injector's dump current both land here, so REF moves by about a tenth of the
* headroom drop when TEST toggles.
XREP REF REF HEAD VSS sg13_lv_nmos w=1.5u l=2u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; half an input finger at a quarter of its current
XRH HEAD VSS VSS rhigh w=0.5e-6 l=67.6e-6 m=1 b=0 ; 200 kOhm, tail headroom

* ERROR AMPLIFIER
* Diode loads keep the trim gate a low-impedance node, so the loop is wide and needs no
* compensation capacitor. Its gain is the trim current over 2 n kT/q.
XES SIDE SENSE COMMON VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; weak inversion for gm
XER TRIM REF COMMON VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XET COMMON NBIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; two tail units, 2 uA
XLS SIDE SIDE VDD VDD sg13_lv_pmos w=3u l=3u ng=2 m=1 ad=0.51p as=1.02p pd=4.04u ps=8.08u ; balances the diode side
XLD TRIM TRIM VDD VDD sg13_lv_pmos w=3u l=3u ng=2 m=1 ad=0.51p as=1.02p pd=4.04u ps=8.08u ; two of the trim units

* WIRE LOADS
XCWS SENSE VSS cparasitic c=5f
XCWR REF VSS cparasitic c=10f ; runs to the bias block and injector

.ends satrel_cmfb
