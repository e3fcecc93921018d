Logic bench notes
=================

Bench
-----

The logic bench (``benches/logic.py``) runs the self-checking cases of
``tests/logic_bench/`` under pytest and then the Icarus reset test of
``tests/logic/rtl_checks.py``. In the cases, cocotb 2.1 drives ``rx_logic``
(``rtl/*.sv``) built with Verilator 5.046 at a time step of 1 fs, and the lane
model's analog side (``lanemodel.link.Link``) answers the phase pins, trims,
``cal``, ``pd``, ``park`` and ``div_rst`` that the RTL drives with clock edges
and demux outputs in time order.

The events come from ``lanemodel.loop.Schedule``, the same planning that the
model's own Verilator harness (``lanemodel.loop.Lane``) uses. The schedule plans
each ``ck2g_d`` and ``ck2g_e`` edge, each ``dq`` and ``eq`` value and each
``clk_ctl`` edge, with its time, from the pins. The cocotb driver
(``tests/logic_bench/lane_driver.py``) writes every event at its own time and
waits for the read-write region after it. One task on each watched output marks
the first change, and the driver then reports the events applied and the new
outputs to the schedule and plans again. While the dividers are held,
``clk_ctl`` runs as the simulator's own clock and the driver sleeps until an
output changes, so the resumes after 100 µs of idle cost only about 1.4 CPU s
more than those after 10 µs.

Both drivers give the same logic the same events. A cold training at 0 and at
+300 ppm (seeds 1 and 2) gave 2,706 identical words from both, the same
history of ``pd``, ``park``, ``div_rst``, ``cal`` and ``locked`` to 0.1 ps, and
the same trims and codes.

The model runs at the typical corner's parameters. The file is the constant
``PARAMETERS`` in ``tests/logic_bench/lane_driver.py``, which names the
synthetic set ``tests/cases/lanemodel_synthetic_tt.json`` (nothing in it is
measured) until a measured tt set exists. Each case seeds its own transmitter
phase, slicer offsets, noise, jitter and divider release. All cases run in one
simulation, and every case starts with ``rst_n`` raised and then asserted, so
that each starts from a real reset edge.

You run the bench with::

    python3 benches/logic.py --run build/run/logic

or under signoff with ``signoff sim signoff/imphase.toml logic --corner tt``. It
prints ``case NAME: pass`` or ``FAIL`` for each case and then these figures. A
case missing from cocotb's result file counts as failed, and a missing or
unreadable result file, or a reset test that cannot run, stops the bench with a
non-zero exit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``cases``
     - cocotb cases in ``tests/logic_bench/logic_cases.py``
   * - ``failures``
     - cases that failed or did not run
   * - ``reset_unknowns``
     - output bits that were X or Z at any check of the Icarus reset test
   * - ``cpu_s``
     - CPU of the bench and every process it started

``make test`` does not run the cases. Their pytest entry is
``tests/logic_bench/run_cases.py``, whose name pytest does not collect by
itself, and ``tests/test_logic_bench.py`` checks the bench's case list and its
reading of the result file.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 22 60 18

   * - Case
     - Checks
     - Finding
   * - ``cold_training_0ppm``, ``_plus_300ppm``, ``_minus_300ppm``
     - lock within 5 µs of ``lane_en``, then 1,024 words (16,384 bits) with no
       error against the bits sent, the checker's count 0 over them, lock
       kept, status tracking with calibration done and no fail bit
     -
   * - ``calibration_offset_beyond_range``
     - D0 at +300 mV and E1 at -300 mV: range-fail bits 1001 exactly,
       ``cal_fail`` set, trims at +31 and -31, no lock claimed within 5 µs
     - R5
   * - ``calibration_timeout``
     - time-out written to 100 cycles: ``cal`` high for 100 to 104 ns, the
       time-out bit set, done and range-fail clear, ``cal_fail`` set, trims
       unchanged for 1 µs after, acquisition goes on
     -
   * - ``trim_range_1mv_inside``, ``_outside``
     - offsets 1 mV inside and outside ±55.8 mV on all four slicers (both
       signs): range-fail bits 0000 and 1111, ``cal_fail`` clear and set
     - R5
   * - ``divider_release_phases``
     - seeds 21 to 24, each divider start at its own random phase: lock and
       256 words without error or realignment
     - R1
   * - ``edge_word_one_sample_early``, ``_late``
     - edge outputs one sample off the bit map at +300 ppm: ``locked`` never
       rises in 5 µs
     - R1, L6
   * - ``idle_entry_while_tracking``
     - At +300 ppm, the hold, its ``rclk`` copy, the acknowledge, the idle
       clear and then ``pd``, ``park`` and ``div_rst`` together come in that
       order. The frequency register and the accumulator do not move from the
       frozen hold on, the frequency is within 20 % of the +300 ppm value, and
       the phase and frequency registers read the frozen values in idle.
     - S2, R8
   * - ``idle_request_at_boot``, ``_in_bias_wait``
     - idle within the 32-cycle acknowledge time-out, no hold state, no
       acknowledge, no time-out bit, then cold training to lock
     - P3
   * - ``resume_10us_plus_300ppm`` and three more
     - 10 and 100 µs of idle at ±300 ppm: phase pins at the stored code (edge
       path 64 more) from the hold until its release, frequency register kept,
       hold released after ``ck2g_d`` restarts, lock within 300 ns after more
       than 40 fresh words, 1,024 words error-free after it
     - S1, S2, R8
   * - ``reset_during_training``
     - ``rst_n`` asserted in acquisition with ``lane_en`` high: every output at
       its reset value at once and 4 cycles later, with no word. After release
       the status is clear, calibration runs again and the lane locks.
     - R8
   * - ``registers``
     - every register's reset value, read-back of 0xFFFF and 0xA5A5 through
       its writable bits, read-only registers unchanged, trims read back from
       the pins and driven by the override, unused addresses read 0
     -
   * - ``injected_prbs_errors``
     - 30 bits flipped in 12 ``dq`` words after lock (1 to 4 a word, 80 words
       apart): the checker's count is 30 exactly, and so is the count against
       the bits sent
     -

The trim range cases run with the far end idle during calibration (the leak
response ``pulse_cal`` set to zero), because the synthetic set's leak of
2.25 mV peak hides 1 mV, which is the open item ``ctle-cal-isolation``. The
reset case can only show values, because Verilator has two states. The Icarus
reset test shows that no output is X or Z.

Results
-------

The figures are from ``python3 benches/logic.py`` on the synthetic set, in a
fresh run folder, and come from the model around the RTL, not from the
schematic. The model's rates assume the synthetic set's noise of 1 mV rms and
the stated jitter of the model (0.3, 0.2 and 0.2 ps rms), and the runs hold
between 4,096 and 16,384 bits after each lock, which proves no low error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``cases``, ``failures``, ``reset_unknowns``
     - 20, 0, 0
   * - ``cpu_s``
     - 111.3 s, of which the cases take about 60 s and the Verilator build for
       cocotb most of the rest (105.0 to 122.2 s over three runs in fresh
       folders on a shared machine)
   * - Cold training, every case
     - 0.724 to 0.726 µs, of which calibration 210 ns
   * - Trims at 1 mV inside the range
     - ±30, the search having cleared its last bit at ±31
   * - Idle entry at +300 ppm
     - hold 2.7 ns after ``idle_req``, its ``rclk`` copy 4.0 ns, acknowledge
       5.7 ns, idle clear 7.7 ns and ``pd`` 10.7 ns, with a frequency of
       -2,520 units against -2,517 for +300 ppm
   * - Idle at boot and in the bias wait
     - 6.2 and 6.7 ns
   * - Resume after 10 and 100 µs at ±300 ppm
     - lock 96.7 to 97.7 ns after ``idle_req`` falls, after 78 fresh words,
       error-free from 22.3 to 23.4 ns, and the hold released 7.0 to 7.5 ns
       after ``ck2g_d`` restarts
   * - Injected errors
     - 30 counted of 30 flipped, lock kept

Logic fault
-----------

``tests/faults/logic_frequency_hold.patch`` makes the loop filter's hold freeze
the accumulator but not the frequency register. On a copy with the patch the
bench gave ``failures = 5``: ``idle_entry_while_tracking`` (the frequency moved
away from -2,376 after the hold) and all four resume cases (the frequency moved
by 8 units a vote between the hold and its release). Cold training, calibration
and the other cases still pass, because the frequency only moves while the hold
is up. The run took 142 CPU s, numba's first compilation of the model included.

The check that the sequencer's fresh-word count exceeds the pipeline and one
window is not visible on its own. With the default resume gears the tracking
gear starts after 32 words and the lock detector needs a full window after
that, so lock came after 78 words in every resume. A slip in that comparison
alone would pass the bench.

Failures met
------------

The phase pins missed their reset
    Verilator starts every flip-flop at zero. The reset of the recovered domain
    comes from a flip-flop of the sequencer, so it started low and never fell,
    and the decode register kept its zero state (code 3 on both paths) until
    the first ``rclk`` edge. The model's harness now starts every flip-flop at
    one (``randReset(1)``) and the bench runs with ``+verilator+rand+reset+1``,
    and both raise ``rst_n`` before asserting it, so every asynchronous reset
    sees a falling edge and the pins start at codes 0 and 64, which
    ``tests/test_lanemodel_reset.py`` checks with no clock. The figures of
    ``python3 -m lanemodel`` on the synthetic set did not change. In the
    model's tests the resumes after 2 µs moved from 23.1 to 23.6 ns and the
    one with a 50 ns bias start-up from 57.0 to 64.6 ns.

A second output on the same edge restarted the clock late
    Two outputs that change on one ``clk_ctl`` edge report in two callbacks.
    The driver reacted to the first, and the second marked a change again, so
    the next wait started ``clk_ctl`` 1 fs late and a later change fell off the
    edge grid. The driver now waits for the read-write region before it
    answers a change, and refuses a change that is not on a ``clk_ctl`` edge.

Host actions came late while ``clk_ctl`` ran alone
    ``run_until`` ran to its limit in the control-only stretch before it
    looked at its condition again, so an idle request meant for the bias wait
    arrived in the release state and went through a hold. The cocotb driver
    now returns after every change. The Verilator harness keeps its own
    stepping, which the model's figures were made with.

The checker's count after lock was not zero
    The count read 7 to 122 after cold lock, from words the checker had
    judged during acquisition. The cases now clear the count at lock and
    compare it with the errors found against the bits sent.

Trims read back before the override reached them
    The trim registers read the pins, which follow the override one cycle
    after it is written, so a read right after the write showed the old
    pins. This is the design. The case waits one cycle.

Same edge, two times
    The stored code of the resume cases was taken just before the edge that
    raises the frozen hold, while the accumulator still moved on that edge,
    because times read from the simulator are rounded to 1 fs. Changes within
    1 ps of the hold's edge now count as that edge.
