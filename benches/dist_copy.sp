* dist_copy: copy error of the gb_dist sinks and sources with held gates
* ------------------------------------------------------------------------------
* dist_copy.sp   Sink and source copy error of the distribution
* ------------------------------------------------------------------------------
.include ../cells/gb_dist.spice

vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Held gates
* ------------------------------------------------------------------------------
vpd    pd  0 0
vvg    vg  0 {vdd - 1.27}
vvcp   vcp 0 {vdd - 1.15}

* vgn comes from a copy of the vcp level-shift sink fed with 0.5 uA, so that
* sink runs at its design current at every corner.
ivgn   vdd vgn 0.5u
xvgn   vgn vgn 0 0 sky130_fd_pr__nfet_01v8 w=88 l=1 nf=4 ad=12.76 as=15.95 pd=45.16 ps=67.74

* ------------------------------------------------------------------------------
* Distribution with held outputs
* ------------------------------------------------------------------------------
xdut vdd 0 pd vg vgn vcp snk0 snk1 snk2 snk3 snk4 snk5 snk6 snk7
+    src0 src1 src2 src3 gb_dist

vsnk0  snk0 0 0.9
vsnk1  snk1 0 0.9
vsnk2  snk2 0 0.9
vsnk3  snk3 0 0.9
vsnk4  snk4 0 0.9
vsnk5  snk5 0 0.9
vsnk6  snk6 0 0.9
vsnk7  snk7 0 0.9
vsrc0  src0 0 {vdd - 0.9}
vsrc1  src1 0 {vdd - 0.9}
vsrc2  src2 0 {vdd - 0.9}
vsrc3  src3 0 {vdd - 0.9}

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------
* The feeder's current is the current into the sink reference, but neither has
* a port. It is read from a copy of the feeder cascode held at the cascode's
* own node voltages, which loads no node of the cell. The cascode is copied
* and not the main, because the main is one four-finger device in the
* schematic and four devices in the extracted netlist, and the two forms differ
* by 0.9% at ss_cold.
efeed_s  feed_s 0 xdut.feed_mid 0 1
efeed_d  feed_e 0 xdut.vgnd 0 1
vfeed    feed_d feed_e 0
xfeed    feed_d vcp feed_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vgn xdut.vgnd xdut.vcn vfeed#branch
save vsnk0#branch vsnk1#branch vsnk2#branch vsnk3#branch vsnk4#branch vsnk5#branch
save vsnk6#branch vsnk7#branch vsrc0#branch vsrc1#branch vsrc2#branch vsrc3#branch
tran 0.1u 50u

* sentinels, because a failed meas keeps the old value
let feed = 1
let feed_early = 1
let snk0 = 1
let snk1 = 1
let snk2 = 1
let snk3 = 1
let snk4 = 1
let snk5 = 1
let snk6 = 1
let snk7 = 1
let src0 = 1
let src1 = 1
let src2 = 1
let src3 = 1
meas tran feed find i(vfeed) at=49u >> meas.log
meas tran feed_early find i(vfeed) at=29u >> meas.log
meas tran snk0 find i(vsnk0) at=49u >> meas.log
meas tran snk1 find i(vsnk1) at=49u >> meas.log
meas tran snk2 find i(vsnk2) at=49u >> meas.log
meas tran snk3 find i(vsnk3) at=49u >> meas.log
meas tran snk4 find i(vsnk4) at=49u >> meas.log
meas tran snk5 find i(vsnk5) at=49u >> meas.log
meas tran snk6 find i(vsnk6) at=49u >> meas.log
meas tran snk7 find i(vsnk7) at=49u >> meas.log
meas tran src0 find i(vsrc0) at=49u >> meas.log
meas tran src1 find i(vsrc1) at=49u >> meas.log
meas tran src2 find i(vsrc2) at=49u >> meas.log
meas tran src3 find i(vsrc3) at=49u >> meas.log
if feed = 1 or feed_early = 1
  echo "a reference measure failed: no copy figures"
  quit 1
end
if snk0 = 1 or snk1 = 1 or snk2 = 1 or snk3 = 1 or snk4 = 1 or snk5 = 1 or snk6 = 1 or snk7 = 1
  echo "a sink measure failed: no copy figures"
  quit 1
end
if src0 = 1 or src1 = 1 or src2 = 1 or src3 = 1
  echo "a source measure failed: no copy figures"
  quit 1
end

* sinks draw current out of their held nodes, sources drive it in
let i_ref = feed
let i_snk = vector(8)
let i_snk[0] = -snk0
let i_snk[1] = -snk1
let i_snk[2] = -snk2
let i_snk[3] = -snk3
let i_snk[4] = -snk4
let i_snk[5] = -snk5
let i_snk[6] = -snk6
let i_snk[7] = -snk7
let i_src = vector(4)
let i_src[0] = src0
let i_src[1] = src1
let i_src[2] = src2
let i_src[3] = src3
let vgnd = v(xdut.vgnd)[length(time) - 1]
let vcn = v(xdut.vcn)[length(time) - 1]
echo "reference: $&i_ref A, vgnd $&vgnd V, vcn $&vcn V"
echo "sinks: $&i_snk A"
echo "sources: $&i_src A"

* With vg held, the branches carry 0.4 uA at ss_cold and 1.6 uA at ff_hot.
* Every one must conduct in that range, and the reference must have stopped
* moving, or the copies compare a dead or unsettled circuit.
if i_ref < 0.2e-6 or i_ref > 5e-6
  echo "reference branch is not the conducting one: no copy figures"
  quit 1
end
if vecmin(i_snk) < 0.2e-6 or vecmax(i_snk) > 5e-6 or vecmin(i_src) < 0.2e-6 or vecmax(i_src) > 5e-6
  echo "an output is not the conducting one: no copy figures"
  quit 1
end
if abs(feed - feed_early) > 1e-4 * i_ref
  echo "reference has not settled: no copy figures"
  quit 1
end

* results
let sink_error_pct = 100 * vecmax(abs(i_snk / i_ref - 1))
let source_error_pct = 100 * vecmax(abs(i_src / i_ref - 1))
let copy_error_pct = sink_error_pct
if source_error_pct > sink_error_pct
  let copy_error_pct = source_error_pct
end
echo "sink_error_pct = $&sink_error_pct"
echo "source_error_pct = $&source_error_pct"
echo "copy_error_pct = $&copy_error_pct"
.endc
.end
