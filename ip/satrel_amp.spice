.subckt satrel_amp VDD VSS OUTP OUTN TAIL NBIAS TRIM

* The input pair is its own leaf, satrel_pair, placed beside this block at the top level.

* LOADS
* At tt each load takes 1.86 of its side's 6 uA and the trim 4.12 uA, so the loads carry about
* half of the 2 uA added to each side, and the trims' 4.12 uA keeps the error amplifier near the
* middle of its 3 uA (a trim reaches 7.5 uA).
XRLP1 VDD rlp1 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0 ; 333 kOhm in six of the network's units, so the load tracks Rf
XRLP2 rlp1 rlp2 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRLP3 rlp2 rlp3 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRLP4 rlp3 rlp4 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRLP5 rlp4 rlp5 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRLP6 rlp5 OUTP VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRLN1 VDD rln1 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0 ; as XRLP1
XRLN2 rln1 rln2 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRLN3 rln2 rln3 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRLN4 rln3 rln4 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRLN5 rln4 rln5 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRLN6 rln5 OUTN VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0

* TRIM SOURCES
* Five 2.25/4.5 um units against the two of the common-mode diode, so each trim is 2.5 times the diode current
XTP OUTP TRIM VDD VDD sg13_lv_pmos w=11.25u l=4.5u ng=5 m=1 ad=2.295p as=3.06p pd=12.54u ps=16.72u ; 51 um2 takes their 1/f power at one current to 0.44 of the 1.5/3 um units; L of 6 um cost about 10 degrees of pm_cm
XTN OUTN TRIM VDD VDD sg13_lv_pmos w=11.25u l=4.5u ng=5 m=1 ad=2.295p as=3.06p pd=12.54u ps=16.72u ; as XTP

* TAIL MIRROR
* An ambient current lifts the input common mode by I R / 2 and with it the tail current. At fast,
* code 2, 0 to 2 uA, L of 2 um holds that rise to 3.9% (5.0% at 1 um), and the small-signal Zt
* then rises 0.59% from 1 to 2 uA, where L of 1 um gave 1.06%, past the PPG record's 1%.
XTD NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1 uA unit, weak inversion for a low Vdsat
XTL TAIL NBIAS VSS VSS sg13_lv_nmos w=48u l=2u ng=12 m=1 ad=9.12p as=10.32p pd=52.56u ps=61.16u ; twelve units, 12 uA: 1.17 times the pair's gm at 8 uA (tt), 21.7 uW at tt

.ends satrel_amp
