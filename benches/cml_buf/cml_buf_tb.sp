* cml lane buffer testbench
.include hdr.sp
.include kit.sp
.include ../../blocks/bias.sp
.include ../../blocks/cml_buf.sp

.param rsource=1k
.csparam vsupply={vdd}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vdds vdds 0 {vdd}

* bias, enabled from a kit inverter
Ren0 0 enin {500*res_scale}
Xen 0 vddd enin en INVx2_ASAP7_75t_R
Xbias vdds 0 en vbn bias
Cw_vbn vbn 0 {1f*cap_scale}

* 3 GHz clock pair from pulse sources into kit inverters
Vckp ckpsrc 0 PULSE(0 {vdd} 100p 20p 20p {166.67p-20p} 333.33p)
Vckn cknsrc 0 PULSE({vdd} 0 100p 20p 20p {166.67p-20p} 333.33p)
Rckp ckpsrc ckpin {500*res_scale}
Rckn cknsrc cknin {500*res_scale}
Xckp 0 vddd ckpin ckn INVx2_ASAP7_75t_R
Xckn 0 vddd cknin ckp INVx2_ASAP7_75t_R

* stand-in for the divider output stage, its load resistor sets the input swing
Rsp vdds inn {rsource*res_scale}
Rsn vdds inp {rsource*res_scale}
* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

Nsp inn ckp stail 0 nmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ like a divider latch output pair
Nsn inp ckn stail 0 nmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nstail stail vbn 0 0 nmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 200 uA at tt
Cw_stail stail 0 {0.15f*wire_scale*cap_scale}
Cw_inp inp 0 {1f*wire_scale*cap_scale}
Cw_inn inn 0 {1f*wire_scale*cap_scale}

Xbuf vdd 0 vbn inp inn outp outn cml_buf

* lane route and lane input on each side
Cr_outp outp 0 {5f*wire_scale*cap_scale}
Cr_outn outn 0 {5f*wire_scale*cap_scale}
Cl_outp outp 0 {4f*cap_scale}
Cl_outn outn 0 {4f*cap_scale}

.option method=trap reltol=2e-4
.tran 0.2p 3.4n 0 0.8p

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) i(vdd) v(vbn) v(xbuf.tail)

* first run finds the stand-in swing for one load value
run
meas tran inmax max v(inp) from=2n to=3.334n
meas tran inmin min v(inp) from=2n to=3.334n
let swing_cal = inmax - inmin
meas tran vbn_cal avg v(vbn) from=2n to=3.334n
print swing_cal vbn_cal
set swing_cal = "$&swing_cal"

* then one run for each input swing, the middle one first
foreach target 0.30 0.25 0.35
  let rnext = 1k*$target/$swing_cal
  alterparam rsource=$&rnext
  reset
  run
  let vid = v(inp) - v(inn)
  let vod = v(outp) - v(outn)
  meas tran inmax max v(inp) from=2n to=3.334n
  meas tran inmin min v(inp) from=2n to=3.334n
  meas tran outmax max v(outp) from=2n to=3.334n
  meas tran outmin min v(outp) from=2n to=3.334n
  meas tran tin when vid=0 rise=1 from=2n
  meas tran tout when vod=0 rise=1 from=tin
  meas tran tinf when vid=0 fall=1 from=2n
  meas tran toutf when vod=0 fall=1 from=tinf
  let swing_out = outmax - outmin
  let v20 = outmin + 0.2*swing_out
  let v80 = outmin + 0.8*swing_out
  meas tran t20 when v(outp)=$&v20 rise=1 from=2n
  meas tran t80 when v(outp)=$&v80 rise=1 from=t20
  meas tran ibuf avg i(vdd) from=2n to=3.334n
  meas tran vtail_avg avg v(xbuf.tail) from=2n to=3.334n
  meas tran vbn_avg avg v(vbn) from=2n to=3.334n
  meas tran vbnmax max v(vbn) from=2n to=3.334n
  meas tran vbnmin min v(vbn) from=2n to=3.334n
  let vbn_ripple_mv = (vbnmax - vbnmin)*1e3
  set vbn_ripple_mv_$target = "$&vbn_ripple_mv"
  let in_mv = (inmax - inmin)*1e3
  let swing_mv = swing_out*1e3
  let delay_ps = (tout - tin)*1e12
  let delay_fall_ps = (toutf - tinf)*1e12
  let rise_ps = (t80 - t20)*1e12
  let power_mw = -ibuf*vsupply*1e3
  set in_mv_$target = "$&in_mv"
  set swing_mv_$target = "$&swing_mv"
  set delay_ps_$target = "$&delay_ps"
  set delay_fall_ps_$target = "$&delay_fall_ps"
  set rise_ps_$target = "$&rise_ps"
  set power_mw_$target = "$&power_mw"
  set vtail_$target = "$&vtail_avg"
  set vbn_$target = "$&vbn_avg"
end

echo "in_mv = $in_mv_0.30"
echo "swing_mv = $swing_mv_0.30"
echo "delay_ps = $delay_ps_0.30"
echo "delay_fall_ps = $delay_fall_ps_0.30"
echo "rise_ps = $rise_ps_0.30"
echo "power_mw = $power_mw_0.30"
echo "vtail = $vtail_0.30"
echo "vbn = $vbn_0.30"
echo "vbn_ripple_mv = $vbn_ripple_mv_0.30"
echo "in_mv_low = $in_mv_0.25"
echo "in_mv_high = $in_mv_0.35"
echo "swing_mv_low = $swing_mv_0.25"
echo "swing_mv_high = $swing_mv_0.35"
let delay_shift_low = $delay_ps_0.25 - $delay_ps_0.30
let delay_shift_high = $delay_ps_0.35 - $delay_ps_0.30
print delay_shift_low delay_shift_high
.endc
.end
