* line: output currents at both ends of the supply range
* ------------------------------------------------------------------------------
* line.sp   Output current change over 1.62 to 1.98 V
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include loads.spice

.param tstart=1u tramp=10u pdhigh=0 trelease=2u tpulse=1 pulse_width=1u
.include fixture.spice

.control
set num_threads=1
save v.xl_isnk0.vmeter#branch v.xl_isnk1.vmeter#branch v.xl_isnk2.vmeter#branch
+ v.xl_isnk3.vmeter#branch v.xl_isnk4.vmeter#branch v.xl_isnk5.vmeter#branch
+ v.xl_isnk6.vmeter#branch v.xl_isnk7.vmeter#branch v.xl_isrc0.vmeter#branch
+ v.xl_isrc1.vmeter#branch v.xl_isrc2.vmeter#branch v.xl_isrc3.vmeter#branch

* low end of the supply
echo "vlow 1.62" > line.txt
echo "vhigh 1.98" >> line.txt
alterparam vdd = 1.62
reset
tran 50n 150u 0 1u
meas tran low_isnk0 avg i(v.xl_isnk0.vmeter) from=145u to=150u >> meas.log
meas tran low_isnk1 avg i(v.xl_isnk1.vmeter) from=145u to=150u >> meas.log
meas tran low_isnk2 avg i(v.xl_isnk2.vmeter) from=145u to=150u >> meas.log
meas tran low_isnk3 avg i(v.xl_isnk3.vmeter) from=145u to=150u >> meas.log
meas tran low_isnk4 avg i(v.xl_isnk4.vmeter) from=145u to=150u >> meas.log
meas tran low_isnk5 avg i(v.xl_isnk5.vmeter) from=145u to=150u >> meas.log
meas tran low_isnk6 avg i(v.xl_isnk6.vmeter) from=145u to=150u >> meas.log
meas tran low_isnk7 avg i(v.xl_isnk7.vmeter) from=145u to=150u >> meas.log
meas tran low_isrc0 avg i(v.xl_isrc0.vmeter) from=145u to=150u >> meas.log
meas tran low_isrc1 avg i(v.xl_isrc1.vmeter) from=145u to=150u >> meas.log
meas tran low_isrc2 avg i(v.xl_isrc2.vmeter) from=145u to=150u >> meas.log
meas tran low_isrc3 avg i(v.xl_isrc3.vmeter) from=145u to=150u >> meas.log
echo "low_isnk0 $&low_isnk0" >> line.txt
echo "low_isnk1 $&low_isnk1" >> line.txt
echo "low_isnk2 $&low_isnk2" >> line.txt
echo "low_isnk3 $&low_isnk3" >> line.txt
echo "low_isnk4 $&low_isnk4" >> line.txt
echo "low_isnk5 $&low_isnk5" >> line.txt
echo "low_isnk6 $&low_isnk6" >> line.txt
echo "low_isnk7 $&low_isnk7" >> line.txt
echo "low_isrc0 $&low_isrc0" >> line.txt
echo "low_isrc1 $&low_isrc1" >> line.txt
echo "low_isrc2 $&low_isrc2" >> line.txt
echo "low_isrc3 $&low_isrc3" >> line.txt

* high end of the supply
alterparam vdd = 1.98
reset
tran 50n 150u 0 1u
meas tran high_isnk0 avg i(v.xl_isnk0.vmeter) from=145u to=150u >> meas.log
meas tran high_isnk1 avg i(v.xl_isnk1.vmeter) from=145u to=150u >> meas.log
meas tran high_isnk2 avg i(v.xl_isnk2.vmeter) from=145u to=150u >> meas.log
meas tran high_isnk3 avg i(v.xl_isnk3.vmeter) from=145u to=150u >> meas.log
meas tran high_isnk4 avg i(v.xl_isnk4.vmeter) from=145u to=150u >> meas.log
meas tran high_isnk5 avg i(v.xl_isnk5.vmeter) from=145u to=150u >> meas.log
meas tran high_isnk6 avg i(v.xl_isnk6.vmeter) from=145u to=150u >> meas.log
meas tran high_isnk7 avg i(v.xl_isnk7.vmeter) from=145u to=150u >> meas.log
meas tran high_isrc0 avg i(v.xl_isrc0.vmeter) from=145u to=150u >> meas.log
meas tran high_isrc1 avg i(v.xl_isrc1.vmeter) from=145u to=150u >> meas.log
meas tran high_isrc2 avg i(v.xl_isrc2.vmeter) from=145u to=150u >> meas.log
meas tran high_isrc3 avg i(v.xl_isrc3.vmeter) from=145u to=150u >> meas.log
echo "high_isnk0 $&high_isnk0" >> line.txt
echo "high_isnk1 $&high_isnk1" >> line.txt
echo "high_isnk2 $&high_isnk2" >> line.txt
echo "high_isnk3 $&high_isnk3" >> line.txt
echo "high_isnk4 $&high_isnk4" >> line.txt
echo "high_isnk5 $&high_isnk5" >> line.txt
echo "high_isnk6 $&high_isnk6" >> line.txt
echo "high_isnk7 $&high_isnk7" >> line.txt
echo "high_isrc0 $&high_isrc0" >> line.txt
echo "high_isrc1 $&high_isrc1" >> line.txt
echo "high_isrc2 $&high_isrc2" >> line.txt
echo "high_isrc3 $&high_isrc3" >> line.txt

.endc
.end
