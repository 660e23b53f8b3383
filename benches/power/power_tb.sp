* supply power of every analog block at 6 GHz
.include ${header}
.include ${netlist}
.include ${kit}

* the loop top with one supply for each block instance, made from blocks/pll_top.sp
${top}

* block supplies
${supplies}

* driver supply, enable and divider reset
* the enable follows the supply, so that the ring starts from its stopped state
Vaux vdd 0 pwl 0 0 500p {vdd}
Ven en_in 0 pwl 0 0 500p {vdd} 700p {vdd} 720p 0
Xen 0 vdd en_in en INVx1_ASAP7_75t_R
Vrstb rstb_in 0 pwl 0 0 500p {vdd} ${release} {vdd} ${release_end} 0
Xrstb 0 vdd rstb_in rstb INVx1_ASAP7_75t_R

* codes and trim
${codes}

* reference, 20 ps edges through a source resistor into kit inverters
Vref ref_src 0 pulse 0 {vdd} ${first} 20p 20p ${half} ${period}
Rref ref_src ref_in {100*res_scale}
Xref1 0 vdd ref_in ref_b INVx2_ASAP7_75t_R
Xref2 0 vdd ref_b ref INVx2_ASAP7_75t_R

* logic inputs as loads on early and fcnt
Xearly_load 0 vdd early early_b INVx1_ASAP7_75t_R
Xfcnt_load 0 vdd fcnt fcnt_b INVx1_ASAP7_75t_R

Xtop ${ports} pll_top_split

.option method=trap reltol=2e-4
.control
pre_osdi ${osdi}
set num_threads=1
set filetype=binary
save ${vectors}
tran ${step} ${stop} 0 ${step}
write ${raw} ${vectors}
quit
.endc
.end
