Satrel ac: transimpedance and bandwidth at one gain code
.include fixture.spice
.param code=0

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel
ISIGNAL vdd inp dc 0 ac 1

.control
set num_threads=1
save v(outp) v(outn)
ac dec 40 100 100meg
let zt = v(outp) - v(outn)
wrdata zt.txt db(zt)
meas ac zt_dbohm find vdb(zt) at=1k
meas ac corner when vdb(zt)=zt_dbohm-3 fall=1
let bw_khz = corner/1000
print bw_khz
.endc
.end
