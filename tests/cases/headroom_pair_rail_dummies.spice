* extracted pair whose end dummies have every terminal on VSS
.subckt satrel_pair OUTN OUTP INP INN TAIL VSS
X0 VSS VSS VSS VSS sg13_lv_nmos w=3u l=2u
X1 OUTN INP TAIL VSS sg13_lv_nmos w=3u l=2u
X2 OUTP INN TAIL VSS sg13_lv_nmos w=3u l=2u
X3 OUTP INN TAIL VSS sg13_lv_nmos w=3u l=2u
X4 OUTN INP TAIL VSS sg13_lv_nmos w=3u l=2u
X5 VSS VSS VSS VSS sg13_lv_nmos
+ w=3u l=2u
C0 OUTN VSS 1.2f
.ends
