tspc_div transient bench, stand-in cml driver, reset and division at one input frequency

.include hdr.sp
.include kit.sp
.include cells.sp
.include case.sp

.param tin={1/fin}
.param tstep={tin/400}

* supplies, the divider on its own source for power
Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vss vss 0 0

* input clock, 20 ps edges through a source resistor
Vck ck0 0 pulse(0 {vdd} {0.3*tin} 20p 20p {tin/2-20p} {tin})
Rck ck0 ck1 {200*res_scale}
Xck1 vss vdd ck1 ck2 INVx1_ASAP7_75t_R
Xck2 vss vdd ck2 ckp INVx2_ASAP7_75t_R
Xck3 vss vdd ckp ckn INVx2_ASAP7_75t_R
Xck4 vss vdd ckn ckd INVx1_ASAP7_75t_R

* stand-in for latch a, slvt pair with 2.4k loads and a mirrored tail, about 0.3 v a side at tt
Rlp vdd inp {2.4k*res_scale}
Rln vdd inn {2.4k*res_scale}
* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

Nsp inn ckp tail vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsn inp ckn tail vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ntail tail vb vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nbias vb vb vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Rbias vdd vb {tailr*res_scale}
Clp inp vss {3f*cap_scale}
Cln inn vss {3f*cap_scale}

* reset, kit inverters from a pulse through a resistor
Vrst rs0 0 pwl(0 0 {trel} 0 {trel+20p} {vdd} {tre} {vdd} {tre+20p} 0)
Rrst rs0 rs1 {200*res_scale}
Xrs1 vss vdd rs1 rs2 INVx1_ASAP7_75t_R
Xrs2 vss vdd rs2 rstb INVx1_ASAP7_75t_R

* device under test
Xdut vdut vss rstb inp inn fcnt out tspc_div

* loads, detector input and counter input stand-ins
Xlo vss vdd out outl INVx1_ASAP7_75t_R
Xlf vss vdd fcnt fcntl INVx1_ASAP7_75t_R
Clo outl vss {1f*cap_scale}
Clf fcntl vss {1f*cap_scale}

* wires between blocks
Cw_inp inp vss {1f*wire_scale*cap_scale}
Cw_inn inn vss {1f*wire_scale*cap_scale}
Cw_out out vss {1f*wire_scale*cap_scale}
Cw_fcnt fcnt vss {1f*wire_scale*cap_scale}
Cw_rstb rstb vss {1f*wire_scale*cap_scale}

.option method=trap reltol=2e-4
* the -40 c operating points return nan at the default 1 uv node tolerance, and 100 uv moves tt timing by under 0.01 ps
.option vntol=1e-4
.tran {tstep} {tstop} 0 {tstep}

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wave.txt v(inp) v(inn) v(rstb) v(out) v(fcnt) v(xdut.clk1) i(vdut)
quit
.endc
.end
