Code-step bench
===============

``benches/codestep.py`` steps the phase code while the clocks run and measures
how far each sampling edge lands from the old and the new phase. The code
pins are driven from a register of the kit's standard cells, clocked where
``rclk`` rises in the lane, so every pin switches with a register's
clock-to-output spread through the pin's real load. Signoff runs it at ss and
ff with its header and leaf netlists. Outside signoff you run it as::

    python3 benches/codestep.py --corner ss

or ``make codestep`` for both corners. Each run writes its decks, waveforms and
the table of judged edges (``walk/codestep_steps.txt``) into
``build/run/codestep-CORNER``. The whole walk is one ngspice run.

Deck
----

The deck holds ``benches/parts/refclk.sp``, one ``refbuf`` and both phase paths
(``pi``, ``cml2cmos``, ``dcdb``) with the wire loads of ``rx_lane``. Each
``dcdb`` output drives a slicer clock pin and a demux clock pin, as in the
lane (``outp`` clocks D0 or E0, ``outn`` clocks D1 or E1). D0 is the whole
``demux``, because its ``ck2g`` output clocks the register, and its data input
is held low through 1 kOhm. The other three demuxes are
``benches/parts/demux_clock_load.sp``, and the four slicers are
``benches/parts/slicer_clock_load.sp``, the StrongARM core that the clock pin
drives, as in the phase bench. The slicer parts see 0.51 V and 0.49 V through
200 Ohm. The bias lines are bench diodes
of 2 fins fed with 20 uA/``res_scale``, as in the phase bench.

The operating point is taken with ``park`` high and D0's divider in reset,
on the circuit with every pin on its driver alone at the first code. The
flip-flops of the moving bits get their own operating point, each held set or
reset at its first level with ``rclk`` low. The transient starts from both sets
of node voltages with no operating point of its own (``uic``), because with
the flip-flops in the circuit that operating point failed its gmin stepping
and took 105 CPU s of source stepping at ff. ``park`` is released at 20 ps, a
reset pulse from 10 to 200 ps sets the register to the first codes, and the
divider is released at 300 ps. A resistor of 1 GOhm on every node
(``rshunt``) gives both operating points an answer at ff.

Register
--------

Every code pin of both paths comes from one bit of the register in
``benches/parts/code_register.sp``. A bit is the kit's ``DFFASRHQNx1`` with its
``QN`` driving an ``INVx2`` onto the pin, which is how a registered output port
with an asynchronous reset maps onto the kit's cells. Each pin has 5 fF of
wire, as the lane gives the wires from the demuxes to the logic. The kit's
cells are read from ``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.cdl`` at every
run, renamed for ngspice and given junctions by the project's rule. A bit
that keeps its level through the walk is its ``INVx2`` alone, with its input
where ``QN`` would sit.

``rclk`` rises one toggle flip-flop clock-to-output after a rising edge of
``ck2g_d`` and then passes the clock tree. The bench takes ``ck2g_d`` from D0
and passes it through a ``BUFx2`` that stands for the toggle flip-flop and two
``BUFx4`` for the tree. Every rising edge of ``ck2g_d`` clocks the register,
so that a code can change every 500 ps rather than every 1 ns at the phase of
the clock where ``rclk`` rises. The clock tree of the logic is not built, so
this insertion delay is an assumption. The bench prints it (``rclk_delay_ps``)
with the position of the register clock after the rise of ``ck_dp``
(``rclk_after_ck_dp_ps``), the largest delay from the register clock to a pin
(``pin_delay_ps``) and the largest spread of the pins of one load
(``pin_skew_ps``).

The register's inputs are ideal sources that move midway between register
clock edges. Where ``rclk`` rises at each corner is set in
``imphase/codestep.py`` from runs of the bench, and a run in which an input
moves within 100 ps of a register clock edge is refused. Every pin that moves
is checked at the decoded level of each code before the next load.

Steps
-----

The walk starts from data code 64 out of reset and steps every 500 ps. The
data code steps across 63|64 and 191|192, which steps the edge code across
127|128 and 255|0, so each quadrant boundary is stepped in one path. The steps
by 8 start or end at level 14, where two cells change sides with the sign, and
the steps by 1 cross in both directions. Each half of the walk ends with a
step of half a period. It stands for the first ``rclk`` edge after resume from
a register that no longer holds the decoded code.

.. list-table::
   :header-rows: 1

   * - Data codes
     - Edge codes
     - Steps
   * - 64, 56, 64, 63, 191, 192, 184, 192, 64
     - 128, 120, 128, 127, 255, 0, 248, 0, 128
     - -8, +8, -1, half, +1, -8, +8, half

