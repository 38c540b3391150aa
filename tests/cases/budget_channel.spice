* Levels and a drawn pair, cut down, for the pair, the amplifier devices and the input wiring
.subckt satrel VDD VSS INP INN OUTP OUTN GAIN0 GAIN1 TEST IBIAS
XAMP VDD VSS INP INN OUTP OUTN NBIAS TRIM satrel_amp
XFB INP INN OUTP OUTN GAIN0 GAIN1 VDD VSS satrel_fbnet
XCWI INP VSS cparasitic c=10f
XCWJ INN VSS cparasitic c=10f
.ends satrel

.subckt satrel_amp VDD VSS INP INN OUTP OUTN NBIAS TRIM
XPAIR OUTN OUTP INP INN TAIL VSS satrel_pair
XRLP VDD OUTP VSS rhigh w=0.5e-6 l=253.5e-6 m=1 b=0
XRLN VDD OUTN VSS rhigh w=0.5e-6 l=253.5e-6 m=1 b=0
XTP OUTP TRIM VDD VDD sg13_lv_pmos w=7.5u l=3u ng=5 m=1
XTN OUTN TRIM VDD VDD sg13_lv_pmos w=7.5u l=3u ng=5 m=1
XTL TAIL NBIAS VSS VSS sg13_lv_nmos w=32u l=1u ng=8 m=1
XCWP OUTP VSS cparasitic c=20f
.ends satrel_amp

.subckt satrel_pair OUTN OUTP INP INN TAIL VSS
X0 TAIL INP OUTN VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=2u
X1 OUTN INP TAIL VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=2u
X2 OUTP INN TAIL VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=2u
X3 TAIL INN OUTP VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=2u
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=41.117p ps=0.1978m w=3u l=2u
X5 VSS VSS VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=2u
Cw0 INN INP 1.5e-15
Cw5 INP OUTN 0.25e-15
Cw8 INP VSS 4e-15
Cw9 OUTN OUTP 2e-15
.ends satrel_pair

.subckt satrel_fbnet INP INN OUTP OUTN GAIN0 GAIN1 VDD VSS
Cw11 INN INP 3.3e-15
.ends satrel_fbnet
