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
Ntail tail vbn vss vss nmos_slvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ six bias units, 300 uA at tt

* wire loads
Cw1 tail vss {0.15f*wire_scale*cap_scale}
.ends cml_buf
