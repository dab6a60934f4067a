* ------------------------------------------------------------------------------
* granite_bias.spice   Constant-gm bias generator, top netlist
* ------------------------------------------------------------------------------
.subckt granite_bias vdd vss vdd_su pd trim0 trim1 trim2 trim3 trim4 trim5
+ isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3

xcore    vdd vss pd vgn da vg vcp vr gb_core
xrdeg    vr vss vdd trim0 trim1 trim2 trim3 trim4 trim5 gb_rdeg
xota     vdd vss pd da vg vgn vg gb_ota
xstartup vdd_su vss pd vg vcp vgn vr da gb_startup
xdist    vdd vss pd vg vgn vcp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+        isrc0 isrc1 isrc2 isrc3 gb_dist

* block-to-block wiring
cvg  vg  vss 30f   $ 150 um of met2 from core to OTA, start-up and distribution
cvgn vgn vss 20f   $ 100 um of met2 from OTA to core, start-up and distribution
cvcp vcp vss 20f   $ 100 um of met2 from distribution to core and start-up
cda  da  vss 5f    $ 25 um from core to OTA

* Isolated well junctions of the core pair, less the area capacitance that
* extraction of gb_core already gives (156 fF and 287 fF). The kit's pw2dn
* and ps2dn cards divide rs = 900e-12 by the area in square microns, and that
* 1e-12 ohm resistor breaks the operating point and the transient on vr, so
* the junctions stand in as capacitors. The wells bench holds the kit diodes
* alone at the drawn size.
cjpw vr  vdd 210f  $ M2 p-wells to deep n-well, pw2dn at 1300 um2
cjdnw vss vdd 91f  $ M1 p-well and the three deep n-wells, 391 and 1997 um2
.ends
