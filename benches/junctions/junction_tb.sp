* junction capacitance of the cml_buf devices, one side switched off
.include @HEADER@
.include @BLOCK@

Vdd vdd 0 {vdd}
Vbn vbn 0 0.36
Vinp inp 0 {vdd}
Vinn inn 0 0

Xbuf vdd 0 vbn inp inn outp outn cml_buf

* unit ac current into the drain of the off device, nin
Iprobe 0 outp dc 0 ac 1

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
op
let off_vgs = v(inn) - v(xbuf.tail)
print off_vgs
let cjdt_nin = @n.xbuf.nin[cjdt]
let cjst_nin = @n.xbuf.nin[cjst]
let cjdt_nip = @n.xbuf.nip[cjdt]
let cjdt_ntail = @n.xbuf.ntail[cjdt]
print cjdt_nin cjst_nin cjdt_nip cjdt_ntail
ac lin 1 @FREQ@ @FREQ@
let node_cap = imag(1/v(outp))/(2*pi*@FREQ@)
let node_g = real(1/v(outp))
print node_cap node_g
quit
.endc
.end
