.subckt satrel VDD VSS INP INN OUTP OUTN GAIN0 GAIN1 TEST TSEL IBIAS

XAMP VDD VSS INP INN OUTP OUTN NBIAS TRIM satrel_amp
XCMFB VDD VSS OUTP OUTN TRIM NBIAS REF satrel_cmfb
XFB INP INN OUTP OUTN GAIN0 GAIN1 VDD VSS satrel_fbnet
XBIAS VDD VSS IBIAS TEST TSEL INP INN REF NBIAS REF satrel_bias

* WIRE LOADS
XCWI INP VSS cparasitic c=10f ; input pins to the pair and network
XCWJ INN VSS cparasitic c=10f
XCWT NBIAS VSS cparasitic c=10f ; tail bias to the amplifier and error amplifier

.ends satrel
