============================
Granite-bias design failures
============================

Each note gives a failure met while the circuit was designed, its cause and
the fix. Figures come from the schematic unless a note says otherwise.

1. Core loop
============

1.1 Kit well diodes break the solver
------------------------------------

The kit's pw2dn and ps2dn cards divide a series resistance of 9e-10 ohm by
the junction area in square microns, which leaves about 1e-12 ohm in series
with the p-well junction of M2. On the high-impedance vr node this made the
operating point singular, or let up to 0.75 uA appear from nowhere into vr
(gm*R then read 1.27 in place of 1.345), and larger pieces stopped the
transient with a timestep too small. Splitting the junction, gear
integration, KLU, rshunt and tighter tolerances did not help. A copy of the
card without rs was the only change that cured it, which places the cause.
gb_core now carries the two junctions as their capacitance, and the wells
bench holds the kit diodes alone at the planned size. The item stays open in
signoff/pending.

1.2 R too small for the kit's slope factor
------------------------------------------

A resistor of 48 kOhm gave 1.16 to 1.18 uA at tt, because the slope factor of
nfet_01v8 in this bias is about 1.55 (vr = 55.6 mV at 1 uA) and not the 1.34
that 48 kOhm assumes. R is
now eight units of res_high_po (1.41 x 29 um), 55.65 kOhm at tt.

1.3 gm*R centre out of reach by M1's width
------------------------------------------

At L = 2 um the typical gm*R sits at 1.344, inside the 1.3378 to 1.3655
window but below its 1.352 centre. Widening M1 to 120 um moved it only to
1.348, so the inversion level is not the lever there. M1 stays at 88 um
(176 um2).

1.4 OTA tail and Cc out of their budgets
----------------------------------------

A tail of W = 1.5 um gave 0.38 uA at tt, above the 0.25 to 0.35 uA band, and
a Cc of 2.5 pF slewed at 0.09 V/us at ss_cold. The tail is now 1.2 um wide
and Cc is 2.0 pF, which gives 0.105 V/us at ss_cold. The tail still follows
the core current and reaches 0.43 uA at ff_hot.

1.5 Start-up kick released too early
------------------------------------

A bench kick of 2 us let the loop die again, because the OTA tail sits on vg
and is off while vg is near vdd. The kick must hold until core current
flows, which is what gb_startup senses.

2. Start-up
===========

2.1 No long nfet for a 20 nA pull-down
--------------------------------------

The models stop at L = 20 um, and one nfet_01v8 of 0.42/20 with its gate at
vdd conducts 3.4 uA at tt, so a pull-down of 20 nA from a gate on vdd_su
would need about 170 devices in series. The pull-down gate is on vg
instead, with six 0.5/20 devices in series. It is strong while the core is
off (vg near vdd) and falls below the sense current once the core runs.
After start-up the vdd_su current is 0.01 to 12 nA.

2.2 Narrow stack fails the operating point
------------------------------------------

Two nfet_01v8 of 0.42/20 in series made the operating point singular at
ss_cold. W = 0.5 um converges, so every stacked device is 0.5 um wide.

2.3 Sense ratio from W/L
------------------------

Two 0.5/16 pfets in series gave 90 nA at 1 uA of main current, 1/11 and not
the 1/20 that W/L predicts, because narrow pfets carry more than their ratio.
The sense stack was sized by simulation (three 0.5/20 devices, 48 nA at tt).

3. Distribution
===============

3.1 vcp held low by a leak in power-down
----------------------------------------

The vcn feed pfet first shared the switched top node of the vcp level-shift
diode. In power-down, vcn (pulled to vdd) drove current backwards through
the feed and the diode into the vcp pull-down, which left vcp at 16 mV and
vcn at 1.73 V. The feed now takes its source straight from vdd, which also
helps to hold vcn high in power-down.

3.2 Sink mismatch over its budget
---------------------------------

The first sink main, W/L = 6/15 (90 um2, gm/I about 13 /V), gave about 0.65%
of reference-to-sink mismatch against a 0.5% budget. The main is now 6/20
(120 um2, gm/I about 11.5 /V), which measured about 0.49% in 30 seeds at tt
on a stand-in core.

3.3 vcp level shift too shallow
-------------------------------

A 4/2 pfet diode left the source mains 0.35 V of source-drain voltage at
ss_cold. L = 4 gives 0.38 to 0.52 V over the three corners.

3.4 No nfet model beyond L = 20 um
----------------------------------

nfet_01v8 has no model bin beyond L = 20.2 um, so L = 30 stops ngspice with
"could not find a valid modelname". Long devices are kept at L = 20 or less.

4. Benches
==========

4.1 Loop variables in vector names
----------------------------------

ngspice does not substitute a control variable inside a vector name such as
i(v.xl_$out.vmeter), so a foreach over the outputs found no vector. The
benches spell out each output.

4.2 meas results read as figures
--------------------------------

