* ------------------------------------------------------------------------------
* fixture.spice   Supply, power-down drive and output loads
* ------------------------------------------------------------------------------

* supply through 10 ohm, vdd_su joined outside the IP
* The dc and ac values serve only an operating point and .ac (the psrr bench).
* A transient starts from the PWL's value at zero.
vsupply supply 0 dc {vdd} ac 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rsupply supply vdd 10
vvdd_meter vdd vdd_pin 0
vsu_meter  vdd vdd_su 0

* pd through 1 kohm, 1 ns edges: held at pdhigh until trelease, then one
* pulse of pulse_width at tpulse
vpd   pd_drive 0 pwl(0 {pdhigh} {trelease} {pdhigh} {trelease+1n} 0
+ {tpulse} 0 {tpulse+1n} {vdd} {tpulse+pulse_width} {vdd} {tpulse+pulse_width+1n} 0)
rpd   pd_drive pd 1k

* trim pins, code 0 unless the bench sets trim_code
.include trim_pins.spice

* comparator tails from their own supply
vload vload 0 {vdd}

xdut vdd_pin 0 vdd_su pd trim0 trim1 trim2 trim3 trim4 trim5
+ isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 granite_bias

xl_isnk0 isnk0 vload sink_load
xl_isnk1 isnk1 vload sink_load
xl_isnk2 isnk2 vload sink_load
xl_isnk3 isnk3 vload sink_load
xl_isnk4 isnk4 vload sink_load
xl_isnk5 isnk5 vload sink_load
xl_isnk6 isnk6 vload sink_load
xl_isnk7 isnk7 vload sink_load
xl_isrc0 isrc0 source_load
xl_isrc1 isrc1 source_load
xl_isrc2 isrc2 source_load
xl_isrc3 isrc3 source_load
