.. ===========================================================================
.. crossings.rst              block benches at the crossings
.. ===========================================================================

Crossings
=========

1. Conditions
-------------

The sign-off corners pair slow transistors with worst-case passives, hot and
at low supply, and fast transistors with best-case passives, cold and at high
supply. The crossings take the other combinations that the specification's
ranges allow. Each block's shortest bench runs once at every crossing,
outside CI, with ``make crossings`` (``benches/crossings.py``). Every run is
one ngspice thread with seed 1, and at most four run at once.

The header of a crossing is written as the sign-off header is, from the
kit's corner libraries. The rppd, cmim and npn13G2 libraries take the passive
corner, and the diode library follows the transistors. The four crossings
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 12 14 14

   * - Crossing
     - MOS and diodes
     - rppd, cmim, npn13G2
     - Temperature
     - vcc
     - dvdd
   * - slow_cold
     - ss
     - wcs
     - 0 C
     - 2.375 V
     - 1.14 V
   * - fast_hot
     - ff
     - bcs
     - 110 C
     - 2.375 V
     - 1.14 V
   * - wcs_ff
     - ff
     - wcs
     - 27 C
     - 2.5 V
     - 1.2 V
   * - bcs_ss
     - ss
     - bcs
     - 27 C
     - 2.5 V
     - 1.2 V

2. Benches
----------

Three benches cover every analog block. They are the sign-off decks and the
model's block benches, unchanged, with the crossing's header in place of the
corner's, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Bench
     - Blocks
     - Figures
   * - line (``benches/line.sp``)
     - line, tap mux, interpolator and bias, every coarse code
     - span, first and last delay, smallest and largest cell swing
   * - block benches (``benches/characterise.py``)
     - loop path (rx, line, interpolator, replica, bias) and detector bench
       (rx, pd, c2c, cmldiv4, cmosdiv4, monitor load)
     - tap delays, F, pd offset, divider latency, lock code, and the
       division of cmldiv4 and of the whole logic-clock path
   * - c2c (``benches/c2c.sp``)
     - c2c with its cmosdiv4 load, input common mode 0.50 to 0.95 V
     - failed points, duty error, delay

The division is the mean period of the divided clock's rising edges over
that of ckin. It is read from the detector bench's waveforms, and it must be
4 at the cmldiv4 output and 16 at lclk.

3. Results
----------

Every figure below comes from run x1 of ``make crossings``, committed with
2a2127f, on the schematic netlists, made with frozen copies of the leaf cells
and SPICE levels taken when the run started.
The table gives each figure beside its limit, the specification's or the
architecture's (section 3, Signal levels and loads). "Failed" marks a bench
that stopped, and its reason is given in section 4.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - wcs_ff
     - bcs_ss
   * - line span (ps)
     - at least 1400
     - 2318
     - 1714
     - 2333
     - 1617
   * - line, tap 0 delay (ps)
     -
     - 234.8
     - 185.3
     - 237.5
     - 173.5
   * - line, tap 29 delay (ps)
     -
     - 2553
     - 1899
     - 2570
     - 1791
   * - smallest cell swing (mV)
     - at least 255
     - 271.3
     - 287.6
     - 287.5
     - 307.5
   * - largest cell swing (mV)
     - at most 345
     - 298.7
     - 303.0
     - 312.6
     - 323.4
   * - block benches
     - run to the end
     - failed (detector)
     - failed (detector)
     - failed (detector)
     - passed
   * - ckin to ck_line (ps)
     -
     - failed
     - failed
     - failed
     - 37.8
   * - unit cell (ps)
     -
     - failed
     - failed
     - failed
     - 37.4
   * - two-cell and three-cell stage (ps)
     -
     - failed
     - failed
     - failed
     - 66.5 and 95.5
   * - tap 29 from ck_line (ps)
     -
     - failed
     - failed
     - failed
     - 1643
   * - F (ps)
     -
     - failed
     - failed
     - failed
     - 538.8
   * - interpolator intrinsic (ps)
     -
     - failed
     - failed
     - failed
     - 147.7
   * - interpolator edge, 20 to 80% (ps)
     -
     - failed
     - failed
     - failed
     - 60.8
   * - region 1 and 3 offsets (ps)
     -
     - failed
     - failed
     - failed
     - 0.02 and 18.7
   * - pd offset (ps)
     -
     - failed
     - failed
     - failed
     - 0.50
   * - divider latency (ps)
     -
     - failed
     - failed
     - failed
     - 906.0
   * - division at cmldiv4 and lclk
     - 4 and 16
     - 4.000 and 16.00
     - failed
     - 4.000 and 16.00
     - 4.000 and 16.00
   * - lock code at 1.6 GHz, N
     -
     - failed
     - failed
     - failed
     - 181, 2
   * - vbt (V)
     -
     - failed
     - failed
     - failed
     - 1.013
   * - c2c failed points of ten
     -
     - 4
     - 1
     - 1
     - 1
   * - c2c failed points within 0.55 to 0.85 V
     - none
     - 3
     - 0
     - 0
     - 0
   * - c2c lowest passing common mode (V)
     - at most 0.55
     - 0.70
     - 0.55
     - 0.55
     - 0.55
   * - c2c largest duty error (%)
     -
     - 6.4
     - 7.6
     - 9.1
     - 3.0
   * - c2c delay spread and largest delay (ps)
     -
     - 87.6 and 332.8
     - 64.7 and 213.5
     - 86.7 and 227.4
     - 147.2 and 370.3

