Satrel inject: test current into INP against one tenth of the reference
.include injector_fixture.spice
.param test=1

.control
set num_threads=1
op
let injected = -i(VINP)
let reference = i(VMEASURE)
let ratio_err_pct = 100*(10*injected/reference - 1)
print ratio_err_pct
.endc
.end
