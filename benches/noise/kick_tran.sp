* dco at band {band} and fine {fine} with charge kicks on its ring nodes
.include {header}
.include {netlist}
.include {probe}
.include {kit}

* supplies
Vdco vdd_dco 0 PWL(0 0 500p {{vdd}})
Vaux vdd 0 PWL(0 0 500p {{vdd}})

* enable
Ven en_src 0 0
Ren en_src en_in {{1k*res_scale}}
Cwenin en_in 0 {{1f*cap_scale}}
Xen 0 vdd en_in en INVx1_ASAP7_75t_R
Cwen en 0 {{1f*cap_scale}}

* code drivers
{codes}

Xdco {ports} dco_probe

* c2d as the next stage
Cwout out 0 {{1f*cap_scale}}
Xc2d vdd 0 out ckp ckn c2d
Cckp ckp 0 {{2f*cap_scale}}
Cckn ckn 0 {{2f*cap_scale}}

* kicks, every run with the same breakpoints so that the time steps match where no charge is given
{kicks}

.option method=trap reltol=2e-4
.tran {step:.6g} {stop:.6g} 0 {step:.6g}

.control
pre_osdi {osdi}
set num_threads=1
set filetype=binary
run
write {raw} {saved}
quit
.endc
.end
