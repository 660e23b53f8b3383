* i and ib loads, tspc_div and two lane buffers
Vrst rstbb 0 0
Xrst 0 vdd rstbb rstb INVx1_ASAP7_75t_R
Xtspc vdd 0 rstb ip in fcnt fdiv tspc_div
Cwfcnt fcnt 0 {1f*cap_scale}
Cwfdiv fdiv 0 {1f*cap_scale}
Xbuf0 vdd 0 vbn ip in l0p l0n cml_buf
Xbuf2 vdd 0 vbn in ip l2p l2n cml_buf

* q and qb loads, two lane buffers
Xbuf1 vdd 0 vbn qp qn l1p l1n cml_buf
Xbuf3 vdd 0 vbn qn qp l3p l3n cml_buf

* lane route and lane input on each buffer output
Cl0p l0p 0 {9f*cap_scale}
Cl0n l0n 0 {9f*cap_scale}
Cl1p l1p 0 {9f*cap_scale}
Cl1n l1n 0 {9f*cap_scale}
Cl2p l2p 0 {9f*cap_scale}
Cl2n l2n 0 {9f*cap_scale}
Cl3p l3p 0 {9f*cap_scale}
Cl3n l3n 0 {9f*cap_scale}
