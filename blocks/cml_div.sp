.subckt cml_div vdd vss vbn ckp ckn trim0 trim1 trim2 trim3 ip in qp qn

* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

* loads on one output at trim 8, tt 25 C, wire scale 1, from per-fin gate and drain capacitance
* of an op run of single devices (0.047 fF a slvt gate fin, 0.040 rvt, 0.038 a drain fin with
* its junction), so estimates rather than a node measurement:
*   ip, in  two lane inputs 3.8 fF, latch b input gate 1.8, latch a drains and hold gate 4.0,
*           tspc_div through its 2 fF coupling capacitor about 0.4, trim bank off 0.34,
*           route 1.0, about 11.3 fF
*   qp, qn  two lane inputs 3.8 fF, latch a input gate 2.1, latch b drains and hold gate 3.8,
*           trim bank off 0.34, route 1.0, about 11.0 fF
* no trim capacitor is switched in at code 8, and both pairs carry the same three off branches

* latch a, transparent while ckp is high, output i
Rap vdd ip {1.2k*res_scale} $ 0.3 V swing at 250 uA
Ran vdd in {1.2k*res_scale}
Nai1 in qn sa vss nmos_slvt l=20n nfin=44 asej={jarea(44)} adej={jarea(44)} psej={jperim(44)} pdej={jperim(44)} $ qn into ip closes the loop, wider than latch b's pair to even the i-to-q spacing between ss and ff
Nai2 ip qp sa vss nmos_slvt l=20n nfin=44 asej={jarea(44)} adej={jarea(44)} psej={jperim(44)} pdej={jperim(44)}
Nah1 in ip ha vss nmos_slvt l=20n nfin=28 asej={jarea(28)} adej={jarea(28)} psej={jperim(28)} pdej={jperim(28)} $ narrower than in proportion to the tail, so i leaves the hold sooner at ss
Nah2 ip in ha vss nmos_slvt l=20n nfin=28 asej={jarea(28)} adej={jarea(28)} psej={jperim(28)} pdej={jperim(28)}
Nac1 sa ckp ta vss nmos_slvt l=20n nfin=44 asej={jarea(44)} adej={jarea(44)} psej={jperim(44)} pdej={jperim(44)} $ low drop keeps the tail in saturation at ss
Nac2 ha ckn ta vss nmos_slvt l=20n nfin=44 asej={jarea(44)} adej={jarea(44)} psej={jperim(44)} pdej={jperim(44)}
Nat ta vbn vss vss nmos_slvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ 250 uA against 238 uA in latch b, for the tspc_div input on i

* latch b, transparent while ckn is high, output q
Rbp vdd qp {1.26k*res_scale} $ same swing at 238 uA
Rbn vdd qn {1.26k*res_scale}
Nbi1 qn ip sb vss nmos_slvt l=20n nfin=38 asej={jarea(38)} adej={jarea(38)} psej={jperim(38)} pdej={jperim(38)} $ twice the tail fins for headroom
Nbi2 qp in sb vss nmos_slvt l=20n nfin=38 asej={jarea(38)} adej={jarea(38)} psej={jperim(38)} pdej={jperim(38)}
Nbh1 qn qp hb vss nmos_slvt l=20n nfin=28 asej={jarea(28)} adej={jarea(28)} psej={jperim(28)} pdej={jperim(28)}
Nbh2 qp qn hb vss nmos_slvt l=20n nfin=28 asej={jarea(28)} adej={jarea(28)} psej={jperim(28)} pdej={jperim(28)}
Nbc1 sb ckn tb vss nmos_slvt l=20n nfin=38 asej={jarea(38)} adej={jarea(38)} psej={jperim(38)} pdej={jperim(38)}
Nbc2 hb ckp tb vss nmos_slvt l=20n nfin=38 asej={jarea(38)} adej={jarea(38)} psej={jperim(38)} pdej={jperim(38)}
Nbt tb vbn vss vss nmos_slvt l=20n nfin=19 asej={jarea(19)} adej={jarea(19)} psej={jperim(19)} pdej={jperim(19)} $ 238 uA

* trim, q minus i in 0.1 fF steps a side: codes 8 to 15 switch 0 to 0.7 fF onto q and qb, and
* codes 0 to 7 put 0.7 fF on i and ib under the same q bits, so -0.7 to 0 fF. Codes 7 and 8 are
* both balanced, and the i bank copies the q bank so that the off branches load both alike.
Ntrim3bn trim3b trim3 vss vss nmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ntrim3bp trim3b trim3 vdd vdd pmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ctqp0 qp tqp0 {0.1f*cap_scale}
Ntqp0 tqp0 trim0 vss vss nmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ctqp1 qp tqp1 {0.2f*cap_scale}
Ntqp1 tqp1 trim1 vss vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ctqp2 qp tqp2 {0.4f*cap_scale}
Ntqp2 tqp2 trim2 vss vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ctqn0 qn tqn0 {0.1f*cap_scale}
Ntqn0 tqn0 trim0 vss vss nmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ctqn1 qn tqn1 {0.2f*cap_scale}
Ntqn1 tqn1 trim1 vss vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ctqn2 qn tqn2 {0.4f*cap_scale}
Ntqn2 tqn2 trim2 vss vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ctip0 ip tip0 {0.1f*cap_scale}
Ntip0 tip0 trim3b vss vss nmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ctip1 ip tip1 {0.2f*cap_scale}
Ntip1 tip1 trim3b vss vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ctip2 ip tip2 {0.4f*cap_scale}
Ntip2 tip2 trim3b vss vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ctin0 in tin0 {0.1f*cap_scale}
Ntin0 tin0 trim3b vss vss nmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ctin1 in tin1 {0.2f*cap_scale}
Ntin1 tin1 trim3b vss vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ctin2 in tin2 {0.4f*cap_scale}
Ntin2 tin2 trim3b vss vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* wire loads
Cw1 sa vss {0.15f*wire_scale*cap_scale}
Cw2 ha vss {0.15f*wire_scale*cap_scale}
Cw3 ta vss {0.15f*wire_scale*cap_scale}
Cw4 sb vss {0.15f*wire_scale*cap_scale}
Cw5 hb vss {0.15f*wire_scale*cap_scale}
Cw6 tb vss {0.15f*wire_scale*cap_scale}
Cw7 tqp0 vss {0.15f*wire_scale*cap_scale}
Cw8 tqp1 vss {0.15f*wire_scale*cap_scale}
Cw9 tqp2 vss {0.15f*wire_scale*cap_scale}
Cw10 tqn0 vss {0.15f*wire_scale*cap_scale}
Cw11 tqn1 vss {0.15f*wire_scale*cap_scale}
Cw12 tqn2 vss {0.15f*wire_scale*cap_scale}
Cw13 tip0 vss {0.15f*wire_scale*cap_scale}
Cw14 tip1 vss {0.15f*wire_scale*cap_scale}
Cw15 tip2 vss {0.15f*wire_scale*cap_scale}
Cw16 tin0 vss {0.15f*wire_scale*cap_scale}
Cw17 tin1 vss {0.15f*wire_scale*cap_scale}
Cw18 tin2 vss {0.15f*wire_scale*cap_scale}
.ends cml_div
