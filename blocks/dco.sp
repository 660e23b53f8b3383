.subckt dco vdd vss en band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 out

* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

* ring
Nn1a n1 out sn1a vss nmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)} $ two in series make the 40 nm channel, fins set 3 mW at 6 GHz
Nn1b sn1a out sn1b vss nmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)}
Nn1e sn1b en vss vss nmos_slvt l=20n nfin=600 asej={jarea(600)} adej={jarea(600)} psej={jperim(600)} pdej={jperim(600)} $ enable footer, twice the fins so the stack loses little
Np1a n1 out sp1 vdd pmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)} $ equal to the nmos stack, which gives 50% duty at tt
Np1b sp1 out vdd vdd pmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)}
Np1e n1 en vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ holds n1 high while disabled, so the ring stops in one state
Nn2a n2 n1 sn2a vss nmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)}
Nn2b sn2a n1 sn2b vss nmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)}
Nn2e sn2b vdd vss vss nmos_slvt l=20n nfin=600 asej={jarea(600)} adej={jarea(600)} psej={jperim(600)} pdej={jperim(600)} $ always-on copy of the enable footer keeps the stages equal
Np2a n2 n1 sp2 vdd pmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)}
Np2b sp2 n1 vdd vdd pmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)}
Nn3a out n2 sn3a vss nmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)}
Nn3b sn3a n2 sn3b vss nmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)}
Nn3e sn3b vdd vss vss nmos_slvt l=20n nfin=600 asej={jarea(600)} adej={jarea(600)} psej={jperim(600)} pdej={jperim(600)}
Np3a out n2 sp3 vdd pmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)}
Np3b sp3 n2 vdd vdd pmos_slvt l=20n nfin=300 asej={jarea(300)} adej={jarea(300)} psej={jperim(300)} pdej={jperim(300)}

* fixed load
Cf1 n1 vss {10f*cap_scale} $ leaves about 10% on both range ends: 7.98 GHz at band 0, ss, 125 C, wire scale 2, and 4.51 GHz at band 127, ff, -40 C
Cf2 n2 vss {10f*cap_scale}
Cf3 out vss {10f*cap_scale}

* band decode, seven equal cells from band0..band2
Nbd1pa bd1_m1 band0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd1pb bd1_m2 band1 bd1_m1 vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd1pc bt1b band2 bd1_m2 vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd1na bt1b band0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd1nb bt1b band1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd1nc bt1b band2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi1p bt1 bt1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi1n bt1 bt1b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd2pa bd2_m band1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd2pb bt2b band2 bd2_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd2na bt2b band1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd2nb bt2b band2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi2p bt2 bt2b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi2n bt2 bt2b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd3pa bd3_m band0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd3pb bd3_m band1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd3pc bt3b band2 bd3_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd3na bt3b band0 bd3_k vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd3nb bd3_k band1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd3nc bt3b band2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi3p bt3 bt3b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi3n bt3 bt3b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi4p bt4b band2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi4n bt4b band2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd5pa bd5_m band0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd5pb bt5b band1 bd5_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd5pc bt5b band2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd5na bt5b band2 bd5_k vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd5nb bd5_k band0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd5nc bd5_k band1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi5p bt5 bt5b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi5n bt5 bt5b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd6pa bt6b band1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd6pb bt6b band2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd6na bt6b band1 bd6_m vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd6nb bd6_m band2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi6p bt6 bt6b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi6n bt6 bt6b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd7pa bt7b band0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd7pb bt7b band1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd7pc bt7b band2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd7na bt7b band0 bd7_m1 vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd7nb bd7_m1 band1 bd7_m2 vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbd7nc bd7_m2 band2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi7p bt7 bt7b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbi7n bt7 bt7b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* band3..band6 complements for the plate pull-ups
* half a fin a unit of the cell's weight. At start-up the switch junctions clamp the off plates
* near 0 V, and 2-fin drivers then took about 30 ns to pull three plates back up, a drift of
* 14 MHz at ss and 25 C (band 10). With these the ring is within 0.1 MHz of its frequency by 12 ns.
Nbi8p bb3b band3 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 8 units
Nbi8n bb3b band3 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nbi9p bb4b band4 vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nbi9n bb4b band4 vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nbi10p bb5b band5 vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nbi10n bb5b band5 vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nbi11p bb6b band6 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ 64 units
Nbi11n bb6b band6 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}

