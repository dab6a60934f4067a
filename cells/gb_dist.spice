* ------------------------------------------------------------------------------
* gb_dist.spice   Cascoded sink and source distribution
* ------------------------------------------------------------------------------

.subckt gb_dist vdd vss pd vg vgn vcp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* inverter for pdb
xinv_p     pdb       pd        vdd       vdd       sky130_fd_pr__pfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, pd is static
xinv_n     pdb       pd        vss       vss       sky130_fd_pr__nfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gates to their on rails, vgnd off
xoff_vcp   vcp       pd        vss       vss       sky130_fd_pr__nfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vcn   vcn       pdb       vdd       vdd       sky130_fd_pr__pfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vgnd  vgnd      pd        vss       vss       sky130_fd_pr__nfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Source level shift (vcp)
* ------------------------------------------------------------------------------

xshift_on  shift_top pd        vdd       vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drops 2.5 mV at 0.5 uA
xshift_p   vcp       vcp       shift_top vdd       sky130_fd_pr__pfet_01v8      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ Vsg 1.13 V at 0.5 uA, main keeps 0.45 V
xshift_pi  vcp       vgn       vss       vss       sky130_fd_pr__nfet_01v8      w=88 l=1 nf=4 ad=12.76 as=15.95 pd=45.16 ps=67.74   $ half an M1 unit, 0.5 uA
xbypass_p  vcp       vdd                           sky130_fd_pr__cap_mim_m3_1   w=30 l=30   $ 1.8 pF, on vdd so that the PMOS cascodes and the vcn feed follow supply ripple

* ------------------------------------------------------------------------------
* Sink level shift (vcn)
* ------------------------------------------------------------------------------

* The vcn feed must source from vdd and not from shift_top. In power-down it is
* then fully on and helps hold vcn high, and it cannot leak from vcn through the
* vcp diode into the vcp switch.
xshift_ni  vcn       vcp       vdd       vdd       sky130_fd_pr__pfet_01v8      w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy of the vcp diode, 0.5 uA
xshift_n   vcn       vcn       shift_bot vss       sky130_fd_pr__nfet_01v8      w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sink main Vds 0.17 to 0.27 V
xshift_off shift_bot pdb       vss       vss       sky130_fd_pr__nfet_01v8      w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypass_n  vcn       vss                           sky130_fd_pr__cap_mim_m3_1   w=30 l=30   $ 1.8 pF, on vss so that vcn does not follow supply ripple

* ------------------------------------------------------------------------------
* Sink feeder and reference
* ------------------------------------------------------------------------------

xfeed_m    feed_mid  vg        vdd       vdd       sky130_fd_pr__pfet_01v8      w=8 l=20 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ main unit, one to one with the core
xfeed_c    vgnd      vcp       feed_mid  vdd       sky130_fd_pr__pfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt W/L 2, Vsg 0.68 V at 1 uA, tt
xref_c     vgnd      vcn       ref_mid   vss       sky130_fd_pr__nfet_01v8      w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ W/L 4, Vdsat under 0.1 V
xref_m     ref_mid   vgnd      vss       vss       sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 120 um2, Vov 0.17 V, 0.35% per device

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------

xsnk_c0    isnk0     vcn       snk_mid0  vss       sky130_fd_pr__nfet_01v8      w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as xref_c
xsnk_m0    snk_mid0  vgnd      vss       vss       sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as xref_m
xsnk_c1    isnk1     vcn       snk_mid1  vss       sky130_fd_pr__nfet_01v8      w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnk_m1    snk_mid1  vgnd      vss       vss       sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsnk_c2    isnk2     vcn       snk_mid2  vss       sky130_fd_pr__nfet_01v8      w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnk_m2    snk_mid2  vgnd      vss       vss       sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsnk_c3    isnk3     vcn       snk_mid3  vss       sky130_fd_pr__nfet_01v8      w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnk_m3    snk_mid3  vgnd      vss       vss       sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsnk_c4    isnk4     vcn       snk_mid4  vss       sky130_fd_pr__nfet_01v8      w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnk_m4    snk_mid4  vgnd      vss       vss       sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsnk_c5    isnk5     vcn       snk_mid5  vss       sky130_fd_pr__nfet_01v8      w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnk_m5    snk_mid5  vgnd      vss       vss       sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsnk_c6    isnk6     vcn       snk_mid6  vss       sky130_fd_pr__nfet_01v8      w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnk_m6    snk_mid6  vgnd      vss       vss       sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsnk_c7    isnk7     vcn       snk_mid7  vss       sky130_fd_pr__nfet_01v8      w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnk_m7    snk_mid7  vgnd      vss       vss       sky130_fd_pr__nfet_01v8      w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

xsrc_m0    src_mid0  vg        vdd       vdd       sky130_fd_pr__pfet_01v8      w=8 l=20 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ as xfeed_m
xsrc_c0    isrc0     vcp       src_mid0  vdd       sky130_fd_pr__pfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as xfeed_c
xsrc_m1    src_mid1  vg        vdd       vdd       sky130_fd_pr__pfet_01v8      w=8 l=20 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsrc_c1    isrc1     vcp       src_mid1  vdd       sky130_fd_pr__pfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc_m2    src_mid2  vg        vdd       vdd       sky130_fd_pr__pfet_01v8      w=8 l=20 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsrc_c2    isrc2     vcp       src_mid2  vdd       sky130_fd_pr__pfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc_m3    src_mid3  vg        vdd       vdd       sky130_fd_pr__pfet_01v8      w=8 l=20 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsrc_c3    isrc3     vcp       src_mid3  vdd       sky130_fd_pr__pfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Release clamps
* ------------------------------------------------------------------------------

* At pd release and after a fast ramp each main turns on while its cascode
* is still off, and its channel charge drove the net between them volts past
* the rails. A PMOS-side clamp conducts from vdd only while the injector
* holds vgn up and the net is near vss. A sink-side clamp is a diode to pd,
* so it is off in power-down (its source is at vdd) and off in operation
* (the net sits 0.2 V above vss).
xcl_src0   vdd       vgn       src_mid0  vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ release clamp
xcl_src1   vdd       vgn       src_mid1  vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl_src2   vdd       vgn       src_mid2  vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl_src3   vdd       vgn       src_mid3  vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl_feed   vdd       vgn       feed_mid  vss       sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl_ref    ref_mid   ref_mid   pd        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ release clamp, leak cancels with the sinks'
xcl_snk0   snk_mid0  snk_mid0  pd        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl_snk1   snk_mid1  snk_mid1  pd        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl_snk2   snk_mid2  snk_mid2  pd        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl_snk3   snk_mid3  snk_mid3  pd        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl_snk4   snk_mid4  snk_mid4  pd        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl_snk5   snk_mid5  snk_mid5  pd        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl_snk6   snk_mid6  snk_mid6  pd        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcl_snk7   snk_mid7  snk_mid7  pd        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends gb_dist
