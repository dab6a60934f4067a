* top: whole bias generator settled at its corner
* ------------------------------------------------------------------------------
* top.sp   Twelve output currents, iq and bias nodes
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include loads.spice

.param tstart=1u tramp=10u pdhigh=0 trelease=2u tpulse=1 pulse_width=1u
.include fixture.spice

.control
set num_threads=1
save vdd_pin vdd_su isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ xdut.da xdut.vg xdut.vgn xdut.vcp xdut.xdist.vcn
+ vvdd_meter#branch vsu_meter#branch
+ v.xl_isnk0.vmeter#branch v.xl_isnk1.vmeter#branch v.xl_isnk2.vmeter#branch
+ v.xl_isnk3.vmeter#branch v.xl_isnk4.vmeter#branch v.xl_isnk5.vmeter#branch
+ v.xl_isnk6.vmeter#branch v.xl_isnk7.vmeter#branch v.xl_isrc0.vmeter#branch
+ v.xl_isrc1.vmeter#branch v.xl_isrc2.vmeter#branch v.xl_isrc3.vmeter#branch
tran 50n 200u 0 1u

* currents over the last 5 us
echo "" > currents.txt
meas tran i_isnk0 avg i(v.xl_isnk0.vmeter) from=195u to=200u >> meas.log
meas tran i_isnk1 avg i(v.xl_isnk1.vmeter) from=195u to=200u >> meas.log
meas tran i_isnk2 avg i(v.xl_isnk2.vmeter) from=195u to=200u >> meas.log
meas tran i_isnk3 avg i(v.xl_isnk3.vmeter) from=195u to=200u >> meas.log
meas tran i_isnk4 avg i(v.xl_isnk4.vmeter) from=195u to=200u >> meas.log
meas tran i_isnk5 avg i(v.xl_isnk5.vmeter) from=195u to=200u >> meas.log
meas tran i_isnk6 avg i(v.xl_isnk6.vmeter) from=195u to=200u >> meas.log
meas tran i_isnk7 avg i(v.xl_isnk7.vmeter) from=195u to=200u >> meas.log
meas tran i_isrc0 avg i(v.xl_isrc0.vmeter) from=195u to=200u >> meas.log
meas tran i_isrc1 avg i(v.xl_isrc1.vmeter) from=195u to=200u >> meas.log
meas tran i_isrc2 avg i(v.xl_isrc2.vmeter) from=195u to=200u >> meas.log
meas tran i_isrc3 avg i(v.xl_isrc3.vmeter) from=195u to=200u >> meas.log
echo "isnk0 $&i_isnk0" >> currents.txt
echo "isnk1 $&i_isnk1" >> currents.txt
echo "isnk2 $&i_isnk2" >> currents.txt
echo "isnk3 $&i_isnk3" >> currents.txt
echo "isnk4 $&i_isnk4" >> currents.txt
echo "isnk5 $&i_isnk5" >> currents.txt
echo "isnk6 $&i_isnk6" >> currents.txt
echo "isnk7 $&i_isnk7" >> currents.txt
echo "isrc0 $&i_isrc0" >> currents.txt
echo "isrc1 $&i_isrc1" >> currents.txt
echo "isrc2 $&i_isrc2" >> currents.txt
echo "isrc3 $&i_isrc3" >> currents.txt
meas tran ivdd avg i(vvdd_meter) from=195u to=200u >> meas.log
meas tran ivdd_su avg i(vsu_meter) from=195u to=200u >> meas.log
echo "ivdd $&ivdd" >> currents.txt
echo "ivdd_su $&ivdd_su" >> currents.txt

* bias nodes at the end
meas tran da_v find v(xdut.da) at=200u >> meas.log
meas tran vg_v find v(xdut.vg) at=200u >> meas.log
meas tran vgn_v find v(xdut.vgn) at=200u >> meas.log
meas tran vcp_v find v(xdut.vcp) at=200u >> meas.log
meas tran vcn_v find v(xdut.xdist.vcn) at=200u >> meas.log
let vsink_min_v = 10
meas tran v_isnk0 find v(isnk0) at=200u >> meas.log
meas tran v_isnk1 find v(isnk1) at=200u >> meas.log
meas tran v_isnk2 find v(isnk2) at=200u >> meas.log
meas tran v_isnk3 find v(isnk3) at=200u >> meas.log
meas tran v_isnk4 find v(isnk4) at=200u >> meas.log
meas tran v_isnk5 find v(isnk5) at=200u >> meas.log
meas tran v_isnk6 find v(isnk6) at=200u >> meas.log
meas tran v_isnk7 find v(isnk7) at=200u >> meas.log
let vsink_min_v = v_isnk0
if v_isnk1 < vsink_min_v
  let vsink_min_v = v_isnk1
end
if v_isnk2 < vsink_min_v
  let vsink_min_v = v_isnk2
end
if v_isnk3 < vsink_min_v
  let vsink_min_v = v_isnk3
end
if v_isnk4 < vsink_min_v
  let vsink_min_v = v_isnk4
end
if v_isnk5 < vsink_min_v
  let vsink_min_v = v_isnk5
end
if v_isnk6 < vsink_min_v
  let vsink_min_v = v_isnk6
end
if v_isnk7 < vsink_min_v
  let vsink_min_v = v_isnk7
end
echo "da_v = $&da_v"
echo "vg_v = $&vg_v"
echo "vgn_v = $&vgn_v"
echo "vcp_v = $&vcp_v"
echo "vcn_v = $&vcn_v"
echo "vsink_min_v = $&vsink_min_v"
.endc
.end
