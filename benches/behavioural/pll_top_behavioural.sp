* Behavioural oscillator and dividers for the closed-loop settling run. The
* ports equal those of pll_top, and the phase detector stays transistors.
* bbpd_behavioural stands in for the detector where a run needs no transistors.
* f_lock, fine_lock and hz_per_code come from the oscillator bench at the corner.

.subckt dco_behavioural vdd vss en fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 out
+ f_lock=6e9 fine_lock=256 hz_per_code=0.5e6
Bcode code vss V = u(v(fine0)-vdd/2) + 2*u(v(fine1)-vdd/2) + 4*u(v(fine2)-vdd/2)
+ + 8*u(v(fine3)-vdd/2) + 16*u(v(fine4)-vdd/2) + 32*u(v(fine5)-vdd/2)
+ + 64*u(v(fine6)-vdd/2) + 128*u(v(fine7)-vdd/2) + 256*u(v(fine8)-vdd/2)
Rcode code vss 1meg
Aosc code clock oscillator
.model oscillator d_osc cntl_array=[0 511]
+ freq_array=[{f_lock-fine_lock*hz_per_code} {f_lock+(511-fine_lock)*hz_per_code}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
Aout [clock] [out] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12
.ends

.subckt dividers_behavioural vdd vss rstb ring fcnt fdiv
Ain [ring rstb] [clock reset_n] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
Agate [clock reset_n] gated gate
.model gate d_and rise_delay=1e-12 fall_delay=1e-12
Acount gated count_clock count
.model count d_fdiv div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12
Afeedback gated feedback_clock feedback
.model feedback d_fdiv div_factor=24 high_cycles=12 i_count=0 rise_delay=1e-12 fall_delay=1e-12
Aout [count_clock feedback_clock] [fcnt fdiv] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12
.ends

.subckt bbpd_behavioural vdd vss ref div early
Ain [ref div] [clock data] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
Aff data clock NULL NULL decision NULL flop
.model flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
Aout [decision] [early] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12
.ends

.subckt pll_top_behavioural vdd vss en band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 trim0 trim1 trim2 trim3
+ rstb ref early fcnt fdiv lane0p lane0n lane1p lane1n lane2p lane2n lane3p lane3n
+ f_lock=6e9 fine_lock=256 hz_per_code=0.5e6
Xdco vdd vss en fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 ring dco_behavioural
+ f_lock={f_lock} fine_lock={fine_lock} hz_per_code={hz_per_code}
Xdiv vdd vss rstb ring fcnt fdiv dividers_behavioural
Xbbpd vdd vss ref fdiv early bbpd
Cw_ring ring vss {1f*wire_scale*cap_scale}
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
.ends