* band cells on every ring node
Cb1t1 n1 p1t1 {4.9f*cap_scale} $ unit step, 1.4% near 6 GHz
Nb1t1 p1t1 bt1 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins a unit keep the on resistance small against the stage delay
Rb1t1 p1t1 bt1b {240k*res_scale} $ holds an off plate at vdd so the swing never turns its switch on, 1 ns with every cell
Cb1t2 n1 p1t2 {4.9f*cap_scale}
Nb1t2 p1t2 bt2 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb1t2 p1t2 bt2b {240k*res_scale}
Cb1t3 n1 p1t3 {4.9f*cap_scale}
Nb1t3 p1t3 bt3 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb1t3 p1t3 bt3b {240k*res_scale}
Cb1t4 n1 p1t4 {4.9f*cap_scale}
Nb1t4 p1t4 band2 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb1t4 p1t4 bt4b {240k*res_scale}
Cb1t5 n1 p1t5 {4.9f*cap_scale}
Nb1t5 p1t5 bt5 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb1t5 p1t5 bt5b {240k*res_scale}
Cb1t6 n1 p1t6 {4.9f*cap_scale}
Nb1t6 p1t6 bt6 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb1t6 p1t6 bt6b {240k*res_scale}
Cb1t7 n1 p1t7 {4.9f*cap_scale}
Nb1t7 p1t7 bt7 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb1t7 p1t7 bt7b {240k*res_scale}
* a binary cell is its weight in unit cells, so its plate carries that many units' wire; each
* plate is then trimmed so that a carry steps as one unit (within 1.2% at tt, ss and ff, against
* 30 to 70% larger with one unit's wire), since the larger switch has fewer diffusion ends a fin
Cb1b3 n1 p1b3 {38.9f*cap_scale} $ 8 units less 0.8%
Nb1b3 p1b3 band3 vss vss nmos_slvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)}
Rb1b3 p1b3 bb3b {30k*res_scale}
Cb1b4 n1 p1b4 {77.7f*cap_scale} $ 16 units less 0.9%
Nb1b4 p1b4 band4 vss vss nmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Rb1b4 p1b4 bb4b {15k*res_scale}
Cb1b5 n1 p1b5 {155.3f*cap_scale} $ 32 units less 1.0%
Nb1b5 p1b5 band5 vss vss nmos_slvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Rb1b5 p1b5 bb5b {7.5k*res_scale}
Cb1b6 n1 p1b6 {310.5f*cap_scale} $ 64 units less 1.0%
Nb1b6 p1b6 band6 vss vss nmos_slvt l=20n nfin=384 asej={jarea(384)} adej={jarea(384)} psej={jperim(384)} pdej={jperim(384)}
Rb1b6 p1b6 bb6b {3.75k*res_scale}
Cb2t1 n2 p2t1 {4.9f*cap_scale}
Nb2t1 p2t1 bt1 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb2t1 p2t1 bt1b {240k*res_scale}
Cb2t2 n2 p2t2 {4.9f*cap_scale}
Nb2t2 p2t2 bt2 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb2t2 p2t2 bt2b {240k*res_scale}
Cb2t3 n2 p2t3 {4.9f*cap_scale}
Nb2t3 p2t3 bt3 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb2t3 p2t3 bt3b {240k*res_scale}
Cb2t4 n2 p2t4 {4.9f*cap_scale}
Nb2t4 p2t4 band2 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb2t4 p2t4 bt4b {240k*res_scale}
Cb2t5 n2 p2t5 {4.9f*cap_scale}
Nb2t5 p2t5 bt5 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb2t5 p2t5 bt5b {240k*res_scale}
Cb2t6 n2 p2t6 {4.9f*cap_scale}
Nb2t6 p2t6 bt6 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb2t6 p2t6 bt6b {240k*res_scale}
Cb2t7 n2 p2t7 {4.9f*cap_scale}
Nb2t7 p2t7 bt7 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb2t7 p2t7 bt7b {240k*res_scale}
Cb2b3 n2 p2b3 {38.9f*cap_scale}
Nb2b3 p2b3 band3 vss vss nmos_slvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)}
Rb2b3 p2b3 bb3b {30k*res_scale}
Cb2b4 n2 p2b4 {77.7f*cap_scale}
Nb2b4 p2b4 band4 vss vss nmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Rb2b4 p2b4 bb4b {15k*res_scale}
Cb2b5 n2 p2b5 {155.3f*cap_scale}
Nb2b5 p2b5 band5 vss vss nmos_slvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Rb2b5 p2b5 bb5b {7.5k*res_scale}
Cb2b6 n2 p2b6 {310.5f*cap_scale}
Nb2b6 p2b6 band6 vss vss nmos_slvt l=20n nfin=384 asej={jarea(384)} adej={jarea(384)} psej={jperim(384)} pdej={jperim(384)}
Rb2b6 p2b6 bb6b {3.75k*res_scale}
Cb3t1 out p3t1 {4.9f*cap_scale}
Nb3t1 p3t1 bt1 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb3t1 p3t1 bt1b {240k*res_scale}
Cb3t2 out p3t2 {4.9f*cap_scale}
Nb3t2 p3t2 bt2 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb3t2 p3t2 bt2b {240k*res_scale}
Cb3t3 out p3t3 {4.9f*cap_scale}
Nb3t3 p3t3 bt3 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb3t3 p3t3 bt3b {240k*res_scale}
Cb3t4 out p3t4 {4.9f*cap_scale}
Nb3t4 p3t4 band2 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb3t4 p3t4 bt4b {240k*res_scale}
Cb3t5 out p3t5 {4.9f*cap_scale}
Nb3t5 p3t5 bt5 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb3t5 p3t5 bt5b {240k*res_scale}
Cb3t6 out p3t6 {4.9f*cap_scale}
Nb3t6 p3t6 bt6 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb3t6 p3t6 bt6b {240k*res_scale}
Cb3t7 out p3t7 {4.9f*cap_scale}
Nb3t7 p3t7 bt7 vss vss nmos_slvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Rb3t7 p3t7 bt7b {240k*res_scale}
Cb3b3 out p3b3 {38.9f*cap_scale}
Nb3b3 p3b3 band3 vss vss nmos_slvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)}
Rb3b3 p3b3 bb3b {30k*res_scale}
Cb3b4 out p3b4 {77.7f*cap_scale}
Nb3b4 p3b4 band4 vss vss nmos_slvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Rb3b4 p3b4 bb4b {15k*res_scale}
Cb3b5 out p3b5 {155.3f*cap_scale}
Nb3b5 p3b5 band5 vss vss nmos_slvt l=20n nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Rb3b5 p3b5 bb5b {7.5k*res_scale}
Cb3b6 out p3b6 {310.5f*cap_scale}
Nb3b6 p3b6 band6 vss vss nmos_slvt l=20n nfin=384 asej={jarea(384)} adej={jarea(384)} psej={jperim(384)} pdej={jperim(384)}
Rb3b6 p3b6 bb6b {3.75k*res_scale}

