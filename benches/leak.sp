Satrel leak: injector current into INP with TEST low
.include injector_fixture.spice
.param test=0

* Leakage is a current into a node that the channel holds, so INP is held at the common mode
* here by a source that reads it, in place of the transimpedance loop.
.control
set num_threads=1
op
let leak_pa = 1e12*abs(i(VINP))
print leak_pa
.endc
.end
