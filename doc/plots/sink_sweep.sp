* sink_sweep: isnk0 to isnk7 over their output voltage, for the datasheet plot
* ------------------------------------------------------------------------------
* sink_sweep.sp   Sink current from 0 to 1.6 V in 10 mV steps
* ------------------------------------------------------------------------------
* The comp bench prints only each sink's current at 0.9 V and its worst
* deviation, so this deck repeats its circuit and writes the whole sweep. The
* sweep starts at 0 V to show the knee below the specified range.
.include ../../cells/granite_bias.spice
.include ../../benches/loads.spice

* steady supply, pd low
vsupply supply 0 {vdd}
rsupply supply vdd 10
vpd     pd 0 0
.include ../../benches/trim_pins.spice

xdut vdd 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5
+ isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 granite_bias

* sinks held by one swept source, each through its own meter
vsink sink 0 0.9
vm0 sink isnk0 0
vm1 sink isnk1 0
vm2 sink isnk2 0
vm3 sink isnk3 0
vm4 sink isnk4 0
vm5 sink isnk5 0
vm6 sink isnk6 0
vm7 sink isnk7 0
xl_isrc0 isrc0 source_load
xl_isrc1 isrc1 source_load
xl_isrc2 isrc2 source_load
xl_isrc3 isrc3 source_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsink 0 1.6 0.01

let sink_v = v(sink)
let isnk0 = i(vm0)
let isnk1 = i(vm1)
let isnk2 = i(vm2)
let isnk3 = i(vm3)
let isnk4 = i(vm4)
let isnk5 = i(vm5)
let isnk6 = i(vm6)
let isnk7 = i(vm7)
wrdata sweep.txt sink_v isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7

* isnk0 at 0.9 V, which must conduct
meas dc isnk0_mid find i(vm0) at=0.9 >> meas.log
if isnk0_mid < 0.5e-6
  echo "isnk0 is dead at 0.9 V: no sweep"
  quit 1
end
let isnk0_mid_ua = isnk0_mid * 1e6
echo "isnk0_mid_ua = $&isnk0_mid_ua"
.endc
.end
