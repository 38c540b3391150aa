Satrel leak: injector current into INP and INN with TEST low
.include injector_fixture.spice
.param test=0

* Leakage is a current into a node that the channel holds, so INP and INN are held at the common
* mode here by sources that read them, in place of the transimpedance loop.
.control
set num_threads=1
op
let leak_pa = 1e12*abs(i(VINP))
let leak_inn_pa = 1e12*abs(i(VINN))
print leak_pa
print leak_inn_pa
.endc
.end
