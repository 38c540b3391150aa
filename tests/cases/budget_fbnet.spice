* satrel_fbnet, cut down: three Rf units on the INP side, two on INN, a switched branch on
* each side, a shorted dummy and a unit left off the chain
.subckt satrel_fbnet INP INN OUTP OUTN GAIN0 GAIN1 VDD VSS
X5 OUTN net_a VSS rhigh l=17.06u w=0.5u
X9 net_a net_b VSS rhigh l=17.06u w=0.5u
X2 net_b INP VSS rhigh l=17.06u w=0.5u
X7 OUTN b333p VSS rhigh l=17.06u w=0.5u
X3 b333p gain0_bar INP VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u
X11 OUTP net_c VSS rhigh l=17.06u w=0.5u
X12 net_c INN VSS rhigh l=17.06u w=0.5u
X13 OUTP b333n VSS rhigh l=17.06u w=0.5u
X14 INN gain0_bar b333n VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u
X28 VSS VSS VSS rhigh l=17.06u w=0.5u
Cw30 INP OUTN 2.66371e-15
Rfloat0 net_a 0 1e15
.ends satrel_fbnet
