.. ===========================================================================
.. pd_aperture_resize.rst     detector offset after the power re-size
.. ===========================================================================

Detector offset after the power re-size
=======================================

With 2.0 kohm loads and half-unit clock followers, the master's data time
constant grew by half while the 1.0 kohm clock RC stayed, and early flipped
only when fb lagged ck_pd by 20.3 ps at typical (schematic,
``char_pd.sp`` driven as ``characterise.py`` runs it, with the skew sweep
widened to 40 ps). The clock RC resistors R3 and R4 are now 3.5 kohm. A
2.5 kohm value gave 8.3 ps, and 3.5 kohm gives 1.6 ps with 0.5 ps of
hysteresis (same bench, typical). ``pd_dummy`` carries the same values.

The 3.5 kohm clock RC does not hold over the corners. The offset is -1.5 ps
at tt and +9.1 ps at slow (run mw, sweep widened to +-10 ps in 1 ps steps),
so at slow the detector never flips inside the +-5 ps sweep of the block
benches. Each kohm of clock RC moves the offset by 7 ps at tt but by 13 ps at
slow (runs v0 and v2 below), so the RC's delay into the clock-pair bases does
not track the master's data delay. The table below lists the attempts
(schematic, same bench with the sweep widened to +-20 ps in 2.5 ps steps
unless marked, the detector's flip-flop changed alone, the divider and the
monitor load kept).

.. list-table::
   :header-rows: 1

   * - Run
     - Followers
     - Clock RC
     - MIM on each clock base
     - tt (ps)
     - slow (ps)
   * - v0 (mw)
     - 0.11 mA
     - 3.5 kohm
     - none
     - -1.5 (1 ps steps)
     - +9.1 (1 ps steps)
   * - v1
     - 0.21 mA
     - 3.5 kohm
     - none
     - -4.3
     - +4.8
   * - v2
     - 0.11 mA
     - 2.0 kohm
     - none
     - -12.0
     - -10.8
   * - v3
     - 0.11 mA
     - 2.0 kohm
     - 6.0 fF
     - -4.7 (1 ps steps)
     - +2.8 (default sweep)
   * - v4
     - 0.16 mA
     - 2.0 kohm
     - 7.3 fF
     - -7.0
     - +1.7
   * - v5
     - 0.21 mA
     - 2.0 kohm
     - 8.6 fF
     - -4.3
     - +1.8
   * - v6
     - 0.11 mA
     - 2.0 kohm
     - 7.3 fF
     - -2.5 (1 ps steps)
     - +5.8 (1 ps steps)

A clock RC equal to the master loads (v2) tracks the master between tt and
slow to 1.2 ps, but leaves the clock path 12 ps early. Both added clock delays
tried (a larger RC and a MIM capacitor on the clock bases) grow faster at slow
than at typical, and the best spread between tt and slow is about 7 ps (v3).
Run v3 gives -5.3 ps at fast (1 ps steps), close to tt, but at slow process
and 0 C it never flips inside +-10 ps, so its offset lies below -10 ps there
against +2.8 ps at 110 C. Temperature, more than process, moves the offset.
Outside +-2 ps the 2.5 ps steps resolve a flip only to about 1.3 ps.

No sizing that puts tt, slow and fast within +-3 ps has been found, so the
cells keep the 3.5 kohm clock RC and the slow corner still fails. Unit
followers in the detector's flip-flop and its dummy cut the spread by 1 to
3 ps (v1), but their four followers add about 0.4 mA to the 3.51 mA that the
detector, the divider and the monitor load draw at typical (schematic,
development flip-flop bench ``ffbench.sp``, run f1), which exceeds the
3.8 mA allowed for the three.

The power-up run of the same bench at fast process, 110 C and 2.375 V stopped
with a time step too small at Q21 of the monitor load, a plain ``cml_ff``
(run v3 at that crossing, 22.6 ns into the run). Its cause has not been found,
and the crossing had no offset figure then. Run x2 of the crossing benches
later ran the detector bench through at that crossing and read an offset of
8.01 ps (Crossings, section 6, schematic).

With the cells as they are, the +-5 ps sweep that ``characterise.py`` then
ran reported no flip at tt (run m), although the widened sweep finds it at
-1.5 ps (run mw). Only three cycles follow the flip before the sweep ends,
which is likely fewer than the latency from the sampler to early. The block
benches now sweep +-15 ps (``SKEW_FAR``), and the offset at slow, at or over
the 8 ps of the static-error budget, stands in ``signoff/pending``
(``pd_offset_slow``).
