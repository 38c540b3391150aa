* extracted pair with one dummy drawn with its drain and source on two nets
.subckt satrel_pair OUTN OUTP INP INN TAIL VSS
X0 OUTN VSS TAIL VSS sg13_lv_nmos w=3u l=2u
X1 OUTN INP TAIL VSS sg13_lv_nmos w=3u l=2u
X2 OUTP INN TAIL VSS sg13_lv_nmos w=3u l=2u
X3 OUTP INN TAIL VSS sg13_lv_nmos w=3u l=2u
X4 OUTN INP TAIL VSS sg13_lv_nmos w=3u l=2u
X5 VSS VSS VSS VSS sg13_lv_nmos w=3u l=2u
.ends
