* ------------------------------------------------------------------------------
* gb_startup.spice   Start-up injector of the bias core
* ------------------------------------------------------------------------------

.subckt gb_startup vdd_su vss pd vg vcp vgn vr da

* ------------------------------------------------------------------------------
* Current sense
* ------------------------------------------------------------------------------

* The lvt switch on vcp sits above the sense device, so the net between them
* is held at vdd_su whenever vcp is low (power-down, a ramp) and never floats
* while vg falls. With the cascodes off (vcp high) the sense carries nothing,
* although vg may have fallen.
xsensec  sense  vcp    vdd_su vdd_su sky130_fd_pr__pfet_01v8_lvt w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58  $ on vcp like the core cascodes
xsense   kick   vg     sense  vdd_su sky130_fd_pr__pfet_01v8     w=0.8  l=20   ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 1/10 of a main, twice the pull-down at ff_hot

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------

* The gate is on vg, so the pull-down is strong while the core is off and
* falls below the sense current once the core runs: 35 nA at ff_hot, 1.3 nA
* at tt. The models stop at L = 20 um, hence the stack, and W = 0.42 um
* stacks fail the operating point at ss_cold. Each inner net carries a MIM,
* because the stack's channel charge at a vg edge drove these femtofarad
* nets volts past the rails.
xpull1   kick   vg     pull1  vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stack of four
xpull2   pull1  vg     pull2  vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull3   pull2  vg     pull3  vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull4   pull3  vg     vss    vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
xcpull1  pull1  vss    sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 77 fF
xcpull2  pull2  vss    sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcpull3  pull3  vss    sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ------------------------------------------------------------------------------
* Injector
* ------------------------------------------------------------------------------

* The block switch is small, because its channel charge at pd assertion lifts
* feed above vdd_su.
xblock   feed   pd     vdd_su vdd_su sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off in power-down
xinject  vgn    armedb feed   vdd_su sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 2.5 uA at ss_cold, small gate

* kick falls slowly at pd assertion, because a 1 ns fall coupled kickb
* 0.38 V below vss before its inverter could follow.
xpdkick  kick   pd     vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ arms the injector in power-down

* ------------------------------------------------------------------------------
* Injection limit
* ------------------------------------------------------------------------------

* The injector's gate is armedb, so it runs only while kick is low and vgn is
* under its limit, about 1.3 n.UT above the operating point. A larger lift
* made M2 pull vg far below its final value, and every output woke at up to
* five times its current. The limit is where the vgn replica carries the
* pull-up's current, so it follows M1 over process and temperature. L =
* 0.35 um rather than M1's 1 um lifts the limit at ss_cold and lowers it at
* ff_hot, which evens the wake-up time over the corners. The inverter trips
* low, so armed sits near 0.5 V and the pull-up stays in saturation at
* 1.62 V. Once kick is high the pull-up is off, the replica holds armed at
* vss and armedb holds the injector off.
xarmn    armed  vgn    vss    vss    sky130_fd_pr__nfet_01v8     w=34   l=0.35 nf=4 ad=4.93 as=7.4 pd=35.2 ps=52.7 $ vgn replica, 4 fingers
xarmp    armed  kick   feed   vdd_su sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.54 uA at tt, 0.31 at ss_cold, 0.84 at ff_hot
xarmbp   armedb armed  feed   vdd_su sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, trips low
xarmbn   armedb armed  vss    vss    sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* da joined to vg
* ------------------------------------------------------------------------------

* Until kick rises, da is joined to vg: M1 then helps M2 pull vg down, the
* joined node cannot fall below the point where both mains carry the pair's
* current, and da leaves from vg's level rather than from vss. Left at vss,
* da held the OTA at full slew after kick and pulled vgn 15 mV under its
* operating point, which cost 5 to 10 us of settling. In power-down the
* switch holds da at a threshold below vg.
xkickbp  kickb  kick   vdd_su vdd_su sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xkickbn  kickb  kick   vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xjoin    da     kickb  vg     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ open once the core runs

* The pull-down's channel charge drags kick below vss as vg falls at
* start-up. The clamp then conducts from vr and holds kick inside the rails.
* In operation its gate drive is M2's, so it carries about 1/30000 of M2's
* current. A clamp to vss would latch the injector on.
xclamp   kick   vgn    vr     vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ kick clamp

.ends gb_startup
