.subckt c2d vdd vss in ckp ckn

* self-biased input
Cin in x {8f*cap_scale} $ ten times the inverter gate, so the ring swing reaches x nearly whole
Rfb y x {40k*res_scale} $ 0.3 ns with Cin, slow against 6 GHz and settles in a few ns
Nbp y x vdd vdd pmos_slvt l=20n nfin=5 $ 5:4 puts the threshold at vdd/2 at every corner
Nbn y x vss vss nmos_slvt l=20n nfin=4 $ 40 uA crowbar at the bias point

* gain stage
Ngp z y vdd vdd pmos_slvt l=20n nfin=10 $ restores full swing ahead of the split
Ngn z y vss vss nmos_slvt l=20n nfin=8

* true path, two inverters
Nap pm z vdd vdd pmos_slvt l=20n nfin=10
Nan pm z vss vss nmos_slvt l=20n nfin=8
Nbp2 pp pm vdd vdd pmos_slvt l=20n nfin=10
Nbn2 pp pm vss vss nmos_slvt l=20n nfin=8

* complement path, pass gate then inverter
Ntn nm vdd z vss nmos_slvt l=20n nfin=8 $ always on, sized for the delay of Nap/Nan
Ntp nm vss z vdd pmos_slvt l=20n nfin=10
Ncp np nm vdd vdd pmos_slvt l=20n nfin=10
Ncn np nm vss vss nmos_slvt l=20n nfin=8

* cross-coupled keepers align the crossings of pp and np
Nkp1 np pp vdd vdd pmos_slvt l=20n nfin=5
Nkn1 np pp vss vss nmos_slvt l=20n nfin=4
Nkp2 pp np vdd vdd pmos_slvt l=20n nfin=5
Nkn2 pp np vss vss nmos_slvt l=20n nfin=4

* output drivers
Ndp1 ckn pp vdd vdd pmos_slvt l=20n nfin=15 $ drives both clock pairs and 1 fF of wire
Ndn1 ckn pp vss vss nmos_slvt l=20n nfin=12
Ndp2 ckp np vdd vdd pmos_slvt l=20n nfin=15
Ndn2 ckp np vss vss nmos_slvt l=20n nfin=12

* wire loads
Cw1 x vss {0.15f*wire_scale*cap_scale}
Cw2 y vss {0.15f*wire_scale*cap_scale}
Cw3 z vss {0.15f*wire_scale*cap_scale}
Cw4 pm vss {0.15f*wire_scale*cap_scale}
Cw5 nm vss {0.15f*wire_scale*cap_scale}
Cw6 pp vss {0.15f*wire_scale*cap_scale}
Cw7 np vss {0.15f*wire_scale*cap_scale}
.ends c2d
