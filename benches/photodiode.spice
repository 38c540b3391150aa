.subckt satrel_photodiode CATHODE ANODE
CJ CATHODE ANODE 10p
IDARK CATHODE ANODE 1n
.ends satrel_photodiode
