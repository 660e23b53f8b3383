.subckt pll_top vdd vss en band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 trim0 trim1 trim2 trim3
+ rstb ref early fcnt fdiv lane0p lane0n lane1p lane1n lane2p lane2n lane3p lane3n

* reference and oscillator
Xbias vdd vss en vbn bias
Xdco vdd vss en band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ring dco
Xc2d vdd vss ring ckp ckn c2d

* quadrature divider and feedback
Xdiv vdd vss vbn ckp ckn trim0 trim1 trim2 trim3 ip in qp qn cml_div
Xtspc vdd vss rstb ip in fcnt fdiv tspc_div
Xbbpd vdd vss ref fdiv early bbpd

* lane buffers, one pair for each phase
Xlane0 vdd vss vbn ip in lane0p lane0n cml_buf
Xlane1 vdd vss vbn qp qn lane1p lane1n cml_buf
Xlane2 vdd vss vbn in ip lane2p lane2n cml_buf
Xlane3 vdd vss vbn qn qp lane3p lane3n cml_buf

* wires between blocks
Cw_vbn vbn vss {1f*wire_scale*cap_scale}
Cw_ring ring vss {1f*wire_scale*cap_scale}
Cw_ckp ckp vss {1f*wire_scale*cap_scale}
Cw_ckn ckn vss {1f*wire_scale*cap_scale}
Cw_ip ip vss {1f*wire_scale*cap_scale}
Cw_in in vss {1f*wire_scale*cap_scale}
Cw_qp qp vss {1f*wire_scale*cap_scale}
Cw_qn qn vss {1f*wire_scale*cap_scale}
Cw_fcnt fcnt vss {1f*wire_scale*cap_scale}
Cw_fdiv fdiv vss {1f*wire_scale*cap_scale}
Cw_ref ref vss {1f*wire_scale*cap_scale}
Cw_early early vss {1f*wire_scale*cap_scale}
Cw_rstb rstb vss {1f*wire_scale*cap_scale}
Cw_en en vss {1f*wire_scale*cap_scale}
Cw_band0 band0 vss {1f*wire_scale*cap_scale}
Cw_band1 band1 vss {1f*wire_scale*cap_scale}
Cw_band2 band2 vss {1f*wire_scale*cap_scale}
Cw_band3 band3 vss {1f*wire_scale*cap_scale}
Cw_band4 band4 vss {1f*wire_scale*cap_scale}
Cw_band5 band5 vss {1f*wire_scale*cap_scale}
Cw_band6 band6 vss {1f*wire_scale*cap_scale}
Cw_fine0 fine0 vss {1f*wire_scale*cap_scale}
Cw_fine1 fine1 vss {1f*wire_scale*cap_scale}
Cw_fine2 fine2 vss {1f*wire_scale*cap_scale}
Cw_fine3 fine3 vss {1f*wire_scale*cap_scale}
Cw_fine4 fine4 vss {1f*wire_scale*cap_scale}
Cw_fine5 fine5 vss {1f*wire_scale*cap_scale}
Cw_fine6 fine6 vss {1f*wire_scale*cap_scale}
Cw_fine7 fine7 vss {1f*wire_scale*cap_scale}
Cw_fine8 fine8 vss {1f*wire_scale*cap_scale}
Cw_trim0 trim0 vss {1f*wire_scale*cap_scale}
Cw_trim1 trim1 vss {1f*wire_scale*cap_scale}
Cw_trim2 trim2 vss {1f*wire_scale*cap_scale}
Cw_trim3 trim3 vss {1f*wire_scale*cap_scale}

* lane routes and the sampling buffers behind them
Cr_lane0p lane0p vss {5f*wire_scale*cap_scale}
Cr_lane0n lane0n vss {5f*wire_scale*cap_scale}
Cr_lane1p lane1p vss {5f*wire_scale*cap_scale}
Cr_lane1n lane1n vss {5f*wire_scale*cap_scale}
Cr_lane2p lane2p vss {5f*wire_scale*cap_scale}
Cr_lane2n lane2n vss {5f*wire_scale*cap_scale}
Cr_lane3p lane3p vss {5f*wire_scale*cap_scale}
Cr_lane3n lane3n vss {5f*wire_scale*cap_scale}
Cl_lane0p lane0p vss {4f*cap_scale}
Cl_lane0n lane0n vss {4f*cap_scale}
Cl_lane1p lane1p vss {4f*cap_scale}
Cl_lane1n lane1n vss {4f*cap_scale}
Cl_lane2p lane2p vss {4f*cap_scale}
Cl_lane2n lane2n vss {4f*cap_scale}
Cl_lane3p lane3p vss {4f*cap_scale}
Cl_lane3n lane3n vss {4f*cap_scale}
.ends
