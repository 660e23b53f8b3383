.subckt bias vdd vss en vbn

* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

* enable buffer
Nenp enb en vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives switch gates only
Nenn enb en vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nonp on enb vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ local copy of en feeds the start-up pull-up
Nonn on enb vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* pmos mirror
* each side is a stack of four 96-fin devices: the W/L of the former two-high 12-fin stack at
* four times the current, on 16 times its gate area, so that the Np1/Np2 ratio, which the
* constant-gm loop multiplies, holds to under 4% at 1 sigma of threshold mismatch
Np1a ng pg np1_1 vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ core side, drain at ng
Np1b np1_1 pg np1_2 vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Np1c np1_2 pg np1_3 vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Np1d np1_3 pg vdd vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Np2a pg pg np2_1 vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ diode side, same stack
Np2b np2_1 pg np2_2 vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Np2c np2_2 pg np2_3 vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Np2d np2_3 pg vdd vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Np3a vbn pg np3_1 vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ output copy of Np1, whose drain sits at the same voltage
Np3b np3_1 pg np3_2 vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Np3c np3_2 pg np3_3 vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Np3d np3_3 pg vdd vdd pmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}

* constant-gm core, 200 uA at tt
* the current solves I*R = Vov1*(1 - 1/sqrt(4)) less the Nn1/Nn2 threshold offset, so an offset
* near a quarter of Vov1/2 (28 mV) leaves no solution but a starved core; the single 4-fin
* Nn1 (14.6 mV sigma) took 1.7 sigma to reach it. Three-high stacks of 48 and 192 fins keep
* the overdrive of the former 4 and 16 fins at four times the current, on 36 times the area
Nn1a ng ng n1b vss nmos_slvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} $ diode of the core, 4.2 mV sigma a device
Nn1b n1b ng n1c vss nmos_slvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)}
Nn1c n1c ng vss vss nmos_slvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)}
Nn2a pg ng n2b vss nmos_slvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)} $ four times Nn1 sets the gm against Rcore
Nn2b n2b ng n2c vss nmos_slvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nn2c n2c ng src vss nmos_slvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Rcore src vss {530*res_scale} $ tail current as with the former 2.25k core at tt (-2% at ss)

* vbn diode
Nn3 vbn vbn vss vss nmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ the interface device that every tail mirrors, 12.5 uA a fin as before
Cdec vbn vss {500f*cap_scale} $ filters tail kickback

* start-up
Rstart on kick {200k*res_scale} $ weak pull-up, 3.5 uA while the core runs
Nsense kick ng vss vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ overrides Rstart once ng rises
Nkick pg kick vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ rvt keeps leakage into pg small when idle

* disable
Noff pg en vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ turns the mirror off
Nngoff ng enb vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ clears the nmos gate line
Nvbnoff vbn enb vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ holds vbn at vss

* wire loads
Cw1 enb vss {0.15f*wire_scale*cap_scale}
Cw2 on vss {0.15f*wire_scale*cap_scale}
Cw3 ng vss {0.15f*wire_scale*cap_scale}
Cw4 pg vss {0.15f*wire_scale*cap_scale}
Cw5 src vss {0.15f*wire_scale*cap_scale}
Cw6 kick vss {0.15f*wire_scale*cap_scale}
Cw7 np1_2 vss {0.15f*wire_scale*cap_scale}
Cw8 np2_2 vss {0.15f*wire_scale*cap_scale}
Cw9 np3_2 vss {0.15f*wire_scale*cap_scale}
.ends bias
