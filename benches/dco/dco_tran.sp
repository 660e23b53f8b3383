* dco frequency, duty and supply power at one band and fine code
.include @HEADER@
.include @KIT@
.include @BLOCKS@/dco.sp
@LOADINC@

* supplies
* both rails ramp from 0 V, so the operating point is the unpowered circuit. The powered
* one often fails, because the off stacks of the code decoders leave nodes that only
* leakage defines.
Vdco vdd_dco 0 PWL(@SUPPLY@)
Vaux vdd 0 PWL(@SUPPLY@)

* enable, raised once the supply is up so the ring starts from its stopped state
Ven en_src 0 PWL(@ENABLE@)
Ren en_src en_in {1k*res_scale}
Cwenin en_in 0 {1f*cap_scale}
Xen 0 vdd en_in en INVx1_ASAP7_75t_R
Cwen en 0 1f

* code drivers, each input held at the complement of its bit
@CODES@

Xdco vdd_dco 0 en band0 band1 band2 band3 band4 band5 band6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 out dco

* load on out
Cwout out 0 {1f*cap_scale}
@LOAD@

.option method=trap reltol=2e-4
.tran @STEP@ @STOP@ 0 @STEP@

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
run
meas tran tstart when v(out)=@HALF@ rise=@FIRST@ td=@TD@
meas tran tstop when v(out)=@HALF@ rise=@LAST@ td=@TD@
meas tran tfall when v(out)=@HALF@ fall=1 td=$&tstart
meas tran idd avg i(vdco) from=$&tstart to=$&tstop
meas tran vmean avg v(out) from=$&tstart to=$&tstop
meas tran tmrise when v(out)=$&vmean rise=@FIRST@ td=@TD@
meas tran tmfall when v(out)=$&vmean fall=1 td=$&tmrise
meas tran tmnext when v(out)=$&vmean rise=1 td=$&tmfall
meas tran vmax max v(out) from=$&tstart to=$&tstop
meas tran vmin min v(out) from=$&tstart to=$&tstop
echo "result tstart $&tstart"
echo "result tstop $&tstop"
echo "result tfall $&tfall"
echo "result idd $&idd"
echo "result vmean $&vmean"
echo "result tmrise $&tmrise"
echo "result tmfall $&tmfall"
echo "result tmnext $&tmnext"
echo "result vmax $&vmax"
echo "result vmin $&vmin"
quit
.endc
.end
