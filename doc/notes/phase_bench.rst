Phase bench
===========

``benches/phase.py`` measures the sampling clocks of both phase paths over all
256 codes, on transistors, with the loads that the paths drive in the lane.
Signoff runs it at each corner with its header and leaf netlists, and again
with every wire load doubled for the ``_2x`` rows. Outside signoff you run it
as::

    python3 benches/phase.py --corner tt

which writes the decks, the leaf netlists and the results into
``build/run/phase-tt``. ``--set wire_scale=2`` overrides a header parameter,
``--jobs`` sets the number of ngspice runs side by side (four by default), and
``--step``, ``--codes``, ``--periods`` and ``--check-demux`` serve the timing
trials and the load check below.

Deck
----

``imphase/phase_sweep.py`` writes the deck. It holds
``benches/parts/refclk.sp``, one ``refbuf`` and both paths (``pi``,
``cml2cmos``, ``dcdb``), with the wire loads of ``rx_lane``. Each ``dcdb``
output drives one ``slicer_clock_load`` (``benches/parts/slicer_clock_load.sp``)
in place of the slicer and one ``demux_clock_load``
(``benches/parts/demux_clock_load.sp``) in place of the demux, as in the lane
(``outp`` clocks D0 or E0, ``outn`` clocks D1 or E1). The slicer part holds
the StrongARM core that the clock pin drives, with the slicer's own devices
and its trim voltages at code 0, and leaves out the SR latch, the output
buffers and the trim DAC. The demux part holds the stages that a demux clock
pin drives, with the demux's own devices. The slicer parts see 0.51 V and
0.49 V through 200 Ohm. Both parts were checked against whole slicers and
whole demuxes at a few codes (``doc/notes/phase.rst``).
The bias lines ``nb_ref``, ``nb_pi``, ``nb_dl`` and ``nb_trim`` are bench
diodes of 2 fins, each fed with 20 uA/``res_scale``. Every code pin is driven
through 1 kOhm from a PWL level source with 10 ps edges. The edge path takes
code + 64.

Every run takes its operating point with ``park`` high and releases it
through 1 kOhm with a 20 ps edge at the start of the transient. The deck
uses gear integration, the KLU solver and a largest step of 2 ps.

The model's clock run (``imphase/parameters.py``) builds its deck with the
same function, so the two share the loads, the wire loads, the park release
and the solver, and differ only in their codes and their times, and in the
1 ps step of the clock run.

Timing
------

A short probe run at code 0 (1 ns after the park release) gives the instant,
modulo the period, at which each clock rises. The sweep then runs in four
segments side by side, each in its own folder with its own operating point.
Segment k runs from code 64k - 1 to 64k + 63, so every step, the quadrant
boundaries and the wrap from 255 to 0 included, lies within one segment.