* fine decode
* the cell gates read complements, so one stage gives each cell's term (ftN high
* once the code reaches cell N) and one inverter then drives its varactor line
Nfh1pa fh1_m fine7 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ decode is static and only drives gates, so 2 fins
Nfh1pb fh1b fine8 fh1_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh1na fh1b fine7 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh1nb fh1b fine8 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh1ip fh1 fh1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh1in fh1 fh1b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh2p fh2b fine8 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh2n fh2b fine8 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh3pa fh3b fine7 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh3pb fh3b fine8 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh3na fh3b fine7 fh3_m vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh3nb fh3_m fine8 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh3ip fh3 fh3b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfh3in fh3 fh3b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfl1pa fl1_m fine5 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfl1pb fl1b fine6 fl1_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfl1na fl1b fine5 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfl1nb fl1b fine6 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfl2p fl2b fine6 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfl2n fl2b fine6 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfl3pa fl3b fine5 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfl3pb fl3b fine6 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfl3na fl3b fine5 fl3_m vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfl3nb fl3_m fine6 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* cells 1 to 3
Nft1pa ft1 fh1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft1pb ft1 fl1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft1na ft1 fh1b ft1_m vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft1nb ft1_m fl1b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft2pa ft2 fh1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft2pb ft2 fl2b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft2na ft2 fh1b ft2_m vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft2nb ft2_m fl2b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft3pa ft3 fh1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft3pb ft3 fl3b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft3na ft3 fh1b ft3_m vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft3nb ft3_m fl3b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* cells 5 to 7
Nft5pa ft5_m fh1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft5pb ft5 fl1b ft5_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft5pc ft5 fh2b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft5nc ft5 fh2b ft5_k vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft5na ft5_k fh1b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft5nb ft5_k fl1b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft6pa ft6_m fh1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft6pb ft6 fl2b ft6_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft6pc ft6 fh2b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft6nc ft6 fh2b ft6_k vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft6na ft6_k fh1b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft6nb ft6_k fl2b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft7pa ft7_m fh1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft7pb ft7 fl3b ft7_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft7pc ft7 fh2b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft7nc ft7 fh2b ft7_k vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft7na ft7_k fh1b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft7nb ft7_k fl3b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* cells 9 to 11
Nft9pa ft9_m fh2b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft9pb ft9 fl1b ft9_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft9pc ft9 fh3b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft9nc ft9 fh3b ft9_k vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft9na ft9_k fh2b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft9nb ft9_k fl1b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft10pa ft10_m fh2b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft10pb ft10 fl2b ft10_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft10pc ft10 fh3b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft10nc ft10 fh3b ft10_k vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft10na ft10_k fh2b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft10nb ft10_k fl2b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft11pa ft11_m fh2b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft11pb ft11 fl3b ft11_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft11pc ft11 fh3b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft11nc ft11 fh3b ft11_k vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft11na ft11_k fh2b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft11nb ft11_k fl3b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* cells 13 to 15
Nft13pa ft13_m fh3b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft13pb ft13 fl1b ft13_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft13na ft13 fh3b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft13nb ft13 fl1b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft14pa ft14_m fh3b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft14pb ft14 fl2b ft14_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft14na ft14 fh3b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft14nb ft14 fl2b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft15pa ft15_m fh3b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft15pb ft15 fl3b ft15_m vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft15na ft15 fh3b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nft15nb ft15 fl3b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* varactor line drivers
* every line has one inverter of one fin for every 4 varactor fins. The varactor charge
* then moves every line by the same fraction, so the weights keep their binary ratios.
* Drivers twice as large gave only 3% more fine range at tt.
Nfc1p fc1b ft1 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ 128 varactor fins
Nfc1n fc1b ft1 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc2p fc2b ft2 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc2n fc2b ft2 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc3p fc3b ft3 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc3n fc3b ft3 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc4p fc4b fh1 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc4n fc4b fh1 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc5p fc5b ft5 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc5n fc5b ft5 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc6p fc6b ft6 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc6n fc6b ft6 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc7p fc7b ft7 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc7n fc7b ft7 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc8p fc8b fine8 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc8n fc8b fine8 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc9p fc9b ft9 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc9n fc9b ft9 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc10p fc10b ft10 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc10n fc10b ft10 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc11p fc11b ft11 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc11n fc11b ft11 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc12p fc12b fh3 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc12n fc12b fh3 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc13p fc13b ft13 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc13n fc13b ft13 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc14p fc14b ft14 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc14n fc14b ft14 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc15p fc15b ft15 vdd vdd pmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfc15n fc15b ft15 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nfb0p fb0b fine0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 4 varactor fins
Nfb0n fb0b fine0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfb1p fb1b fine1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfb1n fb1b fine1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfb2p fb2b fine2 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nfb2n fb2b fine2 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nfb3p fb3b fine3 vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nfb3n fb3b fine3 vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nfb4p fb4b fine4 vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nfb4n fb4b fine4 vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}

