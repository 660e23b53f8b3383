* cml_div tail headroom with the clock held in each state
.include hdr.sp
.include kit.sp
.include /work/main/blocks/cml_div.sp
.include /work/main/blocks/bias.sp
.include /work/main/blocks/cml_buf.sp

.param ckstate=1
Vdd vdd 0 {vdd}

* bias with its enable from a kit inverter
Ven enb 0 0
Xen 0 vdd enb en INVx1_ASAP7_75t_R
Xbias vdd 0 en vbn bias

* static clock and default trim through kit inverters
Vck ckb 0 {vdd*(1-ckstate)}
Xckp 0 vdd ckb ckp INVx2_ASAP7_75t_R
Xckn 0 vdd ckp ckn INVx2_ASAP7_75t_R
Vtl tl 0 {vdd}
Vth th 0 0
Xt0 0 vdd tl trim0 INVx1_ASAP7_75t_R
Xt1 0 vdd tl trim1 INVx1_ASAP7_75t_R
Xt2 0 vdd tl trim2 INVx1_ASAP7_75t_R
Xt3 0 vdd th trim3 INVx1_ASAP7_75t_R

Xdiv vdd 0 vbn ckp ckn trim0 trim1 trim2 trim3 ip in qp qn cml_div

* lane buffer loads
Xbuf0 vdd 0 vbn ip in l0p l0n cml_buf
Xbuf1 vdd 0 vbn qp qn l1p l1n cml_buf

.nodeset v(ip)={vdd} v(in)={vdd-0.3} v(qp)={vdd} v(qn)={vdd-0.3}
.option reltol=2e-4

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
alterparam ckstate=1
reset
op
print v(vbn) v(ip) v(in) v(qp) v(qn) v(xdiv.ta) @n.xdiv.nat[vdssat] @n.xdiv.nat[ids] v(xdiv.tb) @n.xdiv.nbt[vdssat] @n.xdiv.nbt[ids]
alterparam ckstate=0
reset
op
print v(vbn) v(ip) v(in) v(qp) v(qn) v(xdiv.ta) @n.xdiv.nat[vdssat] @n.xdiv.nat[ids] v(xdiv.tb) @n.xdiv.nbt[vdssat] @n.xdiv.nbt[ids]
.endc
.end
