* Behavioural oscillator and dividers for the settling run of the lock bench's
* two-run form. The ports equal those of pll_top; the phase detector, the kit
* buffers that drive it and the wire loads stay as in the transistor top.
*
* The oscillator is its phase, in cycles: theta = f_nominal * time + dev, where
* the capacitor Cdev integrates f(code) - f_nominal, so dev keeps its own small
* size and the tolerances act on it, not on the thousands of whole cycles.
* The period is piecewise linear in the fine code through the points that the
* lock bench measured at the corner (the deck defines dco_period(code) with
* .func), the same law as the loop model's tuning at the lock band. The code
* is read from the fine ports at half the supply.
*
* The dividers are exact: fdiv rises each time theta passes a multiple of 24
* (cml_div by 2, then tspc_div by 12) and fcnt each time it passes a multiple
* of 4. Their constant delays set no loop figure, because the bench places the
* start on this deck's own divider edge. Each edge is a tanh of a sine of
* about 30 ps, then two kit inverters, so the detector sees kit edges.

.subckt dco_dividers_behavioural vdd vss fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ fcnt fdiv f_nominal=6e9
* fine code from the port levels, 10 mV wide at half the supply
Bcode code vss V = 0.5 * (
+   (1 + tanh((v(fine0) - {vdd/2}) / 0.01)) + 2 * (1 + tanh((v(fine1) - {vdd/2}) / 0.01))
+ + 4 * (1 + tanh((v(fine2) - {vdd/2}) / 0.01)) + 8 * (1 + tanh((v(fine3) - {vdd/2}) / 0.01))
+ + 16 * (1 + tanh((v(fine4) - {vdd/2}) / 0.01)) + 32 * (1 + tanh((v(fine5) - {vdd/2}) / 0.01))
+ + 64 * (1 + tanh((v(fine6) - {vdd/2}) / 0.01)) + 128 * (1 + tanh((v(fine7) - {vdd/2}) / 0.01))
+ + 256 * (1 + tanh((v(fine8) - {vdd/2}) / 0.01)))
* phase deviation in cycles: 1 nF charged by 1 nA for each hertz off f_nominal
Bdev vss dev I = 1e-9 * (1 / dco_period(v(code)) - {f_nominal})
Cdev dev vss 1n
* divider outputs before their kit buffers
Bfdiv fdiv_src vss V = {vdd/2} * (1 + tanh(40 * sin(6.283185307179586 * ({f_nominal} * time + v(dev)) / 24)))
Bfcnt fcnt_src vss V = {vdd/2} * (1 + tanh(7 * sin(6.283185307179586 * ({f_nominal} * time + v(dev)) / 4)))
Xfdiv1 vss vdd fdiv_src fdiv_b INVx2_ASAP7_75t_R
Xfdiv2 vss vdd fdiv_b fdiv INVx2_ASAP7_75t_R
Xfcnt1 vss vdd fcnt_src fcnt_b INVx1_ASAP7_75t_R
Xfcnt2 vss vdd fcnt_b fcnt INVx1_ASAP7_75t_R
.ends

.subckt pll_top_behavioural vdd vss en band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 trim0 trim1 trim2 trim3
+ rstb ref early fcnt fdiv lane0p lane0n lane1p lane1n lane2p lane2n lane3p lane3n
Xosc vdd vss fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fcnt fdiv dco_dividers_behavioural
Xbbpd vdd vss ref fdiv early bbpd
* wires between blocks, as in pll_top
Cw_fcnt fcnt vss {1f*wire_scale*cap_scale}
Cw_fdiv fdiv vss {1f*wire_scale*cap_scale}
Cw_ref ref vss {1f*wire_scale*cap_scale}
Cw_early early vss {1f*wire_scale*cap_scale}
Cw_en en vss {1f*wire_scale*cap_scale}
Cw_rstb rstb vss {1f*wire_scale*cap_scale}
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
* the lanes are not driven here; 1 Mohm gives each node a DC path
Rl_lane0p lane0p vss 1meg
Rl_lane0n lane0n vss 1meg
Rl_lane1p lane1p vss 1meg
Rl_lane1n lane1n vss 1meg
Rl_lane2p lane2p vss 1meg
Rl_lane2n lane2n vss 1meg
Rl_lane3p lane3p vss 1meg
Rl_lane3n lane3n vss 1meg
.ends
