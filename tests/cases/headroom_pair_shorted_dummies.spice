* extracted pair whose dummies are shorted on their own nets, away from the rails
.subckt satrel_pair OUTN OUTP INP INN TAIL VSS
X0 a_n120_40# a_n120_40# a_n120_40# VSS sg13_lv_nmos w=3u l=2u
X1 OUTN INP TAIL VSS sg13_lv_nmos w=3u l=2u
X2 OUTP INN TAIL VSS sg13_lv_nmos w=3u l=2u
X3 OUTP INN TAIL VSS sg13_lv_nmos w=3u l=2u
X4 OUTN INP TAIL VSS sg13_lv_nmos w=3u l=2u
X5 TAIL VSS TAIL VSS sg13_lv_nmos w=3u l=2u
.ends
