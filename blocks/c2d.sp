.subckt c2d vdd vss in ckp ckn

* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

* self-biased input
* the threshold offsets of the first two stages set the clock duty, which the divider turns
* into I-to-Q spacing: with 5/4 and 10/8 fins and the gain stage dc-coupled they gave 1.2 ps
* of duty a sigma of mismatch on pll_top at ss; four times the first stage's fins, twice the
* gain stage's and its own coupling capacitor give 0.51 ps
Cin in x {32f*cap_scale} $ ten times the inverter gate, so the ring swing reaches x nearly whole
Rfb y x {10k*res_scale} $ 0.3 ns with Cin, slow against 6 GHz and settles in a few ns
Nbp y x vdd vdd pmos_slvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ 5:4 puts the threshold at vdd/2 at every corner
Nbn y x vss vss nmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 160 uA crowbar at the bias point, 6.6 mV sigma

* gain stage, self-biased behind its own coupling capacitor, so that the first stage's offset,
* which moves the dc level of y, does not shift its threshold
Cin2 y x2 {32f*cap_scale} $ ten times the gain stage's gate
Rfb2 z x2 {20k*res_scale} $ 0.6 ns with Cin2
Ngp z x2 vdd vdd pmos_slvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ restores full swing ahead of the split
Ngn z x2 vss vss nmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}

* true path, two inverters
Nap pm z vdd vdd pmos_slvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Nan pm z vss vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nbp2 pp pm vdd vdd pmos_slvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Nbn2 pp pm vss vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* complement path, pass gate then inverter
Ntn nm vdd z vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ always on, sized for the delay of Nap/Nan
Ntp nm vss z vdd pmos_slvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Ncp np nm vdd vdd pmos_slvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Ncn np nm vss vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* cross-coupled keepers align the crossings of pp and np
Nkp1 np pp vdd vdd pmos_slvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nkn1 np pp vss vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nkp2 pp np vdd vdd pmos_slvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nkn2 pp np vss vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* output drivers
Ndp1 ckn pp vdd vdd pmos_slvt l=20n nfin=15 asej={jarea(15)} adej={jarea(15)} psej={jperim(15)} pdej={jperim(15)} $ drives both clock pairs and 1 fF of wire
Ndn1 ckn pp vss vss nmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Ndp2 ckp np vdd vdd pmos_slvt l=20n nfin=15 asej={jarea(15)} adej={jarea(15)} psej={jperim(15)} pdej={jperim(15)}
Ndn2 ckp np vss vss nmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}

* wire loads
Cw1 x vss {0.15f*wire_scale*cap_scale}
Cw2 y vss {0.15f*wire_scale*cap_scale}
Cw3 z vss {0.15f*wire_scale*cap_scale}
Cw8 x2 vss {0.15f*wire_scale*cap_scale}
Cw4 pm vss {0.15f*wire_scale*cap_scale}
Cw5 nm vss {0.15f*wire_scale*cap_scale}
Cw6 pp vss {0.15f*wire_scale*cap_scale}
Cw7 np vss {0.15f*wire_scale*cap_scale}
.ends c2d
