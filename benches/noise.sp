* noise: output current noise of isnk0, 100 Hz to 1 MHz
* ------------------------------------------------------------------------------
* noise.sp   Integrated output noise of one sink, from .noise
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include loads.spice

* steady supply, pd low
* .noise aborts unless its input source has an ac value
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10
vpd     pd 0 0
.include trim_pins.spice
vload   vload 0 {vdd}

xdut vdd 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5
+ isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 granite_bias

* isnk0 through a meter whose current becomes a voltage
vnoise isnk0_load isnk0 0
hsense sense 0 vnoise 1
xl_isnk0 isnk0_load vload sink_load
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

.control
set num_threads=1

* the operating point must be the conducting one
op
let iout = i(vnoise)
echo "isnk0 at the operating point: $&iout A"
if iout < 0.5e-6
  echo "dead operating point: no noise figure"
  quit 1
end

set iout_text = "$&iout"
noise v(sense) vsupply dec 20 100 1meg
setplot noise2
let inoise_pct = onoise_total / $iout_text * 100
echo "inoise_rms: $&onoise_total A"
echo "inoise_pct = $&inoise_pct"
.endc
.end
