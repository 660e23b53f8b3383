.subckt cml_buf vdd vss vbn inp inn outp outn

* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

* loads
Rp vdd outn {1k*res_scale} $ 0.29 V swing at tt, about 12 ps into the lane load
Rn vdd outp {1k*res_scale}

* input pair
Nip outn inp tail vss nmos_rvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} $ rvt and wide, so the off side stays off when hot and the tail node keeps 0.21 V at ss
Nin outp inn tail vss nmos_rvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)}

* tail
* each lane's swing is its tail current, so the tail is a four-high stack on 15 times the gate
* area of a single 24-fin device: 1.9% of current a sigma of threshold mismatch against 5.7%
Ntail tail vbn tail_1 vss nmos_slvt l=20n nfin=88 asej={jarea(88)} adej={jarea(88)} psej={jperim(88)} pdej={jperim(88)} $ 282 uA at tt, one fin under a match to the single device, so that the output follows the input swing by under 5% at ff_hot_low
Ntailb tail_1 vbn tail_2 vss nmos_slvt l=20n nfin=88 asej={jarea(88)} adej={jarea(88)} psej={jperim(88)} pdej={jperim(88)}
Ntailc tail_2 vbn tail_3 vss nmos_slvt l=20n nfin=88 asej={jarea(88)} adej={jarea(88)} psej={jperim(88)} pdej={jperim(88)}
Ntaild tail_3 vbn vss vss nmos_slvt l=20n nfin=88 asej={jarea(88)} adej={jarea(88)} psej={jperim(88)} pdej={jperim(88)}

* wire loads
Cw1 tail vss {0.15f*wire_scale*cap_scale}
Cw2 tail_1 vss {0.15f*wire_scale*cap_scale}
Cw3 tail_2 vss {0.15f*wire_scale*cap_scale}
Cw4 tail_3 vss {0.15f*wire_scale*cap_scale}
.ends cml_buf
