* i and ib loads, tspc_div input stage and two lane buffers
* each is a copy of an input pair, nmos_slvt nfin=8 on a nfin=8 tail with 1.5k loads
Rl1p vdd l1p {1.5k*res_scale}
Rl1n vdd l1n {1.5k*res_scale}
* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

Nl1p l1n ip l1s 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nl1n l1p in l1s 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nl1t l1s vbn 0 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rl2p vdd l2p {1.5k*res_scale}
Rl2n vdd l2n {1.5k*res_scale}
Nl2p l2n ip l2s 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nl2n l2p in l2s 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nl2t l2s vbn 0 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rl3p vdd l3p {1.5k*res_scale}
Rl3n vdd l3n {1.5k*res_scale}
Nl3p l3n ip l3s 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nl3n l3p in l3s 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nl3t l3s vbn 0 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* q and qb loads, two lane buffers
Rl4p vdd l4p {1.5k*res_scale}
Rl4n vdd l4n {1.5k*res_scale}
Nl4p l4n qp l4s 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nl4n l4p qn l4s 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nl4t l4s vbn 0 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rl5p vdd l5p {1.5k*res_scale}
Rl5n vdd l5n {1.5k*res_scale}
Nl5p l5n qp l5s 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nl5n l5p qn l5s 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nl5t l5s vbn 0 0 nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
