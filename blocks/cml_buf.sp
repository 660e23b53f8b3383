.subckt cml_buf vdd vss vbn inp inn outp outn

* loads
Rp vdd outn {1k*res_scale} $ 300 mV swing at 300 uA, about 12 ps into the lane load
Rn vdd outp {1k*res_scale}

* input pair
Nip outn inp tail vss nmos_rvt l=20n nfin=48 $ rvt and wide, so the off side stays off when hot and the tail keeps 0.22 V at ss
Nin outp inn tail vss nmos_rvt l=20n nfin=48

* tail
Ntail tail vbn vss vss nmos_slvt l=20n nfin=24 $ six bias units, 300 uA at tt

* wire loads
Cw1 tail vss {0.15f*wire_scale*cap_scale}
.ends cml_buf