In a segment the first code is held until 1 ns after the park release. From
then on both paths take each new code together, 8 ps after the edge clock's
expected rise at the code before (about 39 ps after the data clock's rise),
so that each clock is read with both paths at the codes of its window. The
change instants move on by a period and one code step (0.488 ps) at a time,
and follow the clocks.

.. list-table:: Periods that each code is held
   :header-rows: 1

   * - Code
     - Periods
     - Reason
   * - ``code[1:0]`` of 1 to 3
     - 1
     - one delay leg moves
   * - level boundary, ``code[1:0]`` = 0
     - 2
     - an interpolator cell and three delay legs move. The first rise comes
       too soon for the cell's step, and the legs kick ``nb_dl``
   * - quadrant boundary (0, 64, 128, 192)
     - 6
     - a sign bit flips, and one pair of each interpolator carries no current
       at level 0, which settles slowest

Each code is read from the last rise of each clock before the next code
comes. That gives 336 periods, 42 ns in all.

Measurement
-----------

In each window the delay of a clock runs from the latest rising crossing of
``ri_p`` through 0.45 V (the reference's 50 % point) to the clock's rising
crossing of ``vdd/2`` in the last period of the window. That rise must be the
only one in that period, lie half a period or more into it and come 2 ps or
more before the next code. The high time is the period less the low time
before that rise. A window that breaks any of these gives no value, and the
bench then prints only ``codes`` (the codes measured) and ``cpu_s`` and exits
with 1. So does a failed probe run or segment.

The segments are joined at their shared codes: each segment is shifted so that
its first code meets the delay that the segment before read there, so each
step comes from within one segment. The steps between adjacent codes are
folded into half a period either side, so a backwards step stays negative.
The step into code 0 is the wrap from 255. The delays made continuous give
``turns``, the advance from code 0 through 255 back to code 0 in periods. The
INL is the distance of each code's delay from a line of 125/256 ps a code
with its offset fitted, in degrees of the 125 ps period. The spacing of the
edge clock after the data clock is read within each window.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``codes``
     - codes measured, 256 when every window gave both clocks
   * - ``turns``
     - advance from code 0 through 255 and back to 0, in periods
   * - ``step_ps``, ``step_min_ps``
     - largest step magnitude and smallest signed step, wrap included
   * - ``inl_deg``
     - largest INL magnitude
   * - ``mean_step_c0_ps`` to ``mean_step_c3_ps``
     - mean step into the codes with ``code[1:0]`` of 0 to 3
   * - ``boundary_step_max_ps``, ``boundary_step_min_ps``
     - largest and smallest step into a code with ``code[1:0]`` = 0
   * - ``spacing_0_ps`` to ``spacing_192_ps``
     - rise of the edge clock after the data clock at codes 0, 64, 128 and 192
   * - ``spacing_error_ps``
     - largest distance of that spacing from 31.25 ps over all codes
   * - ``duty_error_ps``, ``duty_error_edge_ps``
     - largest distance of the data (edge) clock's high time from 62.5 ps
   * - ``settle_ps``
     - largest change of a delay from the rise a period earlier, over the
       codes held three periods or more
   * - ``join_ps``
     - largest difference between two segments' readings of a shared code
   * - ``lag_min_ps``
     - shortest time from a read rise to the next code
   * - ``delay_0_ps``
     - delay from ``ri_p`` to the data clock at code 0
   * - ``cpu_s``
     - CPU seconds of the script and every ngspice run

The bench also writes ``phase_delays.txt`` in its run folder with the delay
and high time of both clocks at each code.

Check of the demux clock load
-----------------------------

The bench's own deck and timing were run at tt from code 5 to 12 once with
the load part and once with a whole demux held in reset (through 1 kOhm) on
each clock, from the schematic netlists of ``spice/``::

    python3 benches/phase.py --corner tt --codes 5-12 --check-demux

Both decks tie the slicers' ``park`` low (see the last failure below). The
part's delays were within 0.0003 ps of the whole demuxes' at every code and
both clocks, and its high times within 0.0003 ps. The probe and both runs
took 318 CPU s. Code 8 and 12 are level boundaries. The model's clock run
repeats an older form of this check at codes 5, 110 and 236
(``doc/notes/model_benches.rst``).

Timing trials
-------------

The bench's timing was compared at tt with a reference of two periods a code
at a 1 ps step, each code applied at a fixed instant and read at its second
period, on codes 62 to 77, which hold the quadrant boundary at 64 and the
level boundaries at 68, 72 and 76. Six periods a code at 1 ps on codes 62
to 70 stand for the settled delays::

    python3 benches/phase.py --corner tt --codes 62-77
    python3 benches/phase.py --corner tt --codes 62-77 --periods 2 --step 1
    python3 benches/phase.py --corner tt --codes 62-70 --periods 6 --step 1

They took 111, 182 and 314 CPU s with their probe runs, on the present
netlists. The steps into each code (ps, schematic) were:

.. list-table::
   :header-rows: 1

   * - Code
     - Data, bench
     - Data, two periods
     - Data, six periods
     - Edge, bench
     - Edge, two periods
     - Edge, six periods
   * - 63
     - 0.530
     - 0.553
     - 0.553
     - 0.553
     - 0.553
     - 0.552
   * - 64
     - 1.854
     - 1.859
     - 1.781
     - 1.825
     - 2.068
     - 1.785
   * - 65
     - 0.486
     - 0.384
     - 0.526
     - 0.514
     - 0.207
     - 0.523
   * - 66
     - 0.516
     - 0.594
     - 0.536
     - 0.513
     - 0.566
     - 0.536
   * - 67
     - 0.549
     - 0.541
     - 0.535
     - 0.547
     - 0.538
     - 0.535
   * - 68
     - 0.634
     - 0.553
     - 0.561
     - 0.522
     - 0.740
     - 0.563
   * - 69
     - 0.464
     - 0.513
     - 0.513
     - 0.546
     - 0.349
     - 0.511
   * - 70
     - 0.502
     - 0.544
     - 0.536
     - 0.523
     - 0.523
     - 0.536
   * - 71
     - 0.536
     - 0.534
     -
     - 0.541
     - 0.532
     -
   * - 72
     - 0.237
     - 0.375
     -
     - 0.198
     - 0.428
     -
   * - 73
     - 0.507
     - 0.397
     -
     - 0.545
     - 0.353
     -
   * - 74
     - 0.513
     - 0.526
     -
     - 0.518
     - 0.517
     -
   * - 75
     - 0.542
     - 0.532
     -
     - 0.543
     - 0.532
     -
   * - 76
     - 0.233
     - 0.392
     -
     - 0.192
     - 0.425
     -
   * - 77
     - 0.526
     - 0.392
     -
     - 0.564
     - 0.364
     -

Against the six-period run the bench's steps lie within 0.073 ps on the data
clock and 0.041 ps on the edge clock (at codes 64 and 68), and the
two-period reference within 0.142 ps and 0.316 ps (at code 65). The
reference is the less settled, because its changes fall at any phase of the
clock, so a code is read 125 to 250 ps after it was applied. From code 63 to
77 the data clock advanced 8.099 ps in the bench and 8.136 ps in the
reference. The step into code 64 read 1.854 ps in the bench against 1.781 ps
settled, so the largest step reads about 0.07 ps high. Away from the
boundaries the steps agree with the settled ones within 0.04 ps. The bench's
data clock still moved by 0.2 to 0.85 ps between the first and second period
of a level boundary, so its level-boundary steps carry up to about 0.07 ps
of settling, which the following in-level step returns. A third period at
every level boundary would cost about 250 CPU s more at ss, over the budget.
The quadrant boundaries, which give the largest steps, moved by 0.012 ps or
less in their sixth period at tt, 0.07 ps or less at ss and 0.003 ps or less
at ff.

Results
-------

Figures from the schematic netlists of ``spice/``, one run of
``benches/phase.py --corner CORNER --jobs 2`` at each corner, with
``--set wire_scale=2`` in the last three columns. The tt, ss and ff runs used
the ``pi`` netlist with complement inverters of 1 fin on its sign and cell
pins, and the three runs with doubled wires the present one, whose complement
inverters have 4 fins (``doc/notes/codestep.rst``). The larger inverters
speed the switching of a cell and leave its settled current alone. A tt run
on the present netlists gave 256 codes, 0.9994 turns, a largest step of
1.831 ps, 2.99 degrees of INL, a spacing error of 0.092 ps, ``settle_ps`` of
0.0095 ps and 944 CPU s. The tt, ss and ff runs were
made with ``settle_ps`` over every held code, so that figure is left out
here. Read from the same waveforms, the quadrant boundaries moved by 0.012 ps
(tt), 0.067 ps (ss) and 0.003 ps (ff) or less in their sixth period, and
``settle_ps`` was 0.013, 0.003 and 0.061 ps at tt, ff and ss with
wire_scale 2.

.. list-table:: Phase bench figures, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, wire_scale 2
     - ff, wire_scale 2
     - ss, wire_scale 2
   * - ``codes``
     - 256
     - 256
     - 256
     - 256
     - 256
     - 256
   * - ``turns``
     - 0.9995
     - 1.0007
     - 0.9997
     - 1.0000
     - 1.0000
     - 1.0027
   * - ``step_ps``
     - 1.837
     - 1.891
     - 1.469
     - 1.637
     - 1.895
     - 1.815
   * - ``step_min_ps``
     - 0.058
     - -0.314
     - -0.111
     - -0.311
     - -0.274
     - -0.704
   * - ``inl_deg``
     - 2.97
     - 6.35
     - 4.39
     - 4.09
     - 3.29
     - 8.15
   * - ``mean_step_c0_ps``
     - 0.374
     - 0.371
     - 0.518
     - 0.161
     - 0.352
     - 0.099
   * - ``mean_step_c1_ps``
     - 0.516
     - 0.481
     - 0.466
     - 0.553
     - 0.500
     - 0.560
   * - ``mean_step_c2_ps``
     - 0.530
     - 0.544
     - 0.473
     - 0.603
     - 0.527
     - 0.618
   * - ``mean_step_c3_ps``
     - 0.533
     - 0.557
     - 0.496
     - 0.636
     - 0.574
     - 0.682
   * - ``boundary_step_max_ps``
     - 1.837
     - 1.891
     - 1.469
     - 1.637
     - 1.895
     - 1.815
   * - ``boundary_step_min_ps``
     - 0.058
     - -0.314
     - -0.111
     - -0.311
     - -0.274
     - -0.704
   * - ``spacing_error_ps``
     - 0.126
     - 0.419
     - 0.104
     - 0.206
     - 0.041
     - 0.453
   * - ``duty_error_ps``
     - 0.530
     - 1.110
     - 0.797
     - 0.687
     - 0.890
     - 2.173
   * - ``duty_error_edge_ps``
     - 0.576
     - 0.459
     - 0.678
     - 0.809
     - 0.849
     - 1.712
   * - ``join_ps``
     - 0.018
     - 0.024
     - 0.009
     - 0.003
     - 0.005
     - 0.098
   * - ``lag_min_ps``
     - 7.68
     - 5.83
     - 7.08
     - 6.83
     - 7.87
     - 5.39
   * - ``delay_0_ps``
     - 87.66
     - 116.49
     - 64.70
     - 98.75
     - 72.78
     - 7.71
   * - ``cpu_s``
     - 1,170
     - 1,295
     - 1,395
     - 1,142
     - 1,262
     - 1,209

Every row holds at each of these runs: 256 codes, 0.9995 to 1.0027 turns, a
largest step of 1.47 to 1.90 ps against 2.2 ps, and 2.97 to 8.15 degrees of
INL against 16 degrees. The steps carry the settling error of the timing
trials above, about 0.07 ps on the quadrant and level-boundary steps at tt.
The largest steps are the quadrant boundaries at every corner, and at ff the
level boundaries at codes 100 and 228 come within 0.02 ps of them. At ss the level boundaries step least (0.37 ps on average,
0.10 ps with doubled wires) and some step backwards, by up to 0.31 ps (0.70 ps
with doubled wires) at codes 92, 96, 220 and 224.

``join_ps`` compares a code read one period after its change, at the end of
one segment, with the same code read 1 ns after the park release at the start
of the next. It was 0.003 to 0.024 ps, and 0.098 ps at ss with doubled wires,
where the steps read one period after a change are least settled.

The CPU seconds include the probe and the four segments, on a machine that
other work shared. A segment of 65 codes takes about 8,600 time points. The
same run varies by about 15 % with the load on the machine, and ff, run while
it was busiest, was the costliest at 1,395 CPU s against the budget of
1,500 s. With two ngspice runs side by side a run took 10.8 to 12.5 minutes
of wall time.

Failures met
------------

Cost far over the budget
  With four whole demuxes held in reset the deck held about 1,800 BSIM-CMG
  devices and cost about 85 CPU s per simulated ns at a 1 ps step, so a
  sweep of two periods a code took about 5,600 CPU s at tt. A whole sweep at
  tt was stopped after 3,600 s by the runner's time limit. The fix was the
  demux clock load part, one period a code at most codes, the KLU solver
  (25 % less CPU for the same time points and delays) and a 2 ps step.

Coarse steps move the steps
  On the old deck, the delays of codes 0 to 4 at a 5 ps largest step were
  1.8 ps later than at 1 ps, and the level-boundary step into code 4 was
  0.29 ps against 0.85 ps. In trial decks at tt a 3 ps step (with
  ``trtol=1``) read the step into code 64 as 2.36 ps against 2.09 ps at 1 ps
  in the same timing, and saved only 8 % against 2 ps, so the bench stays at
  2 ps.

One period a code misreads the level boundaries
  In trial decks at tt with every code held one period, changed 15 ps after
  its own clock's rise, the step into code 64 read -0.15 ps against 1.81 ps
  after four periods, and the step into code 68 0.11 ps against 0.56 ps: the
  interpolator's cell step needs more than the 60 ps left before its next
  zero crossing. Changing the interpolator's pins right after its zero
  crossing overshot instead (+0.26 ps at code 64), and at 20 ps after it the
  change disturbed the edge still on its way through ``cml2cmos``
  (-0.3 ps at code 67). Holding the level boundaries for two periods fixed
  both, and the interpolator's pins now change with the delay buffer's.

Each path on its own change instants
  With each path's code changed 8 ps after its own clock's rise, the edge
  clock was read after the data path had taken the next code, and at ss a
  segment's first code read 0.85 ps late because the edge path's jump from
  255 to 0 came before the data clock's read rise. ``turns`` read 0.9927.
  Both paths now change together after the edge clock's rise, and ``join_ps``
  fell to 0.024 ps.

Probe too short at ss
  At ss the clocks start 380 ps after the park release, so a 500 ps probe
  held one rise only and the bench failed. The probe runs 1 ns.

Whole demuxes and parked slicers
  With whole demuxes held in reset, the operating point failed (gmin and
  source stepping, then the transient operating point) whenever the slicers'
  ``park`` was high, and at code 62 even with it low. The check of the load
  part therefore ties the slicers' ``park`` low in both of its decks, which
  the slicers' clock pins do not see, and runs from a code where the
  operating point converges.