The division at slow_cold and wcs_ff was read after the run from the same
detector waveforms, with the script's own division measurement, because the
block benches had stopped at the detector before it.

4. Failures
-----------

The line, mux and interpolator work at every crossing, with the span above
the specification's 1.4 ns and every cell swing within 300 mV ± 15%. Three
failures remain open. No circuit was changed for these runs.

1. **Detector never flips at slow_cold and wcs_ff.** In the detector bench
   early stays at dvdd over the whole skew sweep of ±5 ps, so no pd offset
   can be read. The divider path through its own c2c still divides by 16 at
   both crossings, so the CMOS side runs. They share worst-case
   passives below 110 C, a case that the sign-off corners do not reach. The
   run does not show whether the detector's offset lies beyond the sweep or
   the detector stops, because the bench saves no pd output.

2. **Detector bench stops at fast_hot.** The power-up run that gives the
   detector bench its starting point stops at 22.6 ns with a time step too
   small in an npn13G2 of the monitor-load flip-flop (``xmon.xq21``), after
   the self-heating model has reported a NaN temperature. No figure of the
   loop path or the detector is read at this crossing, because the block
   benches stop at the first failure.

3. **c2c misses the low end of its window at slow_cold.** The points at
   0.55, 0.60 and 0.65 V fail (duty 0, 9 and 36%), and the lowest passing
   common mode is 0.70 V. This is the open case of the c2c speed note, seen
   again at the crossing.

5. CPU time
-----------

The CPU time of each run of run x1 is given below in CPU-minutes. The
machine was shared with other simulations, so the figures run high against a
quiet machine.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bench
     - slow_cold
     - fast_hot
     - wcs_ff
     - bcs_ss
   * - line
     - 7.38
     - 8.70
     - 6.14
     - 8.00
   * - block benches
     - 7.33
     - 6.37
     - 8.42
     - 8.92
   * - c2c
     - 1.30
     - 1.23
     - 1.21
     - 1.19

6. Later netlists
-----------------

Run x2 repeated every bench on the schematic netlists and SPICE levels as
they stood when run x1 had ended. It differs from run x1 in the unit cell,
the detector level with its own dummy cell, and a detector sweep widened to
±15 ps with early read after the held cycles. Every bench ran to the end.
The detector offsets of -5.19 ps at slow_cold and 8.01 ps at fast_hot show
that the sweep of run x1 was too narrow at slow_cold, and 8.01 ps sits at
the architecture's 8 ps budget for the offset after the dummy. The c2c still
fails 0.55 to 0.65 V at slow_cold. The figures of run x2 are given below,
all from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - wcs_ff
     - bcs_ss
   * - line span (ps)
     - at least 1400
     - 2350
     - 1738
     - 2365
     - 1641
   * - smallest cell swing (mV)
     - at least 255
     - 271.4
     - 287.5
     - 284.6
     - 306.2
   * - largest cell swing (mV)
     - at most 345
     - 298.2
     - 302.9
     - 311.9
     - 322.9
   * - unit cell (ps)
     -
     - 53.9
     - 40.1
     - 54.3
     - 37.9
   * - tap 29 from ck_line (ps)
     -
     - 2382
     - 1765
     - 2399
     - 1667
   * - F (ps)
     -
     - 750.7
     - 571.5
     - 757.6
     - 538.8
   * - interpolator intrinsic (ps)
     -
     - 201.1
     - 160.3
     - 203.7
     - 147.6
   * - pd offset (ps)
     -
     - -5.19
     - 8.01
     - -3.52
     - 0.49
   * - divider latency (ps)
     -
     - 1176.2
     - 711.5
     - 777.8
     - 905.8
   * - division at lclk
     - 16
     - 16.00
     - 16.00
     - 16.00
     - 16.00
   * - lock code at 1.6 GHz
     -
     - 83
     - 161
     - 81
     - 178
   * - vbt (V)
     -
     - 1.035
     - 0.919
     - 1.024
     - 1.014
   * - c2c failed points within 0.55 to 0.85 V
     - none
     - 3
     - 0
     - 0
     - 0
   * - c2c lowest passing common mode (mV)
     - at most 550
     - 700
     - 550
     - 550
     - 550

Run x2 took 7.91, 9.13, 6.53 and 8.73 CPU-minutes for the line bench,
8.26, 8.34, 9.42 and 9.64 for the block benches, and 1.29, 1.23, 1.21 and
1.19 for the c2c bench, in the order of the table.