The first half-period step moves the data clock, and with it D0's divider and
``rclk``, by half a clock period, so the later loads come up to 62.5 ps after
the times that ``imphase/codestep.py`` expects. The run ends a load period and
half a clock period after the last expected load for that reason.

Measurement
-----------

The slicers sample on the rising edge of their own clock, D0 and E0 on
``ck_dp`` and ``ck_ep`` and D1 and E1 on the complements ``ck_dn`` and
``ck_en``. The edges that count are therefore the rising crossings of all four
clocks through ``vdd/2`` at the slicer clock pins.

For a step loaded at a register clock edge, the old phase of each clock is the
circular mean of its rising edges in the 250 ps before that edge, and the new
phase is that of the 250 ps before the next load (or the end of the run). Every
rising edge from the load up to the new phase's span is judged by its distance
from the nearer of the two phases, modulo 125 ps. ``edge_distance_ps`` is the
largest over the steps by 1 and 8, with the step and clock where it occurred.
The half-period step is given apart as ``half_step_distance_ps``. A jump to the
inverse phase puts an edge wherever the pins happen to switch, so the limit
for steps between nearby phases does not apply to it. In the lane the decode
register and the phase accumulator stay outside the idle reset and the hold
keeps the code, so resume moves no pin. Only a register that lost its state
would make this step, and its figures are those of the bench, not of the
lane.
The narrowest high and low pulses of any clock from the first load on are the
runt figures.

A missing clock, a reference span with fewer than two edges, crossings that do
not alternate or a register input too near a clock edge stop the bench with
exit code 1.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``edge_distance_ps``
     - largest distance of a rising edge from both the old and new phase,
       steps by 1 and 8
   * - ``edge_distance_from``, ``edge_distance_to``
     - data codes of that step
   * - ``half_step_distance_ps``
     - the same for the half-period steps
   * - ``runt_high_ps``, ``runt_low_ps``
     - narrowest high and low pulse of any clock
   * - ``largest_step_ps``
     - largest phase move of a clock in a step by 1 or 8
   * - ``settle_ps``
     - largest spread of the edges in a reference span of a step by 1 or 8
   * - ``rclk_delay_ps``, ``rclk_after_ck_dp_ps``
     - register clock after ``ck2g_d`` and after the rise of ``ck_dp``
   * - ``pin_delay_ps``, ``pin_skew_ps``
     - register clock to the latest pin, and the spread of one load's pins
   * - ``steps``, ``cpu_s``
     - steps judged, and CPU seconds of the script and ngspice

Figures
-------

The figures below are from the schematic (leaf netlists on transistors, no
extraction), run as ``python3 benches/codestep.py --corner ss`` and
``--corner ff`` on a shared machine, with the walk as one run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff
   * - ``edge_distance_ps``
     - 2.90 (``ck_dn``, 184 to 192)
     - 2.12 (``ck_dp``, 64 to 56)
   * - ``half_step_distance_ps``
     - 5.24 (``ck_dn``, 63 to 191)
     - 28.43 (``ck_ep``, 63 to 191)
   * - ``runt_high_ps``, ``runt_low_ps``
     - 53.2, 53.6
     - 20.6, 20.2
   * - ``largest_step_ps``
     - 7.16
     - 4.41
   * - ``settle_ps``
     - 2.87
     - 0.12
   * - ``rclk_delay_ps``, ``rclk_after_ck_dp_ps``
     - 99.6, 7.1
     - 46.8, 30.3
   * - ``pin_delay_ps``, ``pin_skew_ps``
     - 95.1, 13.7
     - 43.3, 3.9
   * - ``steps``
     - 8
     - 8
   * - ``cpu_s``
     - 470
     - 520

The row holds ``edge_distance_ps`` at most 2.2 ps at ss and ff. It is met at
ff and missed at ss (see below). Both runs are within the bench's 600 CPU s.

Every step gave the same largest distance within 0.005 ps as in the earlier
form of the bench, which ran the walk as two runs side by side, except the
step by 1 from 191 to 192 that follows the first half-period step. At ss it
comes 560 ps after that step, while the clocks are still up to 2.9 ps from
their new phase (``settle_ps``), so its old phase is not settled and it gives
2.76 ps against 1.72 ps from a settled start (1.03 against 1.13 ps at ff). An
unsettled old phase can only widen the distances, and the row's figure comes
from a settled step at both corners.

