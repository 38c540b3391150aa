* leaf cells as signoff hands them over, one of them in the extracted style
.subckt satrel_pair OUTN OUTP INP INN TAIL VSS
X0 OUTN INP TAIL VSS sg13_lv_nmos w=2.5u l=0.5u
X1 OUTP INN TAIL VSS sg13_lv_nmos
+ w=2.5u l=0.5u
C0 OUTN VSS 1.2f
.ends
.subckt satrel_cmfb VDD VSS OUTP OUTN TRIM NBIAS REF
XES SIDE SENSE COMMON VSS sg13_lv_nmos w=4u l=1u ; comment
XRH HEAD VSS VSS rhigh w=0.5e-6 l=67.6e-6
.ends
.subckt satrel_fbnet INP INN OUTP OUTN GAIN0 GAIN1 VDD VSS
XS1 INP G B VSS sg13_lv_nmos w=8u l=0.5u
.ends
.subckt satrel_injsw VDD VSS TEST TSEL IINJ INP INN REF
XM3 INP GINP IINJ IINJ sg13_lv_pmos w=0.5u l=0.5u
.ends
.subckt satrel VDD VSS INP INN OUTP OUTN GAIN0 GAIN1 TEST TSEL IBIAS
XAMP VDD VSS INP INN OUTP OUTN NBIAS TRIM satrel_amp
XCMFB VDD VSS OUTP OUTN TRIM NBIAS REF satrel_cmfb
XFB INP INN OUTP OUTN GAIN0 GAIN1 VDD VSS satrel_fbnet
XBIAS VDD VSS IBIAS TEST TSEL INP INN REF NBIAS REF satrel_bias
XCWI INP VSS cparasitic c=10f
.ends
.subckt satrel_amp VDD VSS INP INN OUTP OUTN NBIAS TRIM
XPAIR OUTN OUTP INP INN TAIL VSS satrel_pair
XTP OUTP TRIM VDD VDD sg13_lv_pmos w=5u l=2u
.ends
.subckt satrel_bias VDD VSS IBIAS TEST TSEL INP INN REF ITAIL IREP
XM1 DREF PB VDD VDD sg13_lv_pmos w=1.5u l=15u
XS1 VDD VSS TEST TSEL IINJ INP INN REF satrel_injsw
.ends
