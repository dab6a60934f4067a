* comp: sink compliance from 0.4 to 1.4 V
* ------------------------------------------------------------------------------
* comp.sp   Each sink swept against its current at 0.9 V
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include loads.spice

* steady supply, pd low
vsupply supply 0 {vdd}
rsupply supply vdd 10
vpd     pd 0 0
.include trim_pins.spice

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
dc vsink 0.4 1.4 0.02

* every sink must conduct at 0.9 V, or the sweep found a dead point
let worst = 0
meas dc mid0 find i(vm0) at=0.9 >> meas.log
let deviation = vecmax(abs(i(vm0) - mid0)) / mid0 * 100
echo "isnk0: $&mid0 A at 0.9 V, worst $&deviation %"
if mid0 < 0.5e-6
  echo "isnk0 is dead at 0.9 V: no compliance figure"
  quit 1
end
if deviation > worst
  let worst = deviation
end
meas dc mid1 find i(vm1) at=0.9 >> meas.log
let deviation = vecmax(abs(i(vm1) - mid1)) / mid1 * 100
echo "isnk1: $&mid1 A at 0.9 V, worst $&deviation %"
if mid1 < 0.5e-6
  echo "isnk1 is dead at 0.9 V: no compliance figure"
  quit 1
end
if deviation > worst
  let worst = deviation
end
meas dc mid2 find i(vm2) at=0.9 >> meas.log
let deviation = vecmax(abs(i(vm2) - mid2)) / mid2 * 100
echo "isnk2: $&mid2 A at 0.9 V, worst $&deviation %"
if mid2 < 0.5e-6
  echo "isnk2 is dead at 0.9 V: no compliance figure"
  quit 1
end
if deviation > worst
  let worst = deviation
end
meas dc mid3 find i(vm3) at=0.9 >> meas.log
let deviation = vecmax(abs(i(vm3) - mid3)) / mid3 * 100
echo "isnk3: $&mid3 A at 0.9 V, worst $&deviation %"
if mid3 < 0.5e-6
  echo "isnk3 is dead at 0.9 V: no compliance figure"
  quit 1
end
if deviation > worst
  let worst = deviation
end
meas dc mid4 find i(vm4) at=0.9 >> meas.log
let deviation = vecmax(abs(i(vm4) - mid4)) / mid4 * 100
echo "isnk4: $&mid4 A at 0.9 V, worst $&deviation %"
if mid4 < 0.5e-6
  echo "isnk4 is dead at 0.9 V: no compliance figure"
  quit 1
end
if deviation > worst
  let worst = deviation
end
meas dc mid5 find i(vm5) at=0.9 >> meas.log
let deviation = vecmax(abs(i(vm5) - mid5)) / mid5 * 100
echo "isnk5: $&mid5 A at 0.9 V, worst $&deviation %"
if mid5 < 0.5e-6
  echo "isnk5 is dead at 0.9 V: no compliance figure"
  quit 1
end
if deviation > worst
  let worst = deviation
end
meas dc mid6 find i(vm6) at=0.9 >> meas.log
let deviation = vecmax(abs(i(vm6) - mid6)) / mid6 * 100
echo "isnk6: $&mid6 A at 0.9 V, worst $&deviation %"
if mid6 < 0.5e-6
  echo "isnk6 is dead at 0.9 V: no compliance figure"
  quit 1
end
if deviation > worst
  let worst = deviation
end
meas dc mid7 find i(vm7) at=0.9 >> meas.log
let deviation = vecmax(abs(i(vm7) - mid7)) / mid7 * 100
echo "isnk7: $&mid7 A at 0.9 V, worst $&deviation %"
if mid7 < 0.5e-6
  echo "isnk7 is dead at 0.9 V: no compliance figure"
  quit 1
end
if deviation > worst
  let worst = deviation
end
echo "sink_dev_pct = $&worst"
.endc
.end
