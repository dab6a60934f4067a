=========================================
Granite-bias crossing corners and spread
=========================================

1. Crossing corners
===================

The three sign-off corners hold process, supply, temperature and passives
together. The crossing corners below take them apart, at the ends of the
specification's ranges, and run the shortest bench of each block once:
gmr for the core and resistor, loop for the OTA, pdrel for the start-up, and
comp and top for the distribution. They are run by ``make crossings``
outside CI, on the same netlists as the sign-off: the five drawn leaves
extracted with their capacitance and the top netlist.

The corners are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistor and capacitor
   * - ss_cold_rlow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_rhigh
     - ff
     - 1.98 V
     - 85 C
     - high
   * - sf_cold_low
     - sf
     - 1.62 V
     - -40 C
     - typical
   * - fs_hot_low
     - fs
     - 1.62 V
     - 85 C
     - typical
   * - ss_hot_low
     - ss
     - 1.62 V
     - 85 C
     - typical

1.1 First run
-------------

The first run used an nfet_01v8 mirror load in the OTA. Every figure met its
row except one near miss: pd release at fs_hot_low settled in 44.7 us
against the 50 us limit. The OTA's input on da left its common-mode range
after release (failure note 5.6), and the load is now nfet_01v8_lvt. A
second run with the lvt load, made before R and the M1 unit took their
frozen sizes, settled within 15.6 us at every crossing.

1.2 Run at the sizes of the first layout
----------------------------------------

The table gives every figure of ``make crossings`` with the lvt load, the
M1 unit of 176/1 and R of eight 1.41 x 27.6 um units, on the schematic,
before the release repair. Its rail excursion covers only da, vg, vgn, vcp,
vcn, vr and kick. The
output current is PTAT over 1/R, so the twelve outputs move with temperature
and resistance by design. Only their spread is held at these corners. The
rows iout_min and iout_max hold the outputs at tt alone, so signoff prints
them as missed at three of these corners, and the target ends with an
error for that reason.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm*R
     - Phase margin (deg)
     - Settling after pd (us)
     - Start-up current (nA)
     - Rail excursion (mV)
     - Sink compliance (%)
     - Output (uA)
     - Spread (%)
   * - ss_cold_rlow
     - 1.3428
     - 76.06
     - 11.71
     - 0.13
     - 66.3
     - 0.075
     - 0.962
     - 0.017
   * - ff_hot_low
     - 1.3490
     - 75.22
     - 9.07
     - 0.19
     - 73.7
     - 0.087
     - 1.342
     - 0.004
   * - ff_hot_rhigh
     - 1.3551
     - 75.05
     - 11.39
     - 22.8
     - 93.6
     - 0.098
     - 1.003
     - 0.001
   * - sf_cold_low
     - 1.3443
     - 76.38
     - 15.32
     - 0.17
     - 72.1
     - 0.112
     - 0.810
     - 0.011
   * - fs_hot_low
     - 1.3513
     - 76.13
     - 9.71
     - 0.13
     - 68.2
     - 0.073
     - 1.152
     - 0.008
   * - ss_hot_low
     - 1.3459
     - 75.12
     - 11.76
     - 0.13
     - 70.9
     - 0.066
     - 1.157
     - 0.009

Every block works at every crossing, and every figure meets the row that
holds it at the sign-off corners: gm*R within 1.2836 to 1.418, at least 55
degrees of phase margin, settling within 50 us with under 100 nA of
start-up current, inner nodes within 300 mV of the rails, and sinks within
2% over their compliance range. No crossing case needed a row of its own.

1.3 Run on five extracted leaves
--------------------------------

