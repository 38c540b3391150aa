* satrel_fbnet with the INP chain cut between its second and third unit
.subckt satrel_fbnet INP INN OUTP OUTN GAIN0 GAIN1 VDD VSS
X5 OUTN net_a VSS rhigh l=17.06u w=0.5u
X9 net_a net_b VSS rhigh l=17.06u w=0.5u
X2 net_x INP VSS rhigh l=17.06u w=0.5u
X11 OUTP INN VSS rhigh l=17.06u w=0.5u
.ends satrel_fbnet
