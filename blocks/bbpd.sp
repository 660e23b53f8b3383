.subckt bbpd vdd vss ref div early

* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

* clock buffer
Nc1n clkb ref vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ small load on the ref net, and its fanout of four sets the clock delay that balances the data path
Nc1p clkb ref vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ matches nc1n
Nc2n clk clkb vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ drives the tail and four reset gates with a sharp edge
Nc2p clk clkb vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ matches nc2n

* data buffer and complement
Nd0n divn div vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ extra stage delays the data by about the latch aperture
Nd0p divn div vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ skewed high to trim the data delay on the rising div edge, the only one that is timed
Nd1n divb divn vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ upsized to lower the switching point, which trims the rising data delay to the clock delay
Nd1p divb divn vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives the inverter and the pass gate on the timed edge
Nd2n dm divb vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ complement input
Nd2p dm divb vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches nd2n
Ntgn divb vdd dp vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ always-on pass gate, one stage of delay without inversion
Ntgp divb vss dp vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ other half of the pass gate

* strongarm latch
Ntail tail clk vss vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ tail, twice an input device
Nip xp dp tail vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ input pair, slvt for gm at a mid-rail common mode
Nim xm dm tail vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches nip
Nlp op om xp vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ cross-coupled nmos
Nlm om op xm vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches nlp
Npp op om vdd vdd pmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ cross-coupled pmos
Npm om op vdd vdd pmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches npp
Nrop op clk vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output reset
Nrom om clk vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ output reset
Nrxp xp clk vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ internal reset, clears the last decision
Nrxm xm clk vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ internal reset, clears the last decision
Nsh xp vdd xm vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ always on, keeps a discharge path when the inputs swap after the decision

* output buffers
Nbpn sp op vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ isolates the latch from the sr state, which loads op and om unequally near threshold
Nbpp sp op vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ matches nbpn
Nbmn sm om vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ mirror of nbpn
Nbmp sm om vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ mirror of nbpp

* sr latch, active-high set and reset
Ns1n q sm vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ nor pull-down
Ns2n q qb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ nor pull-down
Ns1p s1 sm vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ nor stack, doubled for the series pair
Ns2p q qb s1 vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ nor stack, doubled for the series pair
Nr1n qb sp vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ mirror of the q gate
Nr2n qb q vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ mirror of the q gate
Nr1p r1 sp vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ mirror of the q gate
Nr2p qb q r1 vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ mirror of the q gate

* output driver
Non early qb vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ inverts qb, drives one kit flop input
Nop early qb vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches non
Ndn dummy q vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ dummy load keeps q and qb balanced
Ndp dummy q vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches ndn

* wire loads
Cw1 clkb vss {0.15f*wire_scale*cap_scale}
Cw2 clk vss {0.15f*wire_scale*cap_scale}
Cw3 divn vss {0.15f*wire_scale*cap_scale}
Cw4 divb vss {0.15f*wire_scale*cap_scale}
Cw5 dp vss {0.15f*wire_scale*cap_scale}
Cw6 dm vss {0.15f*wire_scale*cap_scale}
Cw7 tail vss {0.15f*wire_scale*cap_scale}
Cw8 xp vss {0.15f*wire_scale*cap_scale}
Cw9 xm vss {0.15f*wire_scale*cap_scale}
Cw10 op vss {0.15f*wire_scale*cap_scale}
Cw11 om vss {0.15f*wire_scale*cap_scale}
Cw12 sp vss {0.15f*wire_scale*cap_scale}
Cw13 sm vss {0.15f*wire_scale*cap_scale}
Cw14 q vss {0.15f*wire_scale*cap_scale}
Cw15 qb vss {0.15f*wire_scale*cap_scale}
Cw16 s1 vss {0.15f*wire_scale*cap_scale}
Cw17 r1 vss {0.15f*wire_scale*cap_scale}
Cw18 dummy vss {0.15f*wire_scale*cap_scale}

.ends bbpd
