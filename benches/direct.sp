Satrel direct: test current read where it enters the selected input
.include injector_fixture.spice
.param test=1

* A current into an input leaves through its holding source, so i(VINP) and i(VINN) read it
* negative. The two are added because TSEL picks the input, and the off switch adds only its
* leakage to the sum.
.control
set num_threads=1
op
let injected = -(i(VINP) + i(VINN))
let ratio_err_pct = 100*(10*injected/i(VIBIAS) - 1)
print ratio_err_pct
.endc
.end
