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

* RESISTOR SEGMENTS
* Every branch is a chain of the same 0.5/17.06 um rhigh unit of 55.6 kOhm, as drawn in one
* array, so the 18:6:1 ratios hold over process, temperature and the heads' resistance.

* INP SIDE
XRFP1 OUTN rfp1 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0 ; Rf, 18 units for 1.0 MOhm
XRFP2 rfp1 rfp2 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP3 rfp2 rfp3 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP4 rfp3 rfp4 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP5 rfp4 rfp5 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP6 rfp5 rfp6 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP7 rfp6 rfp7 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP8 rfp7 rfp8 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP9 rfp8 rfp9 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP10 rfp9 rfp10 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP11 rfp10 rfp11 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP12 rfp11 rfp12 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP13 rfp12 rfp13 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP14 rfp13 rfp14 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP15 rfp14 rfp15 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP16 rfp15 rfp16 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP17 rfp16 rfp17 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFP18 rfp17 INP VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XCFP INP OUTN cap_cmim w=22.3u l=22.3u ; 0.75 pF sets the overdamped code-0 pole past 80 kHz at slow, bottom plate on the output to keep its substrate load off INP
XRAP1 OUTN rap1 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0 ; GAIN0 branch, 6 units for 333 kOhm
XRAP2 rap1 rap2 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRAP3 rap2 rap3 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRAP4 rap3 rap4 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRAP5 rap4 rap5 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRAP6 rap5 b333p VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRBP1 OUTN b56p VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0 ; GAIN1 branch, one unit keeps the code-3 drop inside the input device's margin

* INN SIDE
XRFN1 OUTP rfn1 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0 ; copy of the INP side
XRFN2 rfn1 rfn2 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN3 rfn2 rfn3 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN4 rfn3 rfn4 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN5 rfn4 rfn5 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN6 rfn5 rfn6 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN7 rfn6 rfn7 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN8 rfn7 rfn8 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN9 rfn8 rfn9 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN10 rfn9 rfn10 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN11 rfn10 rfn11 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN12 rfn11 rfn12 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN13 rfn12 rfn13 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN14 rfn13 rfn14 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN15 rfn14 rfn15 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN16 rfn15 rfn16 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN17 rfn16 rfn17 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRFN18 rfn17 INN VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XCFN INN OUTP cap_cmim w=22.3u l=22.3u ; copy of XCFP
XRAN1 OUTP ran1 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRAN2 ran1 ran2 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRAN3 ran2 ran3 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRAN4 ran3 ran4 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRAN5 ran4 ran5 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRAN6 ran5 b333n VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0
XRBN1 OUTP b56n VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0

* BRANCH SWITCHES
* Fingers are kept at 4 um because the PMOS model loses accuracy above about 12 um per
* finger. The shared inner diffusion (drain) faces INP or INN to keep the input load small.
* Note that an off PMOS switch passes about 0.15 nA of gate current into INP or INN at ff, 70 C.
XS333PN INP gain0_true b333p VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; carries the low input common mode, L past the short-channel threshold rise
XS333PP INP gain0_bar b333p VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; carries 0.6-0.75 V at ss, cold, 1.08 V where it sits near threshold
XS56PN INP gain1_true b56p VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; same as the GAIN0 switch so both branches see one resistance
XS56PP INP gain1_bar b56p VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; under 1.2 kOhm worst case, 2.2% of the 56 kOhm branch
XS333NN INN gain0_true b333n VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; mirror of XS333PN
XS333NP INN gain0_bar b333n VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; mirror of XS333PP
XS56NN INN gain1_true b56n VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; mirror of XS56PN
XS56NP INN gain1_bar b56n VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; mirror of XS56PP

.ends satrel_fbnet
