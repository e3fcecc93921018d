Crossed corners
===============

The locked corners pair slow transistors with a hot, low supply and high
passives (ss: 0.665 V, 125 C, ``res_scale`` and ``cap_scale`` 1.2), and fast
transistors with a cold, high supply and low passives (ff: 0.735 V, -40 C,
0.8). The specification allows any supply from 0.665 to 0.735 V, any
temperature from -40 to 125 C and ±20 % on every resistor and capacitor, so
each block's shortest benches were also run once at four crossings that the
locked corners do not cover.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - ``res_scale`` and ``cap_scale``
     - Values that replace the corner's
   * - X1, slow and cold
     - ss
     - 0.665
     - -40
     - 1.2
     - ``temp=-40`` of ss
   * - X2, fast and hot at low supply
     - ff
     - 0.665
     - 125
     - 0.8
     - ``vdd=0.665``, ``temp=125`` of ff
   * - X3, high passives, fast transistors
     - ff
     - 0.735
     - -40
     - 1.2
     - ``res_scale=1.2``, ``cap_scale=1.2`` of ff
   * - X4, low passives, slow transistors
     - ss
     - 0.665
     - 125
     - 0.8
     - ``res_scale=0.8``, ``cap_scale=0.8`` of ss

``wire_scale`` stays 1 at every crossing. These runs are outside CI, and every
figure below is from the schematic. You can repeat them all with ``make
crossed``, which takes about 1.3 CPU hours.

Runs
----

Signoff benches take a crossing as the values that replace those of the
corner, for example::

    signoff sim signoff/imphase.toml ctle --corner ss --at temp=-40
    signoff sim signoff/imphase.toml model --corner ff --at vdd=0.665 --at temp=125

signoff writes the header of the crossing (process models of the corner,
``.temp`` and ``.param vdd`` replaced, the other parameters kept) into the run
folder, and a project row carries the same values in its ``at`` key. The design
decks are run with the same values through ``imphase.spice``, whose header
takes ``temp`` and ``vdd`` as well as the passive and wire scales::

    python3 -m imphase.spice benches/design/slicer_trip.sp --corner ss --set temp=-40
    python3 -m imphase.spice benches/design/demux_single.sp --corner ff --set res_scale=1.2 \
        --set cap_scale=1.2 --out build/run/crossed/X3/demux_single
    python3 -m imphase.dividers --single build/run/crossed/X3/demux_single

The decks are ``bias_tb.sp`` (``bias``), ``cml2cmos_tb.sp`` and
``cml2cmos_park.sp`` (``cml2cmos``), ``dcdb_steps.sp`` (``dcdb``),
``slicer_dynamic.sp`` and ``slicer_trip.sp`` (``slicer``) and
``demux_single.sp`` (``demux``), whose waveform ``imphase.dividers --single``
reads for bit errors and first-stage slack. ``rx_term`` and ``ctle`` are run through bench
``ctle``, and ``refbuf`` and ``pi`` through the clock run of bench ``model``,
which carries both phase paths with their slicer and demux clock loads from the
reference to the slicer clock pins. Bench ``model`` then runs the logic on the
model with the parameters that it measured at the crossing.

The ss and ff columns of each table come from the design notes of the block
(``bias.rst``, ``cml2cmos.rst``, ``dcdb.rst``, ``slicer.rst``, ``demux.rst``,
``ctle_bench.rst``) and from the last CI figures in the README. The CPU row is
that of the whole command.

Results
-------

.. list-table:: Bench ``ctle`` (``rx_term``, ``ctle``, four slicers, ``bias``)
   :header-rows: 1

   * - Figure
     - ss
     - X1
     - X4
     - ff
     - X2
     - X3
   * - Eye height (mV), row at least 60 at ss
     - 297.9
     - 379.8
     - 239.1
     - 295.7
     - 221.4
     - 357.8
   * - Eye width (UI), row at least 0.5 at ss
     - 0.929
     - 0.906
     - 0.964
     - 0.963
     - 0.964
     - 0.916
   * - Half opening over ±12.2 ps (mV)
     - 119.4
     - 156.7
     - 102.0
     - 134.9
     - 96.4
     - 151.5
   * - Half opening over ±16.2 ps (mV)
     - 102.4
     - 135.4
     - 89.9
     - not recorded
     - 85.5
     - 130.2
   * - Bit boundary to crossing (ps)
     - 40.9
     - 39.7
     - 35.5
     - 32.4
     - 34.6
     - 38.9
   * - Output common mode (mV)
     - 470.3
     - 476.5
     - 491.1
     - 531.9
     - 465.7
     - 522.7
   * - CTLE supply current (mA)
     - 2.028
     - 1.963
     - 2.718
     - 3.173
     - 3.115
     - 2.212
   * - CPU (s)
     -
     - 153
     - 132
     -
     - 170
     - 157

