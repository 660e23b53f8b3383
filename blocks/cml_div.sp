.subckt cml_div vdd vss vbn ckp ckn trim0 trim1 trim2 trim3 ip in qp qn

* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

* latch a, transparent while ckp is high, output i
Rap vdd ip {1.2k*res_scale} $ 0.3 V swing at 250 uA
Ran vdd in {1.2k*res_scale}
Nai1 in qn sa vss nmos_slvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)} $ qn into ip closes the loop, twice the tail fins for headroom
Nai2 ip qp sa vss nmos_slvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}
Nah1 in ip ha vss nmos_slvt l=20n nfin=30 asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)}
Nah2 ip in ha vss nmos_slvt l=20n nfin=30 asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)}
Nac1 sa ckp ta vss nmos_slvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)} $ low drop keeps the tail in saturation at ss
Nac2 ha ckn ta vss nmos_slvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}
Nat ta vbn vss vss nmos_slvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} $ 250 uA against 238 uA in latch b, for the tspc_div input stage on i

* latch b, transparent while ckn is high, output q
Rbp vdd qp {1.26k*res_scale} $ same swing at 238 uA
Rbn vdd qn {1.26k*res_scale}
Nbi1 qn ip sb vss nmos_slvt l=20n nfin=38 asej={jarea(38)} adej={jarea(38)} psej={jperim(38)} pdej={jperim(38)}
Nbi2 qp in sb vss nmos_slvt l=20n nfin=38 asej={jarea(38)} adej={jarea(38)} psej={jperim(38)} pdej={jperim(38)}
Nbh1 qn qp hb vss nmos_slvt l=20n nfin=28 asej={jarea(28)} adej={jarea(28)} psej={jperim(28)} pdej={jperim(28)}
Nbh2 qp qn hb vss nmos_slvt l=20n nfin=28 asej={jarea(28)} adej={jarea(28)} psej={jperim(28)} pdej={jperim(28)}
Nbc1 sb ckn tb vss nmos_slvt l=20n nfin=38 asej={jarea(38)} adej={jarea(38)} psej={jperim(38)} pdej={jperim(38)}
Nbc2 hb ckp tb vss nmos_slvt l=20n nfin=38 asej={jarea(38)} adej={jarea(38)} psej={jperim(38)} pdej={jperim(38)}
Nbt tb vbn vss vss nmos_slvt l=20n nfin=19 asej={jarea(19)} adej={jarea(19)} psej={jperim(19)} pdej={jperim(19)} $ 238 uA

* binary trim on q and qb, switch fins scale with the capacitor
Ctp0 qp tp0 {0.1f*cap_scale}
Ntp0 tp0 trim0 vss vss nmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ctp1 qp tp1 {0.2f*cap_scale}
Ntp1 tp1 trim1 vss vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ctp2 qp tp2 {0.4f*cap_scale}
Ntp2 tp2 trim2 vss vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ctp3 qp tp3 {0.8f*cap_scale}
Ntp3 tp3 trim3 vss vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ctn0 qn tn0 {0.1f*cap_scale}
Ntn0 tn0 trim0 vss vss nmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ctn1 qn tn1 {0.2f*cap_scale}
Ntn1 tn1 trim1 vss vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ctn2 qn tn2 {0.4f*cap_scale}
Ntn2 tn2 trim2 vss vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ctn3 qn tn3 {0.8f*cap_scale}
Ntn3 tn3 trim3 vss vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* balance of latch a against latch b at the default trim 8, whose 0.8 fF trim capacitor and
* switch sit on q: without these, the i-to-q spacing ran 1.45 ps long on pll_top with no
* mismatch at tt (0.97 ps less a fF here, so 1.5 fF brings it under 0.1 ps)
Cbala ip vss {1.5f*cap_scale}
Cbalb in vss {1.5f*cap_scale}

* wire loads
Cw1 sa vss {0.15f*wire_scale*cap_scale}
Cw2 ha vss {0.15f*wire_scale*cap_scale}
Cw3 ta vss {0.15f*wire_scale*cap_scale}
Cw4 sb vss {0.15f*wire_scale*cap_scale}
Cw5 hb vss {0.15f*wire_scale*cap_scale}
Cw6 tb vss {0.15f*wire_scale*cap_scale}
Cw7 tp0 vss {0.15f*wire_scale*cap_scale}
Cw8 tp1 vss {0.15f*wire_scale*cap_scale}
Cw9 tp2 vss {0.15f*wire_scale*cap_scale}
Cw10 tp3 vss {0.15f*wire_scale*cap_scale}
Cw11 tn0 vss {0.15f*wire_scale*cap_scale}
Cw12 tn1 vss {0.15f*wire_scale*cap_scale}
Cw13 tn2 vss {0.15f*wire_scale*cap_scale}
Cw14 tn3 vss {0.15f*wire_scale*cap_scale}
.ends cml_div
