.subckt satrel_photodiode CATHODE ANODE ambient=0
CJ CATHODE ANODE 10p
IDARK CATHODE ANODE 1n
IAMBIENT CATHODE ANODE {ambient}
.ends satrel_photodiode
