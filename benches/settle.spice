* ------------------------------------------------------------------------------
* settle.spice   Transient and data of the settling benches
* ------------------------------------------------------------------------------

* Gear integration, because the trapezoidal rule rings on the small vdd_su
* current and leaves its average a few nA off.
.options method=gear

* every net of the IP, as ip_nets
.include nets.spice

* event, wake and stop times for the control section
vmark_event mark_event 0 {tevent}
vmark_wake  mark_wake  0 {twake}
vmark_stop  mark_stop  0 {tstop}
.tran {tstop/4000} {tstop} 0 {tstop/2000}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save mark_event mark_wake mark_stop vvdd_meter#branch vsu_meter#branch $ip_nets
+ v.xl_isnk0.vmeter#branch v.xl_isnk1.vmeter#branch v.xl_isnk2.vmeter#branch
+ v.xl_isnk3.vmeter#branch v.xl_isnk4.vmeter#branch v.xl_isnk5.vmeter#branch
+ v.xl_isnk6.vmeter#branch v.xl_isnk7.vmeter#branch v.xl_isrc0.vmeter#branch
+ v.xl_isrc1.vmeter#branch v.xl_isrc2.vmeter#branch v.xl_isrc3.vmeter#branch
run
let tevent = v(mark_event)[0]
let tstop = v(mark_stop)[0]
let tread = tstop - 1e-6

* output currents and start-up current
let isnk0 = i(v.xl_isnk0.vmeter)
let isnk1 = i(v.xl_isnk1.vmeter)
let isnk2 = i(v.xl_isnk2.vmeter)
let isnk3 = i(v.xl_isnk3.vmeter)
let isnk4 = i(v.xl_isnk4.vmeter)
let isnk5 = i(v.xl_isnk5.vmeter)
let isnk6 = i(v.xl_isnk6.vmeter)
let isnk7 = i(v.xl_isnk7.vmeter)
let isrc0 = i(v.xl_isrc0.vmeter)
let isrc1 = i(v.xl_isrc1.vmeter)
let isrc2 = i(v.xl_isrc2.vmeter)
let isrc3 = i(v.xl_isrc3.vmeter)
let ivdd_su = i(vsu_meter)
wrdata settle.txt isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 ivdd_su
let twake = v(mark_wake)[0]
echo "event $&tevent" > event.txt
echo "wake $&twake" >> event.txt

* every net of the IP for the rails and junctions
wrdata rails.txt $ip_nets

* cascode gates at the end
meas tran vcp_v find v(xdut.vcp) at=$&tread >> meas.log
meas tran vcn_v find v(xdut.xdist.vcn) at=$&tread >> meas.log
echo "vcp_v = $&vcp_v"
echo "vcn_v = $&vcn_v"
.endc
