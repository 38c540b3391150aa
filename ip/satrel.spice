.subckt satrel VDD VSS INP INN OUTP OUTN GAIN0 GAIN1 TEST TSEL IBIAS

* Six leaves, none holding another, so that each can be drawn and extracted on its own.
XPAIR OUTN OUTP INP INN TAIL VSS satrel_pair
XAMP VDD VSS OUTP OUTN TAIL NBIAS TRIM satrel_amp
XCMFB VDD VSS OUTP OUTN TRIM NBIAS REF satrel_cmfb
XFB INP INN OUTP OUTN GAIN0 GAIN1 VDD VSS satrel_fbnet
XBIAS VDD VSS IBIAS IINJ NBIAS REF satrel_bias
XINJ VDD VSS TEST TSEL IINJ INP INN REF satrel_injsw

* WIRE LOADS
XCWI INP VSS cparasitic c=10f ; input pins to the pair and network
XCWJ INN VSS cparasitic c=10f
XCWT NBIAS VSS cparasitic c=10f ; tail bias to the amplifier and error amplifier

.ends satrel
