tspc_div on the real c2d, bias and cml_div chain, division after reset release

.include hdr.sp
.include kit.sp
.include cells.sp
.include case.sp

.param tck={1/fclk}

* supplies, the divider on its own source
Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}

* bias with its enable from a kit inverter
Ven enb 0 0
Xen 0 vdd enb en INVx1_ASAP7_75t_R
Xbias vdd 0 en vbn bias

* ring-like clock, a pulse through a source resistor into a kit inverter
Vring src 0 pulse(0 {vdd} 50p 30p 30p {tck/2-30p} {tck})
Rring src srcr {200*res_scale}
Xring 0 vdd srcr ring INVx1_ASAP7_75t_R
Xc2d vdd 0 ring ckp ckn c2d

* default trim code 8 through kit inverters
Vt0 t0b 0 {vdd}
Vt1 t1b 0 {vdd}
Vt2 t2b 0 {vdd}
Vt3 t3b 0 0
Xt0 0 vdd t0b trim0 INVx1_ASAP7_75t_R
Xt1 0 vdd t1b trim1 INVx1_ASAP7_75t_R
Xt2 0 vdd t2b trim2 INVx1_ASAP7_75t_R
Xt3 0 vdd t3b trim3 INVx1_ASAP7_75t_R

Xdiv vdd 0 vbn ckp ckn trim0 trim1 trim2 trim3 ip in qp qn cml_div

* reset, kit inverters from a pulse through a resistor
Vrst rs0 0 pwl(0 0 {trel} 0 {trel+20p} {vdd})
Rrst rs0 rs1 {200*res_scale}
Xrs1 0 vdd rs1 rs2 INVx1_ASAP7_75t_R
Xrs2 0 vdd rs2 rstb INVx1_ASAP7_75t_R

* device under test
Xdut vdut 0 rstb ip in fcnt out tspc_div

* detector and counter inputs
Xlo 0 vdd out outl INVx1_ASAP7_75t_R
Xlf 0 vdd fcnt fcntl INVx1_ASAP7_75t_R
Clo outl 0 {1f*cap_scale}
Clf fcntl 0 {1f*cap_scale}

* lane buffers with their routes and lane inputs
Xbuf0 vdd 0 vbn ip in l0p l0n cml_buf
Xbuf2 vdd 0 vbn in ip l2p l2n cml_buf
Xbuf1 vdd 0 vbn qp qn l1p l1n cml_buf
Xbuf3 vdd 0 vbn qn qp l3p l3n cml_buf
Cl0p l0p 0 {(5f*wire_scale+4f)*cap_scale}
Cl0n l0n 0 {(5f*wire_scale+4f)*cap_scale}
Cl1p l1p 0 {(5f*wire_scale+4f)*cap_scale}
Cl1n l1n 0 {(5f*wire_scale+4f)*cap_scale}
Cl2p l2p 0 {(5f*wire_scale+4f)*cap_scale}
Cl2n l2n 0 {(5f*wire_scale+4f)*cap_scale}
Cl3p l3p 0 {(5f*wire_scale+4f)*cap_scale}
Cl3n l3n 0 {(5f*wire_scale+4f)*cap_scale}

* wires between blocks
Cw_ring ring 0 {1f*wire_scale*cap_scale}
Cw_ckp ckp 0 {1f*wire_scale*cap_scale}
Cw_ckn ckn 0 {1f*wire_scale*cap_scale}
Cw_ip ip 0 {1f*wire_scale*cap_scale}
Cw_in in 0 {1f*wire_scale*cap_scale}
Cw_qp qp 0 {1f*wire_scale*cap_scale}
Cw_qn qn 0 {1f*wire_scale*cap_scale}
Cw_out out 0 {1f*wire_scale*cap_scale}
Cw_fcnt fcnt 0 {1f*wire_scale*cap_scale}
Cw_rstb rstb 0 {1f*wire_scale*cap_scale}

* the chain's operating point does not converge, so the run starts from zero with the bias
* start-up, the latch is given a state and the self-biased gates start near their threshold
.ic v(ip)={vdd} v(in)={vdd-0.3} v(xdut.gp)={vdd/2} v(xdut.ap)={vdd/2} v(xdut.gn)={vdd/2} v(xdut.an)={vdd/2}

.option method=trap reltol=2e-4 vntol=1e-4
.tran {tstep} {tstop} 0 {tstep} uic

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wave.txt v(ip) v(in) v(rstb) v(out) v(fcnt) v(xdut.gp) v(xdut.gn) v(vbn)
quit
.endc
.end
