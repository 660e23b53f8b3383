.subckt bias vdd vss en vbn

* enable buffer
Nenp enb en vdd vdd pmos_rvt l=20n nfin=2 $ drives switch gates only
Nenn enb en vss vss nmos_rvt l=20n nfin=2
Nonp on enb vdd vdd pmos_rvt l=20n nfin=2 $ local copy of en feeds the start-up pull-up
Nonn on enb vss vss nmos_rvt l=20n nfin=2

* pmos mirror
Np1a m1 pg vdd vdd pmos_slvt l=20n nfin=12 $ stacked pair is a 40 nm channel, which keeps the 1:1 ratio against drain voltage
Np1b ng pg m1 vdd pmos_slvt l=20n nfin=12 $ 12 fins keep the stack out of triode at 0.665 V
Np2a m2 pg vdd vdd pmos_slvt l=20n nfin=12 $ diode side, same stack
Np2b pg pg m2 vdd pmos_slvt l=20n nfin=12
Np3a m3 pg vdd vdd pmos_slvt l=20n nfin=12 $ output copy of Np1, whose drain sits at the same voltage
Np3b vbn pg m3 vdd pmos_slvt l=20n nfin=12

* constant-gm core
Nn1 ng ng vss vss nmos_slvt l=20n nfin=4 $ same device as the vbn diode, so vbn tracks its gate
Nn2 pg ng src vss nmos_slvt l=20n nfin=16 $ four times Nn1 sets the gm against Rcore
Rcore src vss {2.25k*res_scale} $ 50 uA at tt

* vbn diode
Nn3 vbn vbn vss vss nmos_slvt l=20n nfin=4 $ the interface device that every tail mirrors
Cdec vbn vss {500f*cap_scale} $ filters tail kickback, and slows start-up to about 10 ns at ss

* start-up
Rstart on kick {200k*res_scale} $ weak pull-up, 3.5 uA while the core runs
Nsense kick ng vss vss nmos_slvt l=20n nfin=2 $ overrides Rstart once ng rises
Nkick pg kick vss vss nmos_rvt l=20n nfin=2 $ rvt keeps leakage into pg small when idle

* disable
Noff pg en vdd vdd pmos_rvt l=20n nfin=2 $ turns the mirror off
Nngoff ng enb vss vss nmos_rvt l=20n nfin=2 $ clears the nmos gate line
Nvbnoff vbn enb vss vss nmos_rvt l=20n nfin=4 $ holds vbn at vss

* wire loads
Cw1 enb vss {0.15f*wire_scale*cap_scale}
Cw2 on vss {0.15f*wire_scale*cap_scale}
Cw3 ng vss {0.15f*wire_scale*cap_scale}
Cw4 pg vss {0.15f*wire_scale*cap_scale}
Cw5 src vss {0.15f*wire_scale*cap_scale}
Cw6 kick vss {0.15f*wire_scale*cap_scale}
Cw7 m1 vss {0.15f*wire_scale*cap_scale}
Cw8 m2 vss {0.15f*wire_scale*cap_scale}
Cw9 m3 vss {0.15f*wire_scale*cap_scale}
.ends bias