* varactors on n2
* body joins source and drain on the code line. The model gives the same capacitance
* with the body at vdd, but the operating point then fails on a singular internal drain node.
Nv1 fc1b n2 fc1b fc1b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)} $ 32 units of 4 fins, a unit near 0.65 MHz at 6 GHz at tt
Nv2 fc2b n2 fc2b fc2b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv3 fc3b n2 fc3b fc3b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv4 fc4b n2 fc4b fc4b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv5 fc5b n2 fc5b fc5b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv6 fc6b n2 fc6b fc6b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv7 fc7b n2 fc7b fc7b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv8 fc8b n2 fc8b fc8b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv9 fc9b n2 fc9b fc9b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv10 fc10b n2 fc10b fc10b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv11 fc11b n2 fc11b fc11b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv12 fc12b n2 fc12b fc12b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv13 fc13b n2 fc13b fc13b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv14 fc14b n2 fc14b fc14b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nv15 fc15b n2 fc15b fc15b pmos_slvt l=20n nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nvb0 fb0b n2 fb0b fb0b pmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nvb1 fb1b n2 fb1b fb1b pmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nvb2 fb2b n2 fb2b fb2b pmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nvb3 fb3b n2 fb3b fb3b pmos_slvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nvb4 fb4b n2 fb4b fb4b pmos_slvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}

