.subckt cml_buf vdd vss vbn inp inn outp outn

* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

* loads
Rp vdd outn {1k*res_scale} $ 300 mV swing at 300 uA, about 12 ps into the lane load
Rn vdd outp {1k*res_scale}

* input pair
Nip outn inp tail vss nmos_rvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} $ rvt and wide, so the off side stays off when hot and the tail keeps 0.22 V at ss
Nin outp inn tail vss nmos_rvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)}

* tail
* the single 24-fin device had 6 mV of threshold sigma, 5.6% of its current at ff and -40 C,
* which the swing of its lane took in full. The four-high stack has 15 times the gate area and
* holds a lane to 1.9%. Its current rises more with temperature than the single device's.
Ntail tail vbn tail_1 vss nmos_slvt l=20n nfin=88 asej={jarea(88)} adej={jarea(88)} psej={jperim(88)} pdej={jperim(88)} $ 88 fins give 282 uA at tt, 1% under the single device, so that the output at ff_hot_low and ss_fast_rc still moves under 5% with the input swing
Ntailb tail_1 vbn tail_2 vss nmos_slvt l=20n nfin=88 asej={jarea(88)} adej={jarea(88)} psej={jperim(88)} pdej={jperim(88)}
Ntailc tail_2 vbn tail_3 vss nmos_slvt l=20n nfin=88 asej={jarea(88)} adej={jarea(88)} psej={jperim(88)} pdej={jperim(88)}
Ntaild tail_3 vbn vss vss nmos_slvt l=20n nfin=88 asej={jarea(88)} adej={jarea(88)} psej={jperim(88)} pdej={jperim(88)}

* wire loads
Cw1 tail vss {0.15f*wire_scale*cap_scale}
Cw2 tail_1 vss {0.15f*wire_scale*cap_scale}
Cw3 tail_2 vss {0.15f*wire_scale*cap_scale}
Cw4 tail_3 vss {0.15f*wire_scale*cap_scale}
.ends cml_buf
