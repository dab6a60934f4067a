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
outside CI, on the schematic of every block.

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

1.2 Run at the frozen sizes
---------------------------

The table gives every figure of ``make crossings`` with the lvt load, the
M1 unit of 176/1 and R of eight 1.41 x 27.6 um units, on the schematic. The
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

2. Mismatch over 300 samples
============================

The 30-seed rows of the specification estimate sigma within a factor of
about 1.2 at 95% confidence. The top bench was therefore run once with 300
fixed seeds at tt by ``make mismatch-long``, outside CI, with the four drawn
leaves extracted and gb_dist as its schematic. The interval is the
chi-square interval of sigma, with the mean of 300 samples taken as exact.

The table gives sigma over mean of every output with its 95% interval.

.. list-table::
   :header-rows: 1

   * - Output
     - Sigma/mean (%)
     - 95% interval (%)
   * - isnk0
     - 1.111
     - 1.029 to 1.208
   * - isnk1
     - 1.187
     - 1.099 to 1.291
   * - isnk2
     - 1.166
     - 1.080 to 1.268
   * - isnk3
     - 1.159
     - 1.073 to 1.260
   * - isnk4
     - 1.154
     - 1.069 to 1.255
   * - isnk5
     - 1.213
     - 1.123 to 1.319
   * - isnk6
     - 1.163
     - 1.077 to 1.264
   * - isnk7
     - 1.154
     - 1.069 to 1.255
   * - isrc0
     - 1.049
     - 0.971 to 1.140
   * - isrc1
     - 1.031
     - 0.954 to 1.120
   * - isrc2
     - 1.067
     - 0.988 to 1.160
   * - isrc3
     - 0.986
     - 0.913 to 1.072

The worst output, isnk5, has an upper bound of 1.32%, below the 1.5% limit,
so no device was enlarged. An earlier 300-sample run on the schematic of
every block, with the OTA's first nfet_01v8 load and R at 55.7 kOhm, gave a
worst output of 1.150% (isnk3, 1.065 to 1.250%).