The table gives every figure of ``make crossings`` with the release repair,
the mains of 8/20, the OTA tail of 3/20, both bypass capacitors moved and
gb_dist drawn, on the five extracted leaves. The rail excursion now covers
every inner net of the five leaves and every junction, and names the worst
net. As before, iout_min and iout_max are printed as missed at three corners
because they hold the outputs at tt alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm*R
     - Phase margin (deg)
     - Settling after pd (us)
     - Start-up current (nA)
     - Rail excursion (mV)
     - Sink compliance (%)
     - Output (uA)
     - Spread (%)
   * - ss_cold_rlow
     - 1.3443
     - 74.10
     - 15.40
     - 0.14
     - 267.5 (pull2)
     - 0.077
     - 0.963
     - 0.017
   * - ff_hot_low
     - 1.3514
     - 71.75
     - 12.78
     - 0.39
     - 183.1 (pull2)
     - 0.093
     - 1.344
     - 0.003
   * - ff_hot_rhigh
     - 1.3555
     - 73.27
     - 16.59
     - 49.0
     - 73.5 (vgn)
     - 0.102
     - 1.003
     - 0.001
   * - sf_cold_low
     - 1.3458
     - 74.86
     - 17.72
     - 0.18
     - 206.6 (pull2)
     - 0.115
     - 0.811
     - 0.011
   * - fs_hot_low
     - 1.3535
     - 72.64
     - 13.83
     - 0.30
     - 170.1 (pull2)
     - 0.075
     - 1.153
     - 0.008
   * - ss_hot_low
     - 1.3496
     - 72.15
     - 16.19
     - 0.20
     - 198.0 (pull2)
     - 0.069
     - 1.160
     - 0.007

Every block works at every crossing and every figure meets the row that
holds it at the sign-off corners. The closest is the excursion at
ss_cold_rlow, where pull2 in the start-up pull-down falls 267.5 mV below
vss. A first run with 5 x 5 um capacitors on the pull-down read 298 mV
there (failure note 8.12), and the capacitors are now 6 x 6 um.

1.4 Run with the trim
---------------------

The table gives every figure of ``make crossings`` after gb_rdeg gained its
six-bit trim, on the five extracted leaves, with the pins low in every bench
but the trim search. The trim bench chooses the code at 27 C and 1.8 V with
the crossing's process and passives, and then runs the replica at the
crossing's own temperature and supply. gm trimmed is the replica's gm
against 25.496 uS, its value at tt and code 0. iout_min and iout_max are
printed as missed at three corners, as before.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm*R
     - Phase margin (deg)
     - Settling after pd (us)
     - Start-up current (nA)
     - Rail excursion (mV)
     - Sink compliance (%)
     - Output (uA)
     - Spread (%)
     - Trim code
     - Trim residual (%)
     - gm trimmed (%)
   * - ss_cold_rlow
     - 1.3444
     - 74.09
     - 15.50
     - 0.14
     - 267.2 (pull2)
     - 0.077
     - 0.957
     - 0.017
     - -26
     - 0.245
     - +2.06
   * - ff_hot_low
     - 1.3513
     - 71.74
     - 12.78
     - 0.39
     - 183.1 (pull2)
     - 0.093
     - 1.346
     - 0.003
     - -24
     - 0.114
     - -3.03
   * - ff_hot_rhigh
     - 1.3555
     - 73.26
     - 16.58
     - 48.8
     - 73.3 (vgn)
     - 0.102
     - 1.009
     - 0.001
     - +18
     - 0.326
     - -3.16
   * - sf_cold_low
     - 1.3458
     - 74.85
     - 17.72
     - 0.18
     - 206.4 (pull2)
     - 0.116
     - 0.808
     - 0.011
     - 0
     - 0.115
     - +1.97
   * - fs_hot_low
     - 1.3534
     - 72.62
     - 13.74
     - 0.30
     - 170.5 (pull2)
     - 0.075
     - 1.159
     - 0.007
     - 0
     - 0.275
     - -2.71
   * - ss_hot_low
     - 1.3495
     - 72.14
     - 16.12
     - 0.20
     - 198.3 (pull2)
     - 0.069
     - 1.165
     - 0.007
     - -1
     - 0.221
     - -2.98