* wire loads
Cw1 sn1a vss {0.15f*wire_scale*cap_scale}
Cw2 sn1b vss {0.15f*wire_scale*cap_scale}
Cw3 sp1 vss {0.15f*wire_scale*cap_scale}
Cw4 sn2a vss {0.15f*wire_scale*cap_scale}
Cw5 sn2b vss {0.15f*wire_scale*cap_scale}
Cw6 sp2 vss {0.15f*wire_scale*cap_scale}
Cw7 sn3a vss {0.15f*wire_scale*cap_scale}
Cw8 sn3b vss {0.15f*wire_scale*cap_scale}
Cw9 sp3 vss {0.15f*wire_scale*cap_scale}
Cw10 n1 vss {0.15f*wire_scale*cap_scale}
Cw11 n2 vss {0.15f*wire_scale*cap_scale}
Cw12 bd1_m1 vss {0.15f*wire_scale*cap_scale}
Cw13 bd1_m2 vss {0.15f*wire_scale*cap_scale}
Cw14 bd2_m vss {0.15f*wire_scale*cap_scale}
Cw15 bd3_m vss {0.15f*wire_scale*cap_scale}
Cw16 bd3_k vss {0.15f*wire_scale*cap_scale}
Cw17 bd5_m vss {0.15f*wire_scale*cap_scale}
Cw18 bd5_k vss {0.15f*wire_scale*cap_scale}
Cw19 bd6_m vss {0.15f*wire_scale*cap_scale}
Cw20 bd7_m1 vss {0.15f*wire_scale*cap_scale}
Cw21 bd7_m2 vss {0.15f*wire_scale*cap_scale}
Cw22 bt1b vss {0.15f*wire_scale*cap_scale}
Cw23 bt1 vss {0.15f*wire_scale*cap_scale}
Cw24 bt2b vss {0.15f*wire_scale*cap_scale}
Cw25 bt2 vss {0.15f*wire_scale*cap_scale}
Cw26 bt3b vss {0.15f*wire_scale*cap_scale}
Cw27 bt3 vss {0.15f*wire_scale*cap_scale}
Cw28 bt4b vss {0.15f*wire_scale*cap_scale}
Cw29 bt5b vss {0.15f*wire_scale*cap_scale}
Cw30 bt5 vss {0.15f*wire_scale*cap_scale}
Cw31 bt6b vss {0.15f*wire_scale*cap_scale}
Cw32 bt6 vss {0.15f*wire_scale*cap_scale}
Cw33 bt7b vss {0.15f*wire_scale*cap_scale}
Cw34 bt7 vss {0.15f*wire_scale*cap_scale}
Cw35 bb3b vss {0.15f*wire_scale*cap_scale}
Cw36 bb4b vss {0.15f*wire_scale*cap_scale}
Cw37 bb5b vss {0.15f*wire_scale*cap_scale}
Cw38 bb6b vss {0.15f*wire_scale*cap_scale}
Cw39 p1t1 vss {0.15f*wire_scale*cap_scale}
Cw40 p1t2 vss {0.15f*wire_scale*cap_scale}
Cw41 p1t3 vss {0.15f*wire_scale*cap_scale}
Cw42 p1t4 vss {0.15f*wire_scale*cap_scale}
Cw43 p1t5 vss {0.15f*wire_scale*cap_scale}
Cw44 p1t6 vss {0.15f*wire_scale*cap_scale}
Cw45 p1t7 vss {0.15f*wire_scale*cap_scale}
Cw46 p1b3 vss {8*0.15f*wire_scale*cap_scale}
Cw47 p1b4 vss {16*0.15f*wire_scale*cap_scale}
Cw48 p1b5 vss {32*0.15f*wire_scale*cap_scale}
Cw49 p1b6 vss {64*0.15f*wire_scale*cap_scale}
Cw50 p2t1 vss {0.15f*wire_scale*cap_scale}
Cw51 p2t2 vss {0.15f*wire_scale*cap_scale}
Cw52 p2t3 vss {0.15f*wire_scale*cap_scale}
Cw53 p2t4 vss {0.15f*wire_scale*cap_scale}
Cw54 p2t5 vss {0.15f*wire_scale*cap_scale}
Cw55 p2t6 vss {0.15f*wire_scale*cap_scale}
Cw56 p2t7 vss {0.15f*wire_scale*cap_scale}
Cw57 p2b3 vss {8*0.15f*wire_scale*cap_scale}
Cw58 p2b4 vss {16*0.15f*wire_scale*cap_scale}
Cw59 p2b5 vss {32*0.15f*wire_scale*cap_scale}
Cw60 p2b6 vss {64*0.15f*wire_scale*cap_scale}
Cw61 p3t1 vss {0.15f*wire_scale*cap_scale}
Cw62 p3t2 vss {0.15f*wire_scale*cap_scale}
Cw63 p3t3 vss {0.15f*wire_scale*cap_scale}
Cw64 p3t4 vss {0.15f*wire_scale*cap_scale}
Cw65 p3t5 vss {0.15f*wire_scale*cap_scale}
Cw66 p3t6 vss {0.15f*wire_scale*cap_scale}
Cw67 p3t7 vss {0.15f*wire_scale*cap_scale}
Cw68 p3b3 vss {8*0.15f*wire_scale*cap_scale}
Cw69 p3b4 vss {16*0.15f*wire_scale*cap_scale}
Cw70 p3b5 vss {32*0.15f*wire_scale*cap_scale}
Cw71 p3b6 vss {64*0.15f*wire_scale*cap_scale}
Cw72 fh1_m vss {0.15f*wire_scale*cap_scale}
Cw73 fh1b vss {0.15f*wire_scale*cap_scale}
Cw74 fh1 vss {0.15f*wire_scale*cap_scale}
Cw75 fh2b vss {0.15f*wire_scale*cap_scale}
Cw76 fh3b vss {0.15f*wire_scale*cap_scale}
Cw77 fh3_m vss {0.15f*wire_scale*cap_scale}
Cw78 fh3 vss {0.15f*wire_scale*cap_scale}
Cw79 fl1_m vss {0.15f*wire_scale*cap_scale}
Cw80 fl1b vss {0.15f*wire_scale*cap_scale}
Cw81 fl2b vss {0.15f*wire_scale*cap_scale}
Cw82 fl3b vss {0.15f*wire_scale*cap_scale}
Cw83 fl3_m vss {0.15f*wire_scale*cap_scale}
Cw84 ft1 vss {0.15f*wire_scale*cap_scale}
Cw85 ft1_m vss {0.15f*wire_scale*cap_scale}
Cw86 ft2 vss {0.15f*wire_scale*cap_scale}
Cw87 ft2_m vss {0.15f*wire_scale*cap_scale}
Cw88 ft3 vss {0.15f*wire_scale*cap_scale}
Cw89 ft3_m vss {0.15f*wire_scale*cap_scale}
Cw90 ft5_m vss {0.15f*wire_scale*cap_scale}
Cw91 ft5 vss {0.15f*wire_scale*cap_scale}
Cw92 ft5_k vss {0.15f*wire_scale*cap_scale}
Cw93 ft6_m vss {0.15f*wire_scale*cap_scale}
Cw94 ft6 vss {0.15f*wire_scale*cap_scale}
Cw95 ft6_k vss {0.15f*wire_scale*cap_scale}
Cw96 ft7_m vss {0.15f*wire_scale*cap_scale}
Cw97 ft7 vss {0.15f*wire_scale*cap_scale}
Cw98 ft7_k vss {0.15f*wire_scale*cap_scale}
Cw99 ft9_m vss {0.15f*wire_scale*cap_scale}
Cw100 ft9 vss {0.15f*wire_scale*cap_scale}
Cw101 ft9_k vss {0.15f*wire_scale*cap_scale}
Cw102 ft10_m vss {0.15f*wire_scale*cap_scale}
Cw103 ft10 vss {0.15f*wire_scale*cap_scale}
Cw104 ft10_k vss {0.15f*wire_scale*cap_scale}
Cw105 ft11_m vss {0.15f*wire_scale*cap_scale}
Cw106 ft11 vss {0.15f*wire_scale*cap_scale}
Cw107 ft11_k vss {0.15f*wire_scale*cap_scale}
Cw108 ft13_m vss {0.15f*wire_scale*cap_scale}
Cw109 ft13 vss {0.15f*wire_scale*cap_scale}
Cw110 ft14_m vss {0.15f*wire_scale*cap_scale}
Cw111 ft14 vss {0.15f*wire_scale*cap_scale}
Cw112 ft15_m vss {0.15f*wire_scale*cap_scale}
Cw113 ft15 vss {0.15f*wire_scale*cap_scale}
Cw114 fc1b vss {0.15f*wire_scale*cap_scale}
Cw115 fc2b vss {0.15f*wire_scale*cap_scale}
Cw116 fc3b vss {0.15f*wire_scale*cap_scale}
Cw117 fc4b vss {0.15f*wire_scale*cap_scale}
Cw118 fc5b vss {0.15f*wire_scale*cap_scale}
Cw119 fc6b vss {0.15f*wire_scale*cap_scale}
Cw120 fc7b vss {0.15f*wire_scale*cap_scale}
Cw121 fc8b vss {0.15f*wire_scale*cap_scale}
Cw122 fc9b vss {0.15f*wire_scale*cap_scale}
Cw123 fc10b vss {0.15f*wire_scale*cap_scale}
Cw124 fc11b vss {0.15f*wire_scale*cap_scale}
Cw125 fc12b vss {0.15f*wire_scale*cap_scale}
Cw126 fc13b vss {0.15f*wire_scale*cap_scale}
Cw127 fc14b vss {0.15f*wire_scale*cap_scale}
Cw128 fc15b vss {0.15f*wire_scale*cap_scale}
Cw129 fb0b vss {0.15f*wire_scale*cap_scale}
Cw130 fb1b vss {0.15f*wire_scale*cap_scale}
Cw131 fb2b vss {0.15f*wire_scale*cap_scale}
Cw132 fb3b vss {0.15f*wire_scale*cap_scale}
Cw133 fb4b vss {0.15f*wire_scale*cap_scale}
.ends dco
