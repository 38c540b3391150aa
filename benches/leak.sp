Satrel leak: injector current into INP with TEST low
.include injector_fixture.spice
.param test=0

.control
set num_threads=1
op
let leak_pa = 1e12*abs(i(VINP))
print leak_pa
.endc
.end
