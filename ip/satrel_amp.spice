.subckt satrel_amp VDD VSS INP INN OUTP OUTN NBIAS TRIM

XPAIR OUTN OUTP INP INN TAIL VSS satrel_pair

* LOADS
* 750 kOhm keeps each load under about 2 uA at fast, so the trim sources stay on after a 2 uA step
XRLP VDD OUTP VSS rhigh w=0.5e-6 l=253.5e-6 m=1 b=0 ; 750 kOhm
XRLN VDD OUTN VSS rhigh w=0.5e-6 l=253.5e-6 m=1 b=0 ; 750 kOhm

* TRIM SOURCES
* Five 1.5/3 um units against the two of the common-mode diode, so each trim is 2.5 times the diode current
XTP OUTP TRIM VDD VDD sg13_lv_pmos w=7.5u l=3u ng=5 m=1 ad=1.53p as=2.04p pd=8.04u ps=10.72u ; 22 um2 halves their 1/f, and the trim gate pole stays well past the 1.5 MHz crossover
XTN OUTN TRIM VDD VDD sg13_lv_pmos w=7.5u l=3u ng=5 m=1 ad=1.53p as=2.04p pd=8.04u ps=10.72u ; as XTP

* TAIL MIRROR
XTD NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1 uA unit, weak inversion for a low Vdsat
XTL TAIL NBIAS VSS VSS sg13_lv_nmos w=32u l=1u ng=8 m=1 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; eight units, 8 uA

* WIRE LOADS
XCWP OUTP VSS cparasitic c=20f ; outputs run to the network, common-mode sense and pins
XCWN OUTN VSS cparasitic c=20f
XCWT TRIM VSS cparasitic c=10f
XCWB NBIAS VSS cparasitic c=10f

.ends satrel_amp