``rx_term`` and ``ctle`` work at every crossing. The smallest eye is at X2,
where the hot, low supply takes gain from the fast transistors: 221.4 mV high,
161 mV above the 60 mV row that holds at ss, and 0.964 UI wide against 0.5 UI.
At X4 the eye is 239.1 mV, 59 mV below that of ss, because the lower load
resistance takes gain that the higher tail current does not give back. The cold
crossings open the eye further than ss. The half opening over ±16.2 ps stays at
least 85.5 mV against the 20 mV design target.

.. list-table:: ``benches/design/bias_tb.sp``
   :header-rows: 1

   * - Figure
     - ss
     - X1
     - X4
     - ff
     - X2
     - X3
   * - Line voltage (V)
     - 0.3957
     - 0.4065
     - 0.4390
     - 0.3952
     - 0.3825
     - 0.3640
   * - Line error against an ideal line (%)
     - -1.1
     - -3.3
     - -8.7
     - +0.8
     - +0.3
     - +4.1
   * - ``ctle`` tail, 250 fins (mA)
     - 1.927
     - 1.896
     - 2.584
     - 2.962
     - 2.930
     - 2.065
   * - Block supply current (uA)
     - 99.4
     - 97.0
     - 137.8
     - 151.1
     - 150.6
     - 103.8
   * - Block supply current, ``pd`` high (uA)
     - 0.57
     - 0.001
     - 0.620
     - 0.001
     - 0.938
     - 0.001
   * - Start-up to 1 % (ns)
     - 2.82
     - 2.52
     - 1.54
     - 1.19
     - 1.32
     - 2.15
   * - CPU (s)
     -
     - 3
     - 3
     -
     - 3
     - 3

``bias`` works and starts within 2.52 ns at every crossing, against the 60 ns
allowed. Its line error against an ideal line grows at the crossings, to -3.3 %
at X1, +4.1 % at X3 and -8.7 % at X4, because the drain voltages of the mirrors
follow the supply, the threshold and the reference current (20
uA/``res_scale``), which the stacked mirrors only reduce (``bias.rst``). No row
holds the line error, and every consumer's own figure at the crossing includes
it. With ``pd`` high the block draws 0.94 uA at X2, the leakage of the fast
devices at 125 C.

.. list-table:: ``benches/design/cml2cmos_tb.sp`` and ``cml2cmos_park.sp``
   :header-rows: 1

   * - Figure
     - ss
     - X1
     - X4
     - ff
     - X2
     - X3
   * - Delay to ``outp`` (ps)
     - 28.1
     - 25.9
     - 19.3
     - 13.1
     - 16.0
     - 20.0
   * - Delay to the ``dcdb`` output (ps)
     - 71.2
     - 63.0
     - 57.2
     - 35.2
     - 43.9
     - 45.2
   * - High time less 62.5 ps, ``outp`` (ps)
     - 0.20
     - 0.82
     - 0.36
     - 0.99
     - 0.36
     - 0.89
   * - High time less 62.5 ps, ``dcdb`` output (ps)
     - -0.33
     - 0.25
     - -0.04
     - 0.15
     - -0.22
     - 0.15
   * - Converter supply current (uA)
     - 476
     - 378
     - 585
     - 760
     - 747
     - 577
   * - Parked converter current (uA)
     - 0.49
     - 0.000
     - 0.485
     - 0.001
     - 0.936
     - 0.001
   * - Parked ``outp`` and ``outn`` (V)
     - 0.000, 0.665
     - 0.000, 0.665
     - 0.000, 0.665
     - 0.000, 0.735
     - 0.000, 0.665
     - 0.000, 0.735
   * - CPU (s)
     -
     - 15
     - 15
     -
     - 21
     - 19

