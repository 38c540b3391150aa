Satrel noise: input-referred current noise at code 0
.include fixture.spice
.param code=0

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel
ISIGNAL vdd inp dc 0 ac 1

* The photodiode is a capacitor and ideal current sources, so it adds no noise of its own.
.control
set num_threads=1
noise v(outp,outn) ISIGNAL dec 40 10 40k
wrdata inoise.txt noise1.inoise_spectrum
setplot noise2
let inoise_parms = inoise_total*1e12
print inoise_parms
.endc
.end