meas prints its result as "name = value", which signoff records as a figure.
Every meas in the benches is redirected to meas.log, and the figures are
printed by echo or by the measurement script alone.

4.3 .noise aborts without an ac input
-------------------------------------

The noise bench first stopped with "Too many iterations without
convergence" and no noise plot, although the operating point had converged.
The cause was the input source of .noise, which had no ac value. The supply
source now carries ac 1.

4.4 Measure at the last time point
----------------------------------

A meas at exactly the stop time reported "out of interval". The settling
benches read vcp and vcn 1 us before the end of the run.

4.5 Netlist parameters unseen by the control section
----------------------------------------------------

The settling benches first computed their stop and event times in .control
from tramp and trelease, but a .param value cannot be read there, and the
run stopped. The transient is now a .tran card with parameter expressions,
and two bench sources (mark_event, mark_stop) carry the times into the
control section as node voltages.

4.6 Replica servo for gm*R
--------------------------

A high-gain source that forced the replica's drain to 0.9 V oscillated or
stalled the run. The drain is now held by a plain 0.9 V source, and an
integrator (a current-controlled current source into a 1 F capacitor) moves
the replica's gate until no current enters that source, so the replica
carries exactly the isrc0 current at DC and is left open at the 1 kHz of the
gm measurement. A test keeps the replica's size equal to the M1 unit.

5. Start-up stress and corners
==============================

5.1 da lifted above the supply at pd release
--------------------------------------------

da was preset to vdd in power-down. At release the injector lifts vgn by
about 0.56 V within half a microsecond, and Cc carried that jump into da,
which reached 2.08 V on a 1.62 V supply at ss_cold (pdrel, schematic). da is
now preset to vss by an nfet on pd, so the same jump lifts da towards its
operating level. The worst excursion of da is now a few millivolts below
vss.

5.2 kick clamp on vss latched the injector on
---------------------------------------------

A first clamp for kick was an nfet from kick to vss with its gate on vgn.
When the injector lifted vgn, the clamp pulled kick down and held the
injector on, so the circuit settled with 4.1 uA flowing from vdd_su and vcp
at 18 mV (ramp and pdrel at tt and ss_cold). The clamp's source is now vr.
Its gate drive is then M2's, and M2's degeneration keeps it below the sense
current at any core current.

5.3 Fast power-down edges drove kick and vr beyond the rails
------------------------------------------------------------

The first run of the 1 us pd pulse from the running state showed kick 0.50
to 0.76 V above vdd and vr 0.26 to 0.33 V below vss as pd was asserted. vg
jumped to vdd through a short switch and the pull-down stack's channel
charge lifted the floating kick, while vgn fell within nanoseconds and M2's
gate capacitance pulled vr down against R. A reset nfet on pd now holds kick
at vss, and the vgn pull-downs in gb_core and gb_ota are 0.5/20 devices, so
vgn falls over about a microsecond. The worst excursion over the pulse is
now 186 mV (vr at ff_hot).

5.4 Trapezoidal ringing on the start-up current
-----------------------------------------------

The vdd_su current rang by about 35 nA from one time point to the next with
the trapezoidal rule, and its 10 us average read -1.1 nA at ss_cold on the
pulse bench. The settling benches now integrate with Gear, which reads
0.10 nA there.

5.5 gm*R below the centre of its window
---------------------------------------

With M1 at W/L = 88/2 the typical gm*R was 1.344, 0.6% below the centre
(1.352) of the typical window. Doubling W moved it by 0.0003, so the
inversion level was not the lever. Halving L raised it by about 0.008 on the
replica at 0.9 V of drain voltage. The M1 unit is now 176/1 in eight 22 um
fingers, which keeps 176 um2 of gate for matching and reads gm*R = 1.353 at
tt (gmr, schematic).

5.6 OTA input below its common-mode range after release (fs, 85 C, 1.62 V)
--------------------------------------------------------------------------

At the fs_hot_low crossing, pd release settled in 44.7 us against the 50 us
limit. The injector's overshoot of vgn let M1 pull da to about 20 mV, where
the OTA's tail node sat only 3 mV above the mirror node of its nfet_01v8
load. The input device on da then had no drain voltage, the OTA lost control
of vgn, and the loop crept back over 35 us. The load is now nfet_01v8_lvt
(same W, L and fingers), whose lower gate voltage leaves the input device
its drain voltage with da near vss. The same crossing now settles in 9.9 us,
and the phase margin stays at 74 to 76 degrees.

5.7 Integrator servo of the gm*R replica
----------------------------------------

The replica's gate was moved by a current-controlled current source into a
1 F capacitor. With the lvt load, the operating point at sf_cold_low ended
with the replica gate at 0 V and 165 nA left in the drain source, and the
bench still printed a figure. At tt it read 0.3% above the value of a
solved operating point. The servo is now a finite gain of 1 V/uA behind a
1 Gohm and 1 F filter, which leaves a plain DC solution and opens the loop
at 1 kHz, and the bench refuses a figure when more than 0.1% of the current
is left in the drain source.