.. list-table:: ``benches/design/dcdb_steps.sp``
   :header-rows: 1

   * - Figure
     - ss
     - X1
     - X4
     - ff
     - X2
     - X3
   * - Mean step (ps)
     - 0.555
     - 0.549
     - 0.382
     - 0.451
     - 0.426
     - 0.806
   * - Delay, code 0 to code 3, rising (ps)
     - 46.3 to 48.0
     - 40.4 to 42.0
     - 40.2 to 41.4
     - 23.1 to 24.5
     - 29.2 to 30.5
     - 26.5 to 29.0
   * - Output edges, rise and fall (ps)
     - 18.0, 16.6
     - 14.0, 14.0
     - 13.3, 12.3
     - 6.3, 6.4
     - 8.6, 8.3
     - 8.4, 8.6
   * - CPU (s)
     -
     - 68
     - 47
     -
     - 70
     - 67

.. list-table:: Clock run of bench ``model`` (``refbuf``, both ``pi``, ``cml2cmos``, ``dcdb``, slicer and demux clock loads)
   :header-rows: 1

   * - Figure
     - ss
     - X1
     - X4
     - ff
     - X2
     - X3
   * - Data clock phase at code 64, modulo 125 ps (ps)
     - 23.45
     - 13.60
     - 121.33
     - 96.28
     - 106.97
     - 119.36
   * - Mean step, codes 64 to 124 (ps)
     - 0.460
     - 0.464
     - 0.459
     - 0.473
     - 0.462
     - 0.462
   * - Steps, codes 104 to 107 (ps)
     - 0.59, 0.58, 0.55
     - 0.58, 0.59, 0.57
     - 0.41, 0.40, 0.36
     - 0.45, 0.49, 0.49
     - 0.46, 0.44, 0.43
     - 0.77, 0.88, 0.99
   * - Step from code 107 to 108, estimated (ps)
     - +0.01
     - +0.11
     - +0.43
     - +0.51
     - +0.52
     - -0.83
   * - Divider latency (ps)
     - 455.9
     - 438.9
     - 439.7
     - 391.0
     - 407.5
     - 398.6
   * - Slicer trim step (mV)
     - 1.971
     - 1.538
     - 1.690
     - 1.949
     - 2.163
     - 2.157
   * - Bias start-up (ns)
     - 2.817
     - 2.518
     - 1.538
     - 1.192
     - 1.323
     - 2.152

``refbuf``, ``pi``, ``cml2cmos`` and ``dcdb`` work at every crossing. Every
converter output parks at the rails and its high time stays within 0.9 ps of
half a period. The ``dcdb`` step grows with the passives when the transistors
are fast, because its leg currents come from the bias lines (20
uA/``res_scale``) and its loads scale with ``cap_scale``. At X3 the mean step
of ``dcdb_steps.sp`` is 0.806 ps against 0.451 ps at ff and 0.555 ps at ss, and
the clock run gives steps of 0.77, 0.88 and 0.99 ps from code 104 to 107. At X4
the step falls to 0.382 ps for the same reason. If codes 108 to 111 repeat
those steps, half the change from code 104 to 112 less the change from 104 to
107 is the step from 107 to 108, where the delay buffer returns to its first
leg and the interpolator takes its next step. That estimate is -0.83 ps at X3,
so the clock moves back at every wrap of ``code[1:0]``. Its size is within the
2.2 ps of row ``phase_step``, but the phase rows are held by bench ``phase``,
which was not run at the crossings, so the sweep at X3 is open. The model locks
at X3 on its fit of these codes.

