* psrr: output currents against a ripple on vdd
* ------------------------------------------------------------------------------
* psrr.sp   Supply rejection of every output, 100 Hz to 10 MHz
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include loads.spice

.param tstart=1u tramp=10u pdhigh=0 trelease=2u tpulse=1 pulse_width=1u
.include fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set outputs = ( isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 )

* the operating point must be the conducting one
op
let iout = i(v.xl_isrc0.vmeter)
echo "isrc0 at the operating point: $&iout A"
if iout < 0.5e-6
  echo "dead operating point: no supply rejection figure"
  quit 1
end

* output currents at the operating point
echo "" > psrr_dc.txt
foreach output $outputs
  let current = i(v.xl_{$output}.vmeter)
  echo "$output $&current" >> psrr_dc.txt
end

* ripple on vsupply, through the fixture's 10 ohm to the vdd pin
alter @vsupply[acmag] = 1
ac dec 40 100 10meg
let vdd_re = real(v(vdd_pin))
let vdd_im = imag(v(vdd_pin))
set columns = ( vdd_re vdd_im )
foreach output $outputs
  let {$output}_re = real(i(v.xl_{$output}.vmeter))
  let {$output}_im = imag(i(v.xl_{$output}.vmeter))
  set columns = ( $columns {$output}_re {$output}_im )
end
wrdata psrr.txt $columns
.endc
.end
