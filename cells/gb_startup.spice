* ------------------------------------------------------------------------------
* gb_startup.spice   Start-up injector of the bias core
* ------------------------------------------------------------------------------

.subckt gb_startup vdd_su vss pd vg vcp vgn vr

* ------------------------------------------------------------------------------
* Current sense
* ------------------------------------------------------------------------------
xsense1  sense1 vg   vdd_su vdd_su sky130_fd_pr__pfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stack of three, 1/20 of a main
xsense2  sense2 vg   sense1 vdd_su sky130_fd_pr__pfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stack of three, 1/20 of a main
xsense3  sense3 vg   sense2 vdd_su sky130_fd_pr__pfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stack of three, 1/20 of a main
xsensec  kick   vcp  sense3 vdd_su sky130_fd_pr__pfet_01v8_lvt w=0.5  l=2   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ on vcp like the core cascodes

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------

* The gate is on vg, so the pull-down is strong while the core is off and
* falls below the sense current once the core runs. The models stop at
* L = 20 um, hence the stack. W = 0.42 um stacks at L = 20 um fail the
* operating point at ss_cold, so W is 0.5 um.
xpull1   kick   vg   pull1  vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stack of six, 10 nA at ff_hot
xpull2   pull1  vg   pull2  vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stack of six, 10 nA at ff_hot
xpull3   pull2  vg   pull3  vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stack of six, 10 nA at ff_hot
xpull4   pull3  vg   pull4  vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stack of six, 10 nA at ff_hot
xpull5   pull4  vg   pull5  vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stack of six, 10 nA at ff_hot
xpull6   pull5  vg   vss    vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ stack of six, 10 nA at ff_hot

* ------------------------------------------------------------------------------
* Injector
* ------------------------------------------------------------------------------

* The pull-down's channel charge drags kick below vss as vg falls at
* start-up. The clamp then conducts from vr and holds kick inside the rails.
* In operation its gate drive is M2's, so it carries about 1/30000 of M2's
* current. A clamp to vss would latch the injector on.
xblock   feed   pd   vdd_su vdd_su sky130_fd_pr__pfet_01v8     w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ switch, off in power-down
xinject  vgn    kick feed   vdd_su sky130_fd_pr__pfet_01v8     w=0.42 l=2   ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 2.7 uA at ss_cold, small gate on kick
xpdkick  kick   pd   vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ arms the injector in power-down
xclamp   kick   vgn  vr     vss    sky130_fd_pr__nfet_01v8     w=0.5  l=20  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ kick clamp

.ends gb_startup
