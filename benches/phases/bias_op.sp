* bias operating point, the start of the bias block's nodes in the lane deck
.include hdr.sp
.include cells.sp
.include kit.sp

Vdd vdd 0 {vdd}
Ven en_in 0 0
Xen 0 vdd en_in en INVx1_ASAP7_75t_R
Xbias vdd 0 en vbn bias

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
op
set numdgt=10
print all
quit
.endc
.end
