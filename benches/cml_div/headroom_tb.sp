* cml_div saturation margins at 6 GHz on its driver and loads
.include hdr.sp
.include kit.sp
.include blocks.sp
.include run.sp

* supply
Vdd vdd 0 {vdd}

* bias with its enable from a kit inverter
Ven enb 0 0
Xen 0 vdd enb en INVx1_ASAP7_75t_R
Xbias vdd 0 en vbn bias

* clock, a pulse through a source resistor into a kit inverter, then c2d
Vring src 0 pulse(0 {vdd} 50p 30p 30p {tck/2-30p} {tck})
Rring src srcr {200*res_scale}
Xring 0 vdd srcr ring INVx1_ASAP7_75t_R
Xc2d vdd 0 ring ckp ckn c2d

* trim code 8 through kit inverters
Vt0 t0b 0 {vdd}
Vt1 t1b 0 {vdd}
Vt2 t2b 0 {vdd}
Vt3 t3b 0 0
Xt0 0 vdd t0b trim0 INVx1_ASAP7_75t_R
Xt1 0 vdd t1b trim1 INVx1_ASAP7_75t_R
Xt2 0 vdd t2b trim2 INVx1_ASAP7_75t_R
Xt3 0 vdd t3b trim3 INVx1_ASAP7_75t_R

Xdiv vdd 0 vbn ckp ckn trim0 trim1 trim2 trim3 ip in qp qn cml_div

* lane buffers, each output with its route and lane input
Xbuf0 vdd 0 vbn ip in l0p l0n cml_buf
Xbuf1 vdd 0 vbn qp qn l1p l1n cml_buf
Xbuf2 vdd 0 vbn in ip l2p l2n cml_buf
Xbuf3 vdd 0 vbn qn qp l3p l3n cml_buf
Cl0p l0p 0 {(5f*wire_scale+4f)*cap_scale}
Cl0n l0n 0 {(5f*wire_scale+4f)*cap_scale}
Cl1p l1p 0 {(5f*wire_scale+4f)*cap_scale}
Cl1n l1n 0 {(5f*wire_scale+4f)*cap_scale}
Cl2p l2p 0 {(5f*wire_scale+4f)*cap_scale}
Cl2n l2n 0 {(5f*wire_scale+4f)*cap_scale}
Cl3p l3p 0 {(5f*wire_scale+4f)*cap_scale}
Cl3n l3n 0 {(5f*wire_scale+4f)*cap_scale}

* feedback divider on i, running, its outputs into kit inverters
Vrst rstbb 0 0
Xrst 0 vdd rstbb rstb INVx1_ASAP7_75t_R
Xtspc vdd 0 rstb ip in fcnt fdiv tspc_div
Xfdiv 0 vdd fdiv fdivb INVx1_ASAP7_75t_R
Xfcnt 0 vdd fcnt fcntb INVx1_ASAP7_75t_R

* wires between blocks
Cwen en 0 {1f*wire_scale*cap_scale}
Cwvbn vbn 0 {1f*wire_scale*cap_scale}
Cwring ring 0 {1f*wire_scale*cap_scale}
Cwckp ckp 0 {1f*wire_scale*cap_scale}
Cwckn ckn 0 {1f*wire_scale*cap_scale}
Cwtrim0 trim0 0 {1f*wire_scale*cap_scale}
Cwtrim1 trim1 0 {1f*wire_scale*cap_scale}
Cwtrim2 trim2 0 {1f*wire_scale*cap_scale}
Cwtrim3 trim3 0 {1f*wire_scale*cap_scale}
Cwip ip 0 {1f*wire_scale*cap_scale}
Cwin in 0 {1f*wire_scale*cap_scale}
Cwqp qp 0 {1f*wire_scale*cap_scale}
Cwqn qn 0 {1f*wire_scale*cap_scale}
Cwrstb rstb 0 {1f*wire_scale*cap_scale}
Cwfdiv fdiv 0 {1f*wire_scale*cap_scale}
Cwfcnt fcnt 0 {1f*wire_scale*cap_scale}

* the operating point of the chain does not converge, so the run starts from zero with the
* bias block's own start-up, and the latch is given a state to break its symmetry
.ic v(ip)={vdd} v(in)={vdd-0.3}

.option method=trap reltol=2e-4
.include control.sp
.end
