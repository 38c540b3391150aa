.subckt satrel VDD VSS INP INN OUTP OUTN GAIN0 GAIN1 TEST TSEL IBIAS

* Six leaves, none holding another, so that each can be drawn and extracted on its own.
XPAIR OUTN OUTP INP INN TAIL VSS satrel_pair
XAMP VDD VSS OUTP OUTN TAIL NBIAS TRIM satrel_amp
XCMFB VDD VSS OUTP OUTN TRIM NBIAS REF satrel_cmfb
XFB INP INN OUTP OUTN GAIN0 GAIN1 VDD VSS satrel_fbnet
XBIAS VDD VSS IBIAS IINJ NBIAS REF satrel_bias
XINJ VDD VSS TEST TSEL IINJ INP INN REF satrel_injsw

* WIRE LOADS
* Estimates of the straps between the leaves. A leaf's own wiring comes from its extraction.
XCWI INP VSS cparasitic c=10f ; input pins to the pair and network
XCWJ INN VSS cparasitic c=10f
XCWP OUTP VSS cparasitic c=20f ; outputs to the network, common-mode sense and pins
XCWN OUTN VSS cparasitic c=20f
XCWT TRIM VSS cparasitic c=10f
XCWB NBIAS VSS cparasitic c=20f ; tail bias to the amplifier and error amplifier
XCWR REF VSS cparasitic c=10f ; common-mode reference to the bias block and injector
XCWS IBIAS VSS cparasitic c=5f

.ends satrel