.. list-table:: ``benches/design/slicer_dynamic.sp`` and ``slicer_trip.sp``
   :header-rows: 1

   * - Figure
     - ss
     - X1
     - X4
     - ff
     - X2
     - X3
   * - Clock-to-q, 1 mV (ps)
     - 60.3
     - 50.9
     - 54.3
     - 30.4
     - 39.3
     - 33.3
   * - Clock-to-q, 10 mV (ps)
     - 54.4
     - 46.0
     - 48.7
     - 27.2
     - 35.1
     - 30.0
   * - Clock-to-q, 100 mV (ps)
     - 48.8
     - 41.8
     - 43.3
     - 24.5
     - 31.0
     - 27.2
   * - First output, 1 mV (ps)
     - 47.7
     - 40.9
     - 45.6
     - 25.6
     - 32.6
     - 27.3
   * - Supply current, 1 mV (uA)
     - 89
     - 79
     - 89
     - 100
     - 101
     - 101
   * - Trip point at code 0 (mV)
     - -0.51
     - -0.24
     - -0.65
     - -0.31
     - -0.79
     - -0.24
   * - Trim range from code 0 (mV), row at least 40 each way
     - +58.6, -60.3
     - +48.2, -48.5
     - +55.0, -56.1
     - +59.5, -59.7
     - +64.3, -64.9
     - +62.9, -63.1
   * - Smallest step, codes 16 to 31 (mV)
     - 1.69
     - 1.45
     - 1.61
     - 1.80
     - 1.86
     - 1.87
   * - CPU (s)
     -
     - 471
     - 339
     -
     - 446
     - 444

``slicer`` works at every crossing, and its clock-to-q stays below that of ss
(60.3 ps at 1 mV), the largest being 54.3 ps at X4. The trim range is smallest
at X1, +48.2 and -48.5 mV from code 0 against the 40 mV row
(``slicer_trim_range``), because the trim step falls from 1.97 mV at ss to 1.45
to 1.54 mV at -40 C. It is met there with 8 mV to spare, against 18.6 mV at ss.

.. list-table:: ``benches/design/demux_single.sp``, read with ``python3 -m imphase.dividers --single``
   :header-rows: 1

   * - Figure
     - ss
     - X1
     - X4
     - ff
     - X2
     - X3
   * - Bit errors in the captured words
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Setup slack (ps)
     - 72
     - 69
     - 69
     - 50
     - 57
     - 53
   * - Hold slack (ps)
     - 16
     - 22
     - 20
     - 46
     - 37
     - 43
   * - First-stage sampling after rising ``clk`` (ps)
     - 112 to 129
     - 109 to 123
     - 109 to 125
     - 90 to 99
     - 97 to 108
     - 93 to 102
   * - ``q`` settled after ``ck2g`` rises (ps)
     - 73 to 77
     - 65 to 67
     - 59 to 61
     - 31 to 32
     - 39 to 40
     - 38 to 39
   * - CPU (s)
     -
     - 81
     - 57
     -
     - 69
     - 81

``demux`` captures every word without error at every crossing. The hold slack
of 16 ps at ss stays the smallest, and no crossing comes below 20 ps of hold or
53 ps of setup.

.. list-table:: Bench ``model`` (model estimates on the parameters measured at the crossing)
   :header-rows: 1

   * - Figure
     - ss
     - X1
     - X4
     - ff
     - X2
     - X3
   * - Bit errors and slips in the lock runs
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - Bits after lock
     - 8,000,000
     - 8,000,000
     - 8,000,000
     - 8,000,000
     - 8,000,000
     - 8,000,000
   * - Smallest data margin in the lock runs (mV)
     - 118.5
     - 162.1
     - 95.8
     - 128.5
     - 88.0
     - 153.5
   * - Worst cold training (us), row at most 5
     - 0.724
     - 0.755
     - 0.755
     - 0.724
     - 0.724
     - 0.724
   * - Worst resume (ns), row at most 300
     - 129
     - 97
     - 97
     - 129
     - 97
     - 97
   * - Calibration residual (mV), row at most 12
     - 2.90
     - 1.80
     - 2.56
     - 1.80
     - 2.56
     - 2.38
   * - CPU (s)
     -
     - 422
     - 392
     -
     - 395
     - 425

On the parameters measured at each crossing the model locks at ±300 ppm with ±4
ps of spacing error and no error or slip in 8,000,000 bits, trains in at most
0.755 us and resumes in at most 97 ns (model estimates, with the noise and
jitter that the README states). The smallest data margin falls to 88.0 mV at X2
and 95.8 mV at X4, where the CTLE eye is smallest, against 118.5 mV at ss.

Open
----

Two cases need benches that the crossings did not run:

- bench ``phase`` at X3, where the delay buffer's steps reach 0.99 ps and the
  code sweep is estimated to step back by 0.83 ps at every wrap of
  ``code[1:0]``,
- the trim range at X1 (48 mV each way against the 40 mV row) with the seeds
  of bench ``slicer``, when that bench holds row ``slicer_trim_range``.
