* ------------------------------------------------------------------------------
* granite_bias.spice   Constant-gm bias generator, top netlist
* ------------------------------------------------------------------------------
.subckt granite_bias vdd vss vdd_su pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5
+ isnk6 isnk7 isrc0 isrc1 isrc2 isrc3

xcore    vdd vss pd vgn da vg vcp vr gb_core
xrdeg    vr vss gb_rdeg
xota     vdd vss pd da vg vgn vg gb_ota
xstartup vdd_su vss pd vg vcp vgn gb_startup
xdist    vdd vss pd vg vgn vcp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+        isrc0 isrc1 isrc2 isrc3 gb_dist

* block-to-block wiring
cvg  vg  vss 30f   $ 150 um of met2 from core to OTA, start-up and distribution
cvgn vgn vss 20f   $ 100 um of met2 from OTA to core, start-up and distribution
cvcp vcp vss 20f   $ 100 um of met2 from distribution to core and start-up
cda  da  vss 5f    $ 25 um from core to OTA
.ends
