* ------------------------------------------------------------------------------
* gb_startup.spice   Start-up injector of the bias core
* ------------------------------------------------------------------------------

.subckt gb_startup vdd_su vss pd vg vcp vgn vr

* ------------------------------------------------------------------------------
* Current sense
* ------------------------------------------------------------------------------

* The lvt switch on vcp sits above the sense device, so the net between them
* is held at vdd_su whenever vcp is low (power-down, a ramp) and never floats
* while vg falls. With the cascodes off (vcp high) the sense carries nothing,
* although vg may have fallen.
xsensec  sense  vcp  vdd_su vdd_su sky130_fd_pr__pfet_01v8_lvt w=0.5  l=2   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ on vcp like the core cascodes
xsense   kick   vg   sense  vdd_su sky130_fd_pr__pfet_01v8     w=0.8  l=20  ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 1/10 of a main, twice the pull-down at ff_hot

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------

* The gate is on vg, so the pull-down is strong while the core is off and
* falls below the sense current once the core runs: 35 nA at ff_hot, 1.3 nA
* at tt. The models stop at L = 20 um, hence the stack, and W = 0.42 um
* stacks fail the operating point at ss_cold. Each inner net carries a MIM,
* because the stack's channel charge at a vg edge drove these femtofarad
* nets volts past the rails.
xpull1   kick   vg   pull1  vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stack of four
xpull2   pull1  vg   pull2  vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull3   pull2  vg   pull3  vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull4   pull3  vg   vss    vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
xcpull1  pull1  vss  sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 77 fF
xcpull2  pull2  vss  sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcpull3  pull3  vss  sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ------------------------------------------------------------------------------
* Injector
* ------------------------------------------------------------------------------

* The block switch is small, because its channel charge at pd assertion lifts
* feed above vdd_su.
xblock   feed   pd   vdd_su vdd_su sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off in power-down
xinject  vgn    kick feed   vdd_su sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 2.5 uA at ss_cold, small gate on kick
xpdkick  kick   pd   vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ arms the injector in power-down

* The pull-down's channel charge drags kick below vss as vg falls at
* start-up. The clamp then conducts from vr and holds kick inside the rails.
* In operation its gate drive is M2's, so it carries about 1/30000 of M2's
* current. A clamp to vss would latch the injector on.
xclamp   kick   vgn  vr     vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ kick clamp

.ends gb_startup
