Satrel range: transimpedance at codes 0 and 3
.include fixture.spice
.param code=0

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel
ISIGNAL vdd inp dc 0 ac 1

.control
set num_threads=1
save v(outp) v(outn)
ac dec 10 100 10k
let zt = v(outp) - v(outn)
meas ac highest find vdb(zt) at=1k
set highest = "$&highest"

alterparam code=3
reset
ac dec 10 100 10k
let zt = v(outp) - v(outn)
meas ac lowest find vdb(zt) at=1k

let range_db = $highest - lowest
print range_db
.endc
.end
