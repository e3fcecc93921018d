Phase bench
===========

``benches/phase.py`` measures the sampling clocks of both phase paths over all
256 codes, on transistors, with the loads that the paths drive in the lane.
Signoff runs it at each corner with its header and leaf netlists. Outside
signoff you run it as::

    python3 benches/phase.py --corner tt

which writes the deck, the leaf netlists and the results into
``build/run/phase-tt``. ``--set wire_scale=2`` overrides a header parameter and
``--step`` sets the largest transient step (1 ps by default) for timing trials.

Deck
----

The deck holds ``benches/parts/refclk.sp``, one ``refbuf`` and both paths
(``pi``, ``cml2cmos``, ``dcdb``), with the wire loads of ``rx_lane``. Each
``dcdb`` output drives one ``slicer`` clock pin and one ``demux`` clock pin, as
in the lane (``outp`` clocks D0 or E0, ``outn`` clocks D1 or E1). The slicers
see 0.51 V and 0.49 V through 200 Ohm, their trims are 0 and each slicer
output drives its demux. Every demux is held in reset through 1 kOhm. The
bias lines ``nb_ref``, ``nb_pi``, ``nb_dl`` and ``nb_trim`` are bench diodes of
2 fins, each fed with 20 uA/``res_scale``. Every code pin is driven through
1 kOhm from a PWL level source with 10 ps edges.

One transient runs the data code from 0 to 255 and then code 0 again, and the
edge path takes code + 64 in the same window. After 1 ns of settling each code
is held for two reference periods (250 ps). Only the second period is
measured, so every measured edge comes at least 125 ps after its code change.

Measurement
-----------

``imphase/phase_sweep.py`` reads the waveforms. In each window the delay of a
clock is taken from the latest rising crossing of ``ri_p`` through 0.45 V (the
reference's 50 % point) to the last rising crossing of the clock through
``vdd/2``, and the high time from the fall next to that rise. A window with no
settled rise or fall, or with rises out of step with the period, gives no
value, and the bench then prints only ``codes`` (the codes measured) and
``cpu_s`` and exits with 1.

The steps between adjacent codes are folded into half a period either side,
so a backwards step stays negative. The step into code 0 is the wrap from
255. The delays made continuous give ``turns``, the advance from code 0
through 255 back to code 0 in periods. The INL is the distance of each code's
delay from a line of 125/256 ps a code with its offset fitted, in degrees of
the 125 ps period.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``codes``
     - codes measured, 256 when every window gave a clock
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
     - largest change of the delay from the rise a period earlier, when a
       window holds two settled rises
   * - ``delay_0_ps``
     - delay from ``ri_p`` to the data clock at code 0
   * - ``cpu_s``
     - CPU seconds of the script and ngspice

The bench also writes ``phase_delays.txt`` in its run folder with the delay
and high time of both clocks for each window.

Failures met
------------

Cost far over the budget
  The budget of a sweep is 400 CPU s. The deck holds about 1,800 BSIM-CMG
  devices, two thirds of them in the four demuxes, and every device is
  evaluated at every Newton iteration although the demuxes are held in reset.
  The operating point needs source stepping and takes 88 s. The transient then
  costs about 85 s of CPU per simulated ns with a 1 ps largest step (a run of
  five codes), so the 65 ns sweep (257 windows of 250 ps after 1 ns) would
  take about 5,600 s at tt. The whole sweep with a 5 ps step took 2,743 s,
  still seven times the budget. Even one
  period a code would cost about 2,800 s at 1 ps. The budget cannot be met
  with the full demux loads, and the row needs a decision on the budget or the
  load.

Coarse steps move the steps
  On the same netlist, the delays of codes 0 to 4 at a 5 ps largest step were
  1.8 ps later than at 1 ps, and the level-boundary step into code 4 was
  0.29 ps against 0.85 ps. The in-level steps differed by up to 0.1 ps. At a
  0.5 ps step the same steps were within 0.004 ps of those at 1 ps and the
  delays 0.15 ps earlier. A step of 5 ps is therefore too coarse for the step
  and INL rows, and the bench uses 1 ps. The 5 ps sweep below shows that the bench works end to end, and its
  step figures carry errors of that size.

.. list-table:: Figures from the schematic, ``benches/phase.py --step 5``, tt, leaf netlists of 23:22 UTC
   :header-rows: 1

   * - Figure
     - Value
   * - ``codes``
     - 256
   * - ``turns``
     - 1.0014
   * - ``step_ps`` (into code 0, the wrap)
     - 1.704
   * - ``step_min_ps`` (into code 60)
     - -0.271
   * - ``inl_deg`` (at code 60)
     - 4.35
   * - ``mean_step_c0_ps`` to ``mean_step_c3_ps``
     - 0.486, 0.470, 0.502, 0.498
   * - ``boundary_step_max_ps``, ``boundary_step_min_ps``
     - 1.704, -0.271
   * - ``spacing_0_ps``, ``spacing_64_ps``, ``spacing_128_ps``, ``spacing_192_ps``
     - 31.20, 31.62, 31.83, 32.28
   * - ``spacing_error_ps``
     - 1.03
   * - ``duty_error_ps``, ``duty_error_edge_ps``
     - 1.93, 1.94
   * - ``delay_0_ps``
     - 88.75
   * - ``cpu_s``
     - 2,743

The quadrant boundaries (codes 0, 64, 128, 192) gave the largest steps, 1.2
to 1.7 ps, and the level boundaries alternate between large and small steps
within each quadrant. Four level boundaries step backwards (codes 32, 56, 60
and 252 at the 5 ps step), which the 1 ps sweep must confirm or clear.

Sweep stopped by the runner's time limit
  A whole sweep at tt at a 1 ps step (``benches/phase.py --corner tt``) was
  stopped after 3,600 s by the one-hour limit of the ngspice runner, with
  3,427 CPU s used on a shared machine, so no converged tt figures exist yet.
  The bench now gives its run five hours.