Every block works at every crossing and every figure meets the row that
holds it at the sign-off corners. The trim's own rows (trim_residual at most
0.6%, gm_trimmed within 5%) are not in this configuration, and its figures
meet them with room: the residual is at most 0.326% and the trimmed gm lies
within -3.16 to +2.06%. The untrimmed gm spans 21.70 uS (ff_hot_rhigh) to
30.58 uS (ss_cold_rlow), -14.9% to +19.9%. The excursion at ss_cold_rlow,
267.2 mV on pull2, is the same as before the trim.

1.5 Run with the injection limit
--------------------------------

``make crossings`` was run again after the start-up gained its injection
limit and the da join and gb_core was redrawn, on the five extracted leaves.
The pdrel bench now also prints release_overshoot, the peak of the worst
output over its own final value after the release. The table gives the
wake-up figures, with the earlier start-up's from the pdrel bench of the
same configuration run at the same corners before the change (earlier
extracted leaves).

.. list-table::
   :header-rows: 1

   * - Corner
     - Overshoot
     - Overshoot before
     - Settling after pd (us)
     - Settling before (us)
     - Start-up current (nA)
     - Rail excursion (mV)
     - pd current (nA)
   * - ss_cold_rlow
     - 1.000
     - 2.766
     - 10.77
     - 15.45
     - 0.141
     - 207.2, pull2
     - 1.42
   * - ff_hot_low
     - 1.000
     - 2.441
     - 13.75
     - 12.80
     - 0.401
     - 146.3, armed
     - 4.66
   * - ff_hot_rhigh
     - 1.351
     - 5.165
     - 13.07
     - 16.58
     - 48.76
     - 184.5, armed
     - 5.25
   * - sf_cold_low
     - 1.000
     - 2.837
     - 14.03
     - 17.77
     - 0.181
     - 158.4, pull2
     - 1.55
   * - fs_hot_low
     - 1.000
     - 2.406
     - 13.94
     - 13.80
     - 0.306
     - 103.8, kick
     - 3.32
   * - ss_hot_low
     - 1.000
     - 2.650
     - 16.87
     - 16.16
     - 0.206
     - 114.4, pdb
     - 3.64

The worst overshoot is at ff_hot_rhigh, 1.351 against the row's 1.5, and
settling is at most 16.87 us (ss_hot_low). The other benches of the command
read as in section 1.4 within a few parts in 10^4: gm·R 1.3444 to 1.3555,
sink compliance at most 0.116%, and the phase margin 71.56 to 74.73 deg
(ff_hot_low the lowest), 0.12 to 0.18 deg under section 1.4, and the trim codes,
residuals and trimmed gm of section 1.4 unchanged (codes -26 to +18, residual
at most 0.33%, trimmed gm -3.16 to +2.06%). iout_min and iout_max are printed
as missed at three corners, as before, so the command ends with an exit
status of 1.

2. Mismatch over 600 samples
============================

The 30-seed rows of the specification estimate sigma within a factor of
about 1.2 at 95% confidence. The top bench was therefore run with 600 fixed
seeds at tt by ``make mismatch-long``, outside CI, with all five leaves
extracted, after gb_core was redrawn compact and the start-up gained its
injection limit. The command prints seeds 1 to 300 (the draw of the earlier
300-sample runs), seeds 301 to 600, and all 600. The interval is the
chi-square interval of sigma, with the mean taken as exact. The aim for
this run was a worst output of at most 1.05% over 300 samples.

The table gives sigma over mean of every output for each draw, and the 95%
interval over all 600.

