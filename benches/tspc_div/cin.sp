tspc_div input capacitance a side, small signal at the cml common mode

.include hdr.sp
.include cells.sp

Vdut vdut 0 {vdd}
Vss vss 0 0
Vinp inp 0 dc {vdd-0.15} ac 1
Vinn inn 0 dc {vdd-0.15}

* reset held so that no dynamic node floats at the operating point
Vrstb rstb 0 0

Xdut vdut vss rstb inp inn fcnt out tspc_div

.option vntol=1e-4 reltol=2e-4
.ac lin 3 2.5g 3.5g

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
run
let cin_ff = real(-imag(i(vinp))/(2*pi*frequency)*1e15)
let gin_us = real(-real(i(vinp))*1e6)
print cin_ff
print gin_us
quit
.endc
.end
