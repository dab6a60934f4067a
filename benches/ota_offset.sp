* ota_offset: input offset of gb_ota at the core's common mode and output level
* ------------------------------------------------------------------------------
* ota_offset.sp   Offset of the core loop OTA at its operating point
* ------------------------------------------------------------------------------
.include ../cells/gb_ota.spice

* steady supply, pd low
vsupply vdd 0 {vdd}
vpd     pd  0 0

* The gate line sits near vdd - 1.27 V in the core, and the loop holds da
* equal to vg, so one source drives the tail gate and the inverting input.
vcm cm 0 {vdd-1.27}

* The output is held at the gate voltage of an M1 unit at 1 uA, where vgn
* sits in the core. The OTA's gain is only 20 to 30, so an output held at the
* input level instead would read the load's drain mismatch as offset.
iref vdd ref 1u
xref ref ref 0 0 sky130_fd_pr__nfet_01v8 w=176 l=1 nf=8 ad=25.52 as=31.9 pd=90.32 ps=112.9
eout level 0 ref 0 1
vhold out level 0

* The servo moves inp by 1 mV/pA until no current leaves the output, and
* the check below allows 1e-4 of the tail current to be left.
hservo cm inp vhold 1e9

xdut vdd 0 pd inp cm out cm gb_ota
cload out 0 2p

.control
set num_threads=1
op

* checks of the operating point
let iout = i(vhold)
let tail_ua = -i(vsupply) * 1e6 - 1
let out_v = v(out)
echo "output held at $&out_v V, $&iout A left in the holding source"
if tail_ua < 0.05
  echo "tail is off: no offset figure"
  quit 1
end
if abs(iout) > 1e-10 * tail_ua
  echo "servo not settled: no offset figure"
  quit 1
end

* results
let offset_mv = (v(inp) - v(cm)) * 1000
echo "offset_mv = $&offset_mv"
echo "tail_ua = $&tail_ua"
.endc
.end
