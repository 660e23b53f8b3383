* lane phases of pll_top with the loop open, one mismatch seed
.include hdr.sp
.include cells.sp
.include kit.sp
.include top.sp
.include codes.sp
.include run.sp

* supply and enable
* the powered operating point fails on the kit cards, so the supply ramps
* from 0 V with the enable held, and the ring and the bias start with it
Vdd vdd 0 pwl 0 0 100p {vdd}
Ven en_in 0 0
Xen 0 vdd en_in en INVx1_ASAP7_75t_R

* divider reset, released early so that tspc_div runs as in the loop
Vrstb rstb_in 0 pwl 0 {vdd} 200p {vdd} 220p 0
Xrstb 0 vdd rstb_in rstb INVx1_ASAP7_75t_R

* 250 MHz reference with 20 ps edges through a source resistance
Vref ref_src 0 pulse 0 {vdd} 1.5n 20p 20p 1.98n 4n
Rref ref_src ref_in {100*res_scale}
Xref1 0 vdd ref_in ref_b INVx2_ASAP7_75t_R
Xref2 0 vdd ref_b ref INVx2_ASAP7_75t_R

* logic input on the detector output
Xearly_load 0 vdd early early_b INVx1_ASAP7_75t_R

Xtop vdd 0 en band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 trim0 trim1 trim2 trim3
+ rstb ref early fcnt fdiv lane0p lane0n lane1p lane1n lane2p lane2n lane3p lane3n pll_top

.option method=trap reltol=2e-4
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
set filetype=binary
save v(lane0p) v(lane0n) v(lane1p) v(lane1n) v(lane2p) v(lane2n) v(lane3p) v(lane3n) v(xtop.ckp) v(xtop.ckn)
run
write phases.raw v(lane0p) v(lane0n) v(lane1p) v(lane1n) v(lane2p) v(lane2n) v(lane3p) v(lane3n) v(xtop.ckp) v(xtop.ckn)
quit
.endc
.end
