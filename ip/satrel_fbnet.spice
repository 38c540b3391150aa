.subckt satrel_fbnet INP INN OUTP OUTN GAIN0 GAIN1 VDD VSS

* GATE DRIVE
* The first inverter of each pair drives the PMOS gates and the second buffers the true
* drive for the NMOS gates, so the 1 kOhm pin source only sees one small inverter.
XI0N gain0_bar GAIN0 VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static only, L above minimum for leakage
XI0P gain0_bar GAIN0 VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the NMOS for a centered trip point, edges about 1 ns
XB0N gain0_true gain0_bar VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same unit as the first stage
XB0P gain0_true gain0_bar VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as XI0P
XI1N gain1_bar GAIN1 VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the GAIN0 pair
XI1P gain1_bar GAIN1 VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as XI0P
XB1N gain1_true gain1_bar VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XI0N
XB1P gain1_true gain1_bar VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as XI0P

* INP SIDE
XRFP OUTN INP VSS rhigh w=0.5e-6 l=308.7e-6 m=1 b=0 ; 1 MOhm, one width for all branches so the ratios track
XCFP INP OUTN cap_cmim w=28.2u l=28.2u ; 1.2 pF, bottom plate on the output to keep its substrate load off INP
XR330P OUTN b330p VSS rhigh w=0.5e-6 l=101.8e-6 m=1 b=0 ; 330 kOhm, 0.5 um like Rf
XR82P OUTN b82p VSS rhigh w=0.5e-6 l=25.22e-6 m=1 b=0 ; 82 kOhm, 0.5 um like Rf

* INN SIDE
XRFN OUTP INN VSS rhigh w=0.5e-6 l=308.7e-6 m=1 b=0 ; 1 MOhm, copy of XRFP
XCFN INN OUTP cap_cmim w=28.2u l=28.2u ; 1.2 pF, copy of XCFP
XR330N OUTP b330n VSS rhigh w=0.5e-6 l=101.8e-6 m=1 b=0 ; 330 kOhm, copy of XR330P
XR82N OUTP b82n VSS rhigh w=0.5e-6 l=25.22e-6 m=1 b=0 ; 82 kOhm, copy of XR82P

* BRANCH SWITCHES
* Fingers are kept at 4 um because the PMOS model loses accuracy above about 12 um per
* finger. The shared inner diffusion (drain) faces INP or INN to keep the input load small.
* Note that an off PMOS switch passes about 0.15 nA of gate current into INP or INN at ff, 70 C.
XS330PN INP gain0_true b330p VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; carries the low input common mode, L past the short-channel threshold rise
XS330PP INP gain0_bar b330p VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; carries 0.6-0.75 V at ss, cold, 1.08 V where it sits near threshold
XS82PN INP gain1_true b82p VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; same as the 330 kOhm switch so the code steps match
XS82PP INP gain1_bar b82p VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; under 1.2 kOhm worst case against the 2 kOhm limit
XS330NN INN gain0_true b330n VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; mirror of XS330PN
XS330NP INN gain0_bar b330n VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; mirror of XS330PP
XS82NN INN gain1_true b82n VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; mirror of XS82PN
XS82NP INN gain1_bar b82n VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; mirror of XS82PP

* WIRE LOADS
XCWO1 OUTN VSS cparasitic c=5f ; runs along the resistor array
XCWO2 OUTP VSS cparasitic c=5f ; as XCWO1
XCWG1 gain0_bar VSS cparasitic c=5f ; gate lines cross to both sides
XCWG2 gain0_true VSS cparasitic c=5f ; as XCWG1
XCWG3 gain1_bar VSS cparasitic c=5f ; as XCWG1
XCWG4 gain1_true VSS cparasitic c=5f ; as XCWG1

.ends satrel_fbnet