The half-period step makes no runt pulse at ss, and its first edges approach
the new phase from 5.2 ps away over three periods. At ff the step leaves high
and low pulses of about 20 ps on the edge clocks and an edge 28 ps from both
phases. A register that jumps by half a period while the dividers run can
therefore clock a demux on a runt pulse, which is the case that keeping the
decode register equal to the decoded accumulator through idle avoids.

Design failures
---------------

Interpolator switching transient
   The complement inverters of the interpolator's thermometer and sign pins
   were 1 fin, so a falling pin opened a cell's Q switch tens of ps before the
   I switch closed. The cell was left without a path, and the charge it drew
   when the I switch closed threw the next edge the wrong way. An earlier walk
   of this bench at ss gave 4.79 ps, with the first ``ck_en`` edge after a step
   from 191 to 192 landing 4.5 ps before the old phase. The complement
   inverters are now 4 fins (``doc/notes/phase.rst``). In a 4-code step from
   188 to 192 at ss, both paths stepping, the worst edge went from 2.9 to
   1.0 ps.

Steps of 8 codes larger than the row allows
   An edge that comes while the interpolator output moves from the old phase
   to the new one lies between the two. The four sampling clocks rise every
   31.25 ps and the transition takes about 30 ps, so in every step one edge
   or more is caught partway. That edge can be half the step from both phases.
   The row's 2.2 ps allows for a step of 8 codes of 3.9 ps, but across a
   quadrant boundary the step of 8 codes is 7.15 ps at ss and 4.41 ps at ff
   (``largest_step_ps``), because of the interpolator's INL at the quadrant
   ends (``doc/notes/phase.rst``). The row can only be met with
   smaller steps at the quadrant ends. The attempts recorded:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Cause aimed at
        - Change tried
        - ``edge_distance_ps`` at ss
      * - 1
        - cell left without a path when a pin falls
        - complement inverters of 4 fins in ``pi`` (kept)
        - 2.90
      * - 2
        - kick of 2 mV on ``nb_pi`` from the cell drains, 300 ps to recover
        - 20 fF on ``nb_pi`` in each ``pi``, with 1
        - 2.92
      * - 3
        - where the pins switch in the clock period
        - register clock 35 ps later (a ``BUFx2`` and a ``BUFx4`` more), with 1
        - 3.43

   Attempts 2 and 3 were run at ss on the same steps, then run as two
   segments, and kept nothing. The largest step of 8 codes stayed at 7.16 and 7.24 ps.

Register state at the operating point
   Without a reset, every flip-flop came out of the operating point with its
   pin low, whatever its input, so the first register clock edge changed the
   code. With the reset held through the operating point of the whole
   circuit, that operating point at ff found no answer. It is now taken with
   every pin on its driver alone at the first code, the flip-flops get an
   operating point of their own with their set or reset held, and the
   transient starts from both with a reset pulse that sets the flip-flops
   again. The flip-flops alone found no answer at ff either until they got
   the 1 GOhm ``rshunt`` that the other decks use.

CPU time
   The transient costs 70 to 125 CPU s a simulated ns. A register clocked by
   a true ``rclk`` at 1 GHz would allow a step every 1 ns, so the register
   loads on every ``ck2g_d`` edge instead. The first walk took 10 steps and
   cost 523 CPU s for one run of them at ss. Split into two runs of four
   steps side by side, it took 563 CPU s at ss and 640 to 687 at ff, over the
   600 s budget, because each run paid the settling from park, two operating
   points and a failed gmin stepping of 105 CPU s. As one run of eight steps
   that starts from the operating points with ``uic`` it takes 470 CPU s at
   ss and 520 at ff. A largest time step of 2 ps saved 16 % in a short run and
   moved the distances by up to 0.15 ps, so the bench keeps 1 ps.


Operating point at ff with the resistor-referenced trim
   With whole slicers carrying the resistor-referenced trim DAC, the held
   operating point at ff found no answer (timestep too small, singular
   matrix at nodes of D1's and E0's clock loads and of the edge path's delay
   buffer), although the same slicers converge in bench ``slicer``, in the
   lane and in the release and timing decks. The bench now places the slicer
   clock load part, which is within 0.001 ps of whole slicers at tt
   (``python3 -m imphase.parameters --check-slicer-load``). ``signoff sim signoff/imphase.toml codestep`` then gave
   2.143 ps at ff (met) and 2.899 ps at ss (missed as before), at 46.9 CPU s
   at ff on this machine.
