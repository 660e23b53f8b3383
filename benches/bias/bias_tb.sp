* bias testbench, start-up from en and the reference current
.include hdr.sp
.include kit.sp
.include ../../blocks/bias.sp

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* enable from a kit inverter, on at 1 ns, off at 150 ns, on again at 200 ns
Ven ensrc 0 PWL(0 {vdd} 1n {vdd} 1.02n 0 150n 0 150.02n {vdd} 200n {vdd} 200.02n 0)
Ren ensrc enin {500*res_scale}
Xen 0 vddd enin en INVx2_ASAP7_75t_R
Cw_en en 0 {1f*cap_scale}

Xbias vdd 0 en vbn bias
.csparam vsupply={vdd}

* vbn wire and the tails it feeds, 200 fins held at a typical tail drain voltage
Cw_vbn vbn 0 {1f*cap_scale}
Vtail tail 0 0.25
* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

Ntail tail vbn 0 0 nmos_slvt l=20n nfin=200 asej={jarea(200)} adej={jarea(200)} psej={jperim(200)} pdej={jperim(200)} $ stated copy of every cml tail in the design

.option method=trap reltol=2e-4
.tran 5p 300n

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
save v(en) v(vbn) i(vdd) i(vtail) @n.xbias.nn3[ids]
run
let ibias = @n.xbias.nn3[ids]
let itail = i(vtail)
meas tran ven_on when v(en)=$&vsupply/2 rise=1
meas tran vbn_final find v(vbn) at=148n
meas tran ibias_ua find ibias at=148n
meas tran itail_ua find itail at=148n
meas tran idd_ua find i(vdd) at=148n
let vbn_err = abs(v(vbn) - vbn_final)
meas tran t_settle when vbn_err=0.01*vbn_final fall=last from=1n to=148n
meas tran vbn_off find v(vbn) at=198n
meas tran idd_off find i(vdd) at=198n
meas tran vbn_again find v(vbn) at=298n
meas tran t_settle2 when vbn_err=0.01*vbn_final fall=last from=201n to=298n
let startup_ns = (t_settle - ven_on)*1e9
meas tran ven_again when v(en)=$&vsupply/2 rise=2
let restart_ns = (t_settle2 - ven_again)*1e9
print startup_ns restart_ns
print vbn_final vbn_again vbn_off
let ibias_out = ibias_ua*1e6
let itail_out = itail_ua*1e6
let p_uw = -idd_ua*vsupply*1e6
print ibias_out itail_out p_uw idd_off
.endc
.end
