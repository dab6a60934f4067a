* line: output currents at five supplies over the range
* ------------------------------------------------------------------------------
* line.sp   Output current change over 1.62 to 1.98 V
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include loads.spice

.param tstart=1u tramp=10u pdhigh=0 trelease=2u tpulse=1 pulse_width=1u
.include fixture.spice

.control
set num_threads=1
set outputs = ( isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 )
save v.xl_isnk0.vmeter#branch v.xl_isnk1.vmeter#branch v.xl_isnk2.vmeter#branch
+ v.xl_isnk3.vmeter#branch v.xl_isnk4.vmeter#branch v.xl_isnk5.vmeter#branch
+ v.xl_isnk6.vmeter#branch v.xl_isnk7.vmeter#branch v.xl_isrc0.vmeter#branch
+ v.xl_isrc1.vmeter#branch v.xl_isrc2.vmeter#branch v.xl_isrc3.vmeter#branch

* One settled run at each supply. The currents are printed, because echo
* keeps six digits, only 0.01%/V over a 0.09 V step. A failed measure prints
* nothing, so its output is then missing at that supply.
set numdgt=10
echo "" > line.txt
foreach supply 1.62 1.71 1.80 1.89 1.98
  alterparam vdd = $supply
  reset
  tran 50n 150u 0 1u
  let supply = $supply
  print supply >> line.txt
  foreach output $outputs
    meas tran i_$output avg i(v.xl_{$output}.vmeter) from=145u to=150u >> meas.log
    print i_$output >> line.txt
  end
end
.endc
.end
