* loop: OTA loop gain broken at the OTA output by double injection
* ------------------------------------------------------------------------------
* loop.sp   Phase margin of the core loop with the whole vg load
* ------------------------------------------------------------------------------
.include ../cells/gb_core.spice
.include ../cells/gb_rdeg.spice
.include ../cells/gb_ota.spice
.include ../cells/gb_startup.spice
.include ../cells/gb_dist.spice
.include loads.spice

* steady supply, pd low
vsupply supply 0 {vdd}
rsupply supply vdd 10
vpd     pd 0 0
.include trim_pins.spice
vload   vload 0 {vdd}

* ------------------------------------------------------------------------------
* Leaves wired as in granite_bias, the OTA output cut open
* ------------------------------------------------------------------------------
xcore    vdd 0 pd vgn da vg vcp vr gb_core
xrdeg    vr 0 vdd trim0 trim1 trim2 trim3 trim4 trim5 gb_rdeg
xota     vdd 0 pd da vg ota_out vg gb_ota
xstartup vdd 0 pd vg vcp vgn vr da gb_startup
xdist    vdd 0 pd vg vgn vcp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+        isrc0 isrc1 isrc2 isrc3 gb_dist
cvg  vg  0 30f
cvgn vgn 0 20f
cvcp vcp 0 20f
cda  da  0 5f

* injection: vinj in series from the OTA output (a) to vgn (b), iinj into a
vinj vgn ota_out dc 0 ac 1
iinj 0 ota_out dc 0 ac 0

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the operating point must be the conducting one
op
let iout = i(v.xl_isrc0.vmeter)
echo "isrc0 at the operating point: $&iout A"
if iout < 0.5e-6
  echo "dead operating point: no loop figure"
  quit 1
end

* voltage injection
ac dec 40 10 100meg
let tv = -v(ota_out) / v(vgn)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let ti = -1 / i(vinj) - 1

let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop.txt tv_re tv_im ti_re ti_im
.endc
.end