.. list-table::
   :header-rows: 1

   * - Output
     - Seeds 1 to 300 (%)
     - Seeds 301 to 600 (%)
     - All 600 (%)
     - 95% interval, 600 (%)
   * - isnk0
     - 1.014
     - 1.104
     - 1.059
     - 1.003 to 1.123
   * - isnk1
     - 1.010
     - 1.066
     - 1.038
     - 0.982 to 1.100
   * - isnk2
     - 1.015
     - 1.090
     - 1.053
     - 0.997 to 1.117
   * - isnk3
     - 1.013
     - 1.058
     - 1.035
     - 0.980 to 1.097
   * - isnk4
     - 1.040
     - 1.114
     - 1.078
     - 1.020 to 1.143
   * - isnk5
     - 1.035
     - 1.137
     - 1.087
     - 1.029 to 1.152
   * - isnk6
     - 1.025
     - 1.081
     - 1.053
     - 0.997 to 1.116
   * - isnk7
     - 1.005
     - 1.100
     - 1.053
     - 0.997 to 1.116
   * - isrc0
     - 0.927
     - 0.950
     - 0.941
     - 0.890 to 0.997
   * - isrc1
     - 0.909
     - 0.926
     - 0.920
     - 0.871 to 0.975
   * - isrc2
     - 0.930
     - 0.981
     - 0.957
     - 0.906 to 1.014
   * - isrc3
     - 0.933
     - 0.958
     - 0.948
     - 0.897 to 1.005

Over seeds 1 to 300 the worst output is isnk4 at 1.040% (interval 0.963 to
1.130%), within the 1.05% aim. Over seeds 301 to 600 it is isnk5 at 1.137%
(1.053 to 1.236%), which misses the aim, and over all 600 isnk5 reads
1.087% (1.029 to 1.152%), so the design's worst output lies a little above
the aim, with most of the spread common to the eight sinks. The two draws of
300 differ by about their own confidence intervals. The 30-seed rows read
0.73 to 0.89% for the sinks and 0.79 to 0.92% for the sources in the top
run, well within the specification's 1.5%.

Seeds 1 to 300 read 1.040% worst against 1.050% in the run before the
redraw, given below for comparison. The new start-up devices change the
order of the draws, as the trim's did, so each seed draws other numbers.

.. list-table::
   :header-rows: 1

   * - Output
     - Sigma/mean (%)
     - 95% interval (%)
   * - isnk0
     - 1.015
     - 0.940 to 1.104
   * - isnk1
     - 1.007
     - 0.933 to 1.095
   * - isnk2
     - 1.043
     - 0.965 to 1.134
   * - isnk3
     - 1.043
     - 0.965 to 1.134
   * - isnk4
     - 1.028
     - 0.951 to 1.117
   * - isnk5
     - 1.027
     - 0.951 to 1.116
   * - isnk6
     - 1.031
     - 0.954 to 1.121
   * - isnk7
     - 1.050
     - 0.972 to 1.141
   * - isrc0
     - 0.903
     - 0.836 to 0.981
   * - isrc1
     - 0.881
     - 0.816 to 0.958
   * - isrc2
     - 0.853
     - 0.790 to 0.927
   * - isrc3
     - 0.882
     - 0.817 to 0.959

In that run the worst output, isnk7, read 1.050% (upper bound 1.141%), at the
1.05% aim. It was made after gb_rdeg gained its trim. The same command before
the trim gave 1.000% worst (isnk4, 0.926 to 1.087%) and 0.92 to 1.00% for
the sinks. The trim's devices change the order of the draws, so every seed
draws other numbers, and the eight sinks move together because most of
their spread is common to all outputs. R itself is not the cause: its own
spread at code 0 is 0.126% by the kit's coefficient, against 0.117% for the
eight long units before. A 300-sample run on the schematic of every block, made before
the bypass capacitors and the OTA tail took their final sizes, gave 1.040%
worst (isnk6). Only the PMOS mains on vg were doubled. The sink devices
already stand at the model's L = 20 um, where a wider device lowers its
threshold mismatch but raises its gm/I about as much. Doubling M1 and M2 at
the same inversion level would have doubled the pair's three wells for
about 0.08 percentage point in the error model's breakdown (0.97 against
0.89% for the worst sink).

The earlier 300-sample runs gave a worst output of 1.213% (isnk5, 1.123 to
1.319%) with the mains at 5/16 and four extracted leaves, and 1.150% (isnk3)
on the schematic of every block with the OTA's first nfet_01v8 load.
