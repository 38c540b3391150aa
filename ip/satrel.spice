.subckt satrel VDD VSS INP INN OUTP OUTN GAIN0 GAIN1 TEST TSEL IBIAS

* Six leaves, none holding another, so that each can be drawn and extracted on its own.
XPAIR OUTN OUTP INP INN TAIL VSS satrel_pair
XAMP VDD VSS OUTP OUTN TAIL NBIAS TRIM satrel_amp
XCMFB VDD VSS OUTP OUTN TRIM NBIAS REF satrel_cmfb
XFB INP INN OUTP OUTN GAIN0 GAIN1 VDD VSS satrel_fbnet
XBIAS VDD VSS IBIAS IINJ NBIAS REF satrel_bias
XINJ VDD VSS TEST TSEL IINJ INP INN REF satrel_injsw

* WIRE LOADS
* The straps' share of each net in the macro's extraction, from make straps on db860e8. A leaf's
* own wiring comes from its extraction.
XCWI INP VSS cparasitic c=10f
XCWJ INN VSS cparasitic c=9.4f
XCWP OUTP VSS cparasitic c=24f
XCWN OUTN VSS cparasitic c=21.6f
XCWT TRIM VSS cparasitic c=9.1f
XCWB NBIAS VSS cparasitic c=16.8f
XCWR REF VSS cparasitic c=30.4f
XCWS IBIAS VSS cparasitic c=1.3f
XCWX IINJ VSS cparasitic c=23.7f ; bias block to the injector switches

.ends satrel
