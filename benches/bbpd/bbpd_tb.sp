* bbpd testbench
.include @HEADER@
.include @KIT@
.include @NETLIST@

* supplies
Vddb vddb 0 {vdd}
Vddd vddd 0 {vdd}

* reference drive
Vref refsrc 0 PULSE({vdd} 0 @REFDELAY@ 20p 20p {2n-20p} 4n)
Rref refsrc refin {500*res_scale}
Xref 0 vddd refin ref INVx2_ASAP7_75t_R
Cref ref 0 {1f*cap_scale}

* divider drive, one pwl edge pair a cycle so the offset can change from cycle to cycle
Vdiv divsrc 0 PWL(@DIVPWL@)
Rdiv divsrc divin {500*res_scale}
Xdiv 0 vddd divin div INVx2_ASAP7_75t_R
Cdiv div 0 {1f*cap_scale}

Xpd vddb 0 ref div early bbpd

* flop input stand-in
Xload 0 vddd early loadout INVx1_ASAP7_75t_R
Cload early 0 {1f*cap_scale}

.option method=trap minbreak=1e-15 reltol=2e-4
.tran 0.1p @STOP@ 0 @MAXSTEP@

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata @OUT@ v(ref) v(div) v(early) i(vddb) v(xpd.dp) v(xpd.dm) v(xpd.op) v(xpd.om) v(xpd.clk)
quit
.endc
.end
