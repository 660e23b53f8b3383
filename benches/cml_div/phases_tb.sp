* c2d and cml_div phases, swings and power
.include hdr.sp
.include kit.sp
.include source.sp
.include blocks.sp
.include run.sp
.include loads.sp

* supplies, one per block for power
Vdd vdd 0 {vdd}
Vc2d vddc 0 {vdd}
Vdiv vddd 0 {vdd}
Vbias vddb 0 {vdd}

* bias with its enable from a kit inverter
Ven enb 0 0
Xen 0 vdd enb en INVx1_ASAP7_75t_R
Xbias vddb 0 en vbn bias

* trim code through kit inverters
Vt0 t0b 0 {vdd*(1-bit0)}
Vt1 t1b 0 {vdd*(1-bit1)}
Vt2 t2b 0 {vdd*(1-bit2)}
Vt3 t3b 0 {vdd*(1-bit3)}
Xt0 0 vdd t0b trim0 INVx1_ASAP7_75t_R
Xt1 0 vdd t1b trim1 INVx1_ASAP7_75t_R
Xt2 0 vdd t2b trim2 INVx1_ASAP7_75t_R
Xt3 0 vdd t3b trim3 INVx1_ASAP7_75t_R

* blocks under test
Xc2d vddc 0 ring ckp ckn c2d
Xdiv vddd 0 vbn ckp ckn trim0 trim1 trim2 trim3 ip in qp qn cml_div

* inter-block wire
Cwring ring 0 {1f*cap_scale}
Cwckp ckp 0 {1f*cap_scale}
Cwckn ckn 0 {1f*cap_scale}
Cwip ip 0 {1f*cap_scale}
Cwin in 0 {1f*cap_scale}
Cwqp qp 0 {1f*cap_scale}
Cwqn qn 0 {1f*cap_scale}

* the full operating point does not converge, so the run starts from zero with the bias
* block's own start-up, and the divider is given a state to break its symmetry
.ic v(ip)={vdd} v(in)={vdd-0.3}

.option method=trap reltol=2e-4
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(ring) v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) i(vc2d) i(vdiv) v(xdiv.ta) v(xdiv.tb) v(vbn)
.endc
.end
