* gmr: gm of a core-unit replica on isrc0, times R
* ------------------------------------------------------------------------------
* gmr.sp   gm*R of a replica of the M1 unit at Vds = 0.9 V
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include ../cells/gb_rdeg.spice
.include loads.spice

.include replica.spice

.control
set num_threads=1
op
let irep = i(vmsrc)
let iservo = i(vhold)
let vgate = v(servo)
let resistance = v(rtop) / 1e-6
echo "replica current: $&irep A, gate $&vgate V, left in the drain source $&iservo A"
echo "R: $&resistance ohm"
if irep < 0.5e-6
  echo "dead operating point: no gm*R figure"
  quit 1
end

* The servo must have settled, or the replica does not carry isrc0.
if abs(iservo) > 1e-3 * irep
  echo "servo not settled: no gm*R figure"
  quit 1
end
set resistance_text = "$&resistance"

ac lin 1 1k 1k
let gm = abs(i(vhold))
let gm_r = gm * $resistance_text
let gm_us = gm * 1e6
echo "gm_us = $&gm_us"
echo "gm_r = $&gm_r"
.endc
.end
