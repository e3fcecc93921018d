Design review
=============

The plan of the lane was reviewed before any circuit existed, and the findings
below were fixed in the plan. Each row names the failing case, its severity, the
fix and the test or run that covers it. A row whose test needs a part that is not
built yet says so, and the same item stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Each demux retimed ``div_rst`` on its own clock, so a release between a
       ``ck_d`` edge and the next ``ck_e`` edge started the edge dividers one 8 GHz
       cycle early, and a race between D0 and D1 swapped the bit order.
     - fatal
     - One release chain: a two-flop synchroniser in every demux (one cell for all
       four), D0 on rising ``ck_d``, then D1, E0 and E1 each retiming the reset of
       the one before on its own clock, so D1, E0 and E1 start 3, 6.5 and 9.5 UI
       after D0. One bit map (``imphase/bitmap.py``) for the logic, the model and
       the lane bench, in which dq7, eq1, eq2 and eq3 carry a bit of the next word.
     - The chain bench (``make dividers``) releases ``div_rst`` at 16 points
       across one period at ss and ff and counts bit-map changes: 0 at both,
       every map equal to ``imphase/bitmap.py``. The lane bench
       decodes its words with the same bit map at every corner. Random release
       phases in the model and the logic bench wait for those parts (pending).
   * - R2
     - Turning on n legs for ``code[1:0]`` = n made in-level steps go backwards,
       and Q leading I put the edge clock before the data clock.
     - fatal
     - A base leg and ``3 - code[1:0]`` switched legs in ``dcdb``, and Q lagging I
       at the reference.
     - ``benches/phase.py`` over all 256 codes at tt prints the mean step into
       codes with each ``code[1:0]`` (0.486, 0.470, 0.502 and 0.498 ps from a
       trial at a 5 ps step) and the spacing of ``ck_e`` after ``ck_d`` at codes
       0, 64, 128 and 192 (31.2 to 32.3 ps), all positive. ``dcdb_tb.sp`` gives
       in-level steps of 0.49 to 0.51 ps at tt with every step positive at ss and
       ff. A converged sweep at a 1 ps step (``make phase``) has not yet run to
       its end.
   * - R3
     - The voltage and timing budgets spent the same eye twice, and calibration
       left the CTLE pair's offset untrimmed.
     - serious
     - One mask at the slicer (13 mV over 12.2 ps about the lock point), and
       series switches in ``ctle`` that tie its input gates to ``vcm_in`` during
       calibration.
     - ``ctle_ac.sp`` gives the switches' pole at 68 to 113 GHz. Bench ``ctle``
       prints the half opening over 12.2 ps about the lock point (117.7 mV at
       ss), and ``make ctle-cal`` shows the gates at ``vcm_in`` with ``cal`` high
       (within 2.3 mV at tt and ff, 16 mV at ss with the transmitter sending,
       pending ``ctle-cal-isolation``). The lock runs at the worst residual wait
       for the model (pending).
   * - R4
     - An open-loop transistor lane on codes from a model that knows only code
       steps misses the eye centre at the slow and fast corners.
     - serious
     - Absolute delays from the ``phase``, ``ctle`` and ``slicer`` benches place
       the model's sampling instant.
     - Waits for the model (pending). Until then the lane places its code from
       short transistor runs of its own.
   * - R5
     - 31 trim steps of 1.3 mV gave 0.3 mV of margin on the 40 mV range, and a
       search ending at code 31 could not tell a trimmed offset from an
       untrimmed one.
     - serious
     - Smallest step of 1.45 mV over corners and seeds, and a last check at the
       end code.
     - ``slicer_trip.sp`` gives steps of 1.69 to 2.39 mV and ranges of at least
       57 mV each way at tt, ss and ff on the nominal slicer. Bench ``slicer``
       runs 20 fixed seeds of ``delvtrand`` at every corner, with the trim
       search of the logic and one more check at the end code
       (``doc/notes/slicer_bench.rst``). With the trim unit's mirrors and
       banks 16 times wider against mismatch, the clean-clone CI run gave a
       smallest range of 45.4, 61.9 and 42.6 mV, a smallest step of 1.38,
       1.45 and 1.25 mV and a worst residual of 5.69, 5.31 and 5.31 mV at tt,
       ss and ff, so rows ``slicer_trim_range`` and ``slicer_residual`` are
       met. The wider mirrors settle in 27 ns after ``pd`` falls at tt against
       the 13 ns the logic gives (pending ``slicer-trim-settle``,
       ``doc/notes/slicer.rst``).
   * - R6
     - Equal interpolator cells give levels of 1.32 to 2.47 ps, and a phase bench
       with one interpolator on the reference buffer is not the lane's circuit.
     - serious
     - Cells sized to the tangent law and a shaping capacitor at the
       interpolator output, every level between 1.46 and 3.66 ps, and a phase
       bench with both paths and their loads.
     - ``phase_sweep.sp`` prints the smallest and largest level steps: 1.48 to
       3.02 ps at tt, with misses at ss (1.41 ps) and ff (1.09 ps). Bench
       ``phase`` over all 256 codes runs as ``make phase``, and the rows with
       doubled wire loads are pending.
   * - R7
     - A code change across a quadrant lets the interpolator visit a code a
       quarter period away while the decode settles.
     - serious
     - Every interpolator and delay pin driven straight from a register.
     - Bench ``codestep`` at ss and ff drives every pin from a register of the
       kit's flip-flops on ``ck2g_d`` and steps the code by 1 and by 8 across
       every quadrant boundary while the clocks run
       (``doc/notes/codestep.rst``). The complement inverters of the
       interpolator's pins were widened from 1 to 4 fins after a falling pin
       opened a Q switch tens of ps before its I switch closed. The largest
       distance of a sampling edge from both phases is 2.12 ps at ff (row
       ``code_step`` met) and 2.90 ps at ss, where an 8-code step across a
       quadrant boundary is 7.15 ps at the clocks (pending, three attempts
       recorded). The bench, one ngspice run of eight steps from its operating
       points, took 419 and 473 CPU s at ss and ff in the clean-clone run at
       commit e82cb49, within its 600 s budget.
   * - R8
     - The recovered domain resumed with stale lock state, and an
       ``rclk``-synchronous reset cannot act while ``rclk`` is stopped.
     - serious
     - Asynchronous reset from ``clk_ctl``, with the frequency register and phase
       accumulator outside it, and lock accepted only after a Gray-coded count
       of fresh words.
     - The logic bench and the Icarus reset test (pending).
   * - R9
     - A 257-setting phase sweep and a 64-decision trim search over 20 seeds
       overran their CPU budgets.
     - minor
     - 400 s for a phase sweep, one decision a step in the noiseless trim
       search, and CPU seconds printed by every bench.
     - Every bench prints ``cpu_s``. The lane's figure at tt is read against its
       900 s budget in the README.
   * - R10
     - ``vcm_in`` reached the CTLE through no port, and the drift over 100 us at
       300 ppm was given as 240 UI.
     - minor
     - ``vcm_in`` is a port of ``ctle`` from ``rx_term``, and the drift is 480 UI.
     - The lane netlist elaborates with every port connected in every lane run,
       and ``make ctle-cal`` shows the gates at ``vcm_in`` with ``cal`` high.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The decode register that drives the interpolator and delay pins is reset
       on idle while the accumulator keeps its code, so the first ``rclk`` edge
       after resume can jump the phase by up to half a period and leave the edge
       dividers one 8 GHz cycle off the bit map.
     - serious
     - The decode register stays outside the idle reset, starts equal to the
       decoded accumulator, and must equal it before ``div_rst`` is released.
     - The decode register in ``rtl/code_reg.sv`` sits outside the idle reset
       (``doc/logic.rst``). Bench ``codestep`` ends each half of its walk with a step
       of half a period and prints it apart as ``half_step_distance_ps``:
       5.24 ps at ss and 28.4 ps at ff, with runt pulses of 20 ps on the edge
       clocks at ff. No row holds it, since a jump to the inverse phase leaves
       an edge wherever the pins switch (pending ``codestep-half-period``).
   * - S2
     - Idle entry clears the vote state with a reset that is asynchronous to
       ``rclk`` while the frequency register still updates, so a half-settled
       sum can be stored and resume misses 300 ns.
     - serious
     - A hold synchronised to ``rclk`` freezes frequency and phase updates, and
       idle entry waits for its acknowledge before any clear, ``pd`` or
       ``div_rst``. The hold is released only after the clocks are stable.
     - Waits for the logic (pending ``idle-frequency-hold``).
   * - S3
     - Threshold mismatch between the data and edge phase paths skews the data
       sample, which the fixed code offset of 64 cannot correct, and the mask
       has no allowance for it.
     - serious
     - A fixed-seed mismatch run of ``refbuf`` and both paths, and its result
       taken into the mask and the model.
     - ``benches/design/phase_mismatch.py`` at tt, 12 seeds: the case holds,
       with 8.3 to 9.8 ps of spacing error at 3 sigma, most of it from the
       replica bias of ``cml2cmos``. Still open (pending ``phase-path-mismatch``).
   * - S4
     - The sampling margin was read at the clock crossing, so a wrong sign of
       the slicer's sampling delay in the model would leave the model and the
       transistors agreeing on the wrong instant.
     - serious
     - The transistor margin is read at each data-clock crossing plus the
       slicer's measured sampling delay, and compared with the voltage that the
       model uses for its own decision.
     - The lane bench first measures the slicer's sampling delay at its corner
       (``benches/design/slicer_sampling.sp`` on the same netlist, 1.9 ps at
       tt), then places its code and reads its margin at every data-clock
       crossing plus that delay. The model side waits for the model (pending
       ``margin-at-sampling-instant``).

Findings of the review of the first lane
----------------------------------------

The landed lane was read as at a design review: every leaf netlist, the lane
deck, the benches, the pending list and the waveforms of a CI run. Register and
field names below are those of the register map in ``doc/logic.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - ``cml2cmos`` was AC coupled and self-biased at a replica's trip point, so
       with no edge at its input (the operating point, and every idle) both
       outputs and every slicer and demux clock rested near mid-rail. The lane
       had no operating point at ff, none at tt with ``pd`` high, and an idle
       lane would burn crowbar current.
     - fatal
     - A DC-coupled first stage in ``cml2cmos`` and a ``park`` input in it and
       in ``dcdb`` that hold every clock at ``vss``, whatever the interpolator
       gives. Every lane deck takes its operating point parked with the bias on
       and releases ``park`` at the start.
     - ``benches/design/cml2cmos_park.sp`` holds four parked converters, each
       loading a parked ``dcdb``, with their inputs equal, both at ``vdd`` and
       0.3 V apart either way. Every output is within 0.1 mV of its rail at tt,
       ss and ff. Bench ``lane`` prints ``idle_ua`` from an operating point with
       ``pd`` high. Before the slicer had its own ``park`` input it read
       508.2 uA at tt (6.30 % of the active current) and 391.9 uA at ss, most
       of it in the four slicers' latches. With the latch reset by ``park``,
       the idle lane draws 32.3, 35.1 and 41.0 uA at tt, ss and ff (0.401,
       0.516 and 0.408 % of the active current) against the project row
       ``idle_current`` of 2 %, from ``signoff sim signoff/imphase.toml lane --corner CORNER`` on the schematic. At ff the
       plain operating point with ``pd`` high still fails, so the idle figure
       there and at every corner comes from a 2 ns transient with ``pd`` high
       from the lane's start (``doc/notes/lane.rst``).

       The lane at ff carries PRBS7 with 0 errors in 264 bits (row ``prbs``),
       as do tt and ss, from the same runs.
   * - L2
     - A 12-seed mismatch run of ``refbuf`` and both paths gave 8.3 to 9.8 ps
       of data-to-edge spacing error at 3 sigma, mostly from the converter's
       replica bias, and the mask gave it nothing.
     - serious
     - The converter was redesigned with a DC-coupled pair ahead of the
       coupling capacitors and inverters biased from their own outputs, for a
       3 sigma spacing error of 4 ps. The mask is to widen from 12.2 to
       16.2 ps, and the model is to apply the measured spacing error.
     - Bench ``mismatch`` runs 12 fixed seeds of ``refbuf`` and both paths
       at tt in CI (``signoff sim signoff/imphase.toml mismatch --corner
       tt``, 830 to 881 CPU s). It gave 3.49 ps (D0 to E0) and 3.96 ps (D1 to
       E1) of spacing error at 3 sigma, held by the project row
       ``path_spacing`` at 4.0 ps, and 3.66 ps of duty error, over the
       2.0 ps that the mask's 1.0 ps duty row bears (project row
       ``path_duty``, pending, ``doc/notes/phase_mismatch.rst``). Bench
       ``ctle`` prints the half opening over ±16.2 ps, 103.3 mV at ss against
       121.0 mV over ±12.2 ps. Bench ``model`` runs eight lock runs, with both
       edge clocks 4.0 ps early and late and both complement clocks 3.7 ps
       early and late, at +300 and -300 ppm (model estimates, README).
   * - L3
     - Two thirds of the phase deck's devices are demuxes held in reset, so a
       sweep of 256 codes costs about 5,600 CPU s at tt, and the phase rows
       stand outside CI.
     - serious
     - A bench part for the demux clock pin
       (``benches/parts/demux_clock_load.sp``), checked against whole demuxes,
       in place of the demuxes, and a sweep in segments run side by side.
     - Bench ``phase`` loads each ``dcdb`` output with its slicer and the
       part, and sweeps all 256 codes in four segments side by side at tt,
       ss and ff and at ``wire_scale`` 2 in CI (``doc/notes/phase_bench.rst``).
       On codes 5 to 12 at tt the part gave delays within 0.0003 ps of whole
       demuxes (``benches/phase.py --corner tt --codes 5-12 --check-demux``,
       318 CPU s). Outside CI the sweep met every phase row, with a largest
       step of 1.47 to 1.90 ps and an INL of 2.97 to 8.15 degrees over the
       six runs, in 1,142 to 1,395 CPU s a run. The model's clock run builds
       its deck with the same deck builder.
   * - L4
     - The plan assumed one CPU second a transistor bit, but BSIM-CMG costs
       about 180 CPU s per simulated ns of the whole lane, so the lane took
       about 3,000 CPU s a corner against 900 s.
     - serious
     - New budgets in the plan (lane 4,000 s, phase 1,500 s, model 600 s
       a run), corners side by side, and faults aimed at the short benches.
     - Every bench prints ``cpu_s``. In a run of ``.ci/run`` on a clean clone
       with every bench side by side, bench ``lane`` took 2,737, 2,560 and
       2,969 CPU s at tt, ss and ff (three segments of 88 bits from one shared
       start), ``model`` 440, 429 and 456 CPU s, ``phase`` 1,066 to 1,211 CPU s
       a run over its six runs, ``slicer`` 433 to 479 CPU s, ``timing`` 130 to
       214 CPU s, ``mismatch`` 700 CPU s and ``codestep`` 555 and 640 CPU s at
       ss and ff, the last over its 600 s budget. The code-step walk then became
       one run from its operating points, which took 419 and 473 CPU s in the
       clean-clone run at commit e82cb49.
       Its benches finished 53 minutes after the run started, build and tests
       included. ``.ci/run`` prints the wall time of the whole run at its end.
   * - L5
     - The slicer's clock-to-q at ss is about 60 ps, and the first demux
       flip-flop samples it about 85 ps after the slicer's clock edge, but no
       figure gives the setup time left.
     - serious
     - The lane, or a short bench, prints the setup and hold time left at the
       first demux flip-flop at every corner.
     - Bench ``timing`` shifts the slicer's clock against the demux clock
       and bisects for the shift at which the first flip-flops take a wrong
       bit (``doc/notes/demux_timing.rst``). It runs at tt, ss and ff and at
       ``wire_scale`` 2, held by the project rows ``setup_left``,
       ``hold_left`` and their ``_2x`` rows at zero or above. Outside CI it
       gave 62.5, 60.0 and 62.5 ps of setup time left and 38, 28 and 44 ps of
       hold time left at tt, ss and ff, 52.5 and 22 ps at ss with doubled
       wire loads, and at least 62.5 and 30 ps at the four crossed corners
       (schematic, 138 to 236 CPU s a run). The slicer's clock-to-q at 1 mV
       is 59.8 ps at ss, still above the 40 ps that it was sized for.
   * - L6
     - Both words were sampled on ``ck2g_d``, but at ss ``eq0`` to ``eq3``
       change 16.4 ps before ``ck2g_d`` rises, so the edge word could be taken
       one word late.
     - serious
     - ``rtl/deser.sv`` captures the edge word on the rising edge of
       ``ck2g_e`` and moves it onto the next ``ck2g_d`` edge, about 94 ps
       later, a fixed offset that the flow must constrain
       (``doc/logic.rst``, Deserialiser).
     - The logic bench cases ``edge_word_one_sample_early`` and
       ``edge_word_one_sample_late`` (``tests/logic_bench/logic_cases.py``)
       never see ``locked`` rise within 5 us at +300 ppm (4,977 and 4,990
       words on the model at the measured tt parameters), and
       ``test_misaligned_edge_word_never_locks``
       (``tests/logic/test_rtl_checks.py``) runs planted copies of
       ``deser.sv`` with the edge word one capture early and late, which do
       not lock within 5 us. The flow's timing with both 2 GHz clocks waits
       for the flow (pending ``flow_setup_slack``, ``flow_hold_slack``).
   * - L7
     - With ``cal`` high and the transmitter sending, the open series switches
       of the CTLE let 16 mV of the far end reach its gates at ss, more than
       the 12 mV residual.
     - minor
     - A calibration that holds with the far end sending. The model applies
       the measured leak (``pulse_cal``, the pulse run with ``cal`` high and
       the far end sending) to every slicer while ``cal`` is high.
     - ``make ctle-cal`` at ss shows 14.8 mV at the gates, and the leak run of
       the model's parameters gives a sum of \|h\| of 14.85 mV at its worst
       phase at ss, against 0.37 mV at tt. Bench ``model`` at ss runs its cold
       trainings with that leak.

       With that leak, bench ``model`` prints ``cal_residual_mv``, the largest
       offset that calibration leaves, as 2.00, 2.90 and 1.80 mV at tt, ss and
       ff (2.00, 2.33 and 1.80 mV with the far end silent), against the
       project row ``cal_residual`` of 12 mV. Every cold training locked in
       0.7235 us with no error after lock. These are model estimates from
       ``signoff sim signoff/imphase.toml model --corner CORNER``
       (``doc/notes/model_benches.rst``). The switches therefore need no more
       isolation for calibration.
   * - L8
     - E1's outputs change after ``ck2g_d``, so ``deser.sv`` paired them with the next word.
     - fatal
     - ``eq4`` to ``eq7`` taken one capture further back, and the model launches E1 as measured.
     - Rows ``edge_strays`` and ``edge_words`` (bench ``lane``).

Findings of the review of the changed plan
------------------------------------------

The plan's changes for L1 to L7 were reviewed once more against the landed
netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - ``pd`` pulls ``nb_dl`` to ``vss``, so the starved legs of both
       ``dcdb`` turn off and their inner nodes float, and the clock drivers
       could drift to mid-rail over a 100 us idle. The ``vcm_in`` divider alone
       drew 100 uA of the 143 uA that 2 % of the active current allows.
     - fatal
     - A ``park`` input in ``dcdb`` clamps its eight starved rails and holds
       all four clock pins at ``vss``, so every slicer rests in precharge. The
       ``vcm_in`` divider is 10 kOhm over 60 kOhm (10 uA).
     - Parked with the bias on, the delay buffer holds its outputs 1.2 uV
       above ``vss`` at tt, 57 uV at ss and 23 nV at ff
       (``doc/notes/dcdb.rst``).
       With the slicer's own ``park``, bench ``lane`` prints ``idle_ua`` of
       32.3, 35.1 and 41.0 uA at tt, ss and ff, of which 10 uA is the divider
       and about 20 uA the slicers' trim dividers, which stay on in ``park``
       so that the trims are ready when the data comes back
       (``doc/notes/slicer.rst``).
   * - P2
     - At t = 0 the data interpolator's output is exactly 0 V differential at
       codes 96 to 99 and 224 to 227, so a DC-coupled first stage would rest at
       its trip point too.
     - serious
     - The defined state comes from ``park`` alone, and every transistor deck
       starts parked and releases ``park`` in the transient.
     - ``cml2cmos_park.sp`` holds the converters with equal inputs at tt, ss
       and ff, every output at its rail. ``phase_mismatch.py --seeds 0 --codes
       0,96,160,224`` runs the nominal paths from ``park`` at those codes, with
       high times within 0.80 ps of 62.5 ps and spacing errors within 0.21 ps
       at tt, ss and ff (``doc/notes/cml2cmos.rst``). The lane at ff carries
       PRBS7 with 0 errors in 264 bits on the codes trained on the model
       (``signoff sim signoff/imphase.toml lane --corner CORNER``).
   * - P3
     - An idle request during the bias wait, or at boot, asks for a hold
       synchronised to ``rclk``, which does not run while ``div_rst`` is high,
       so no acknowledge comes and ``pd`` never rises.
     - serious
     - The sequencer skips the hold while ``div_rst`` is high, and the
       acknowledge has a time-out (``ack_timeout``, bits 15:8 of register
       0x04, 32 cycles at reset) that sets status bit 7 and goes on to ``pd``.
     - The logic bench cases ``idle_request_at_boot`` and
       ``idle_request_in_bias_wait`` (``tests/logic_bench/logic_cases.py``)
       reach idle 6.2 and 6.7 ns after the request, within the 32-cycle
       time-out, with no hold state, no acknowledge and no time-out bit, and
       then train cold to lock in 0.724 us, on the model at the measured tt
       parameters. The training testbench runs the same two cases
       (``boot_idle`` and ``bias_idle`` in ``tests/logic/rtl_checks.py``). No
       case yet holds back an acknowledge while ``rclk`` runs, so the
       time-out path itself is not exercised.
   * - P4
     - Four segments each starting from ``pd`` high paid 2.8 ns of bias
       start-up and 1.3 ns of divider release, about 5,850 CPU s, and the
       model bench could not read the phase sweep's results.
     - serious
     - Decks take their operating point with the bias on and the paths parked
       and release ``park`` at the start. The bias start-up has its own short
       run, and the model fits its code map to a short clock run of ten codes
       inside its own bench.
     - ``imphase/parameters.py`` runs ``bias`` (``benches/design/bias_tb.sp``
       on the bench's netlist, 1.86 ns at tt, 2.82 ns at ss, 1.19 ns at ff) and
       ``clock`` (codes 124 down to 64) for bench ``model`` and bench
       ``lane`` at their own corner. The parked lane takes 3,338 CPU s at tt
       and 3,508 CPU s at ss in three segments, against 4,000 s.

       Bench ``model`` took 316, 290 and 358 CPU s at tt, ss and ff, against
       600 s, its parameter runs included (``signoff sim
       signoff/imphase.toml model --corner CORNER``).
   * - P5
     - The lane, the phase sweep at every corner and wire scale, the model,
       slicer and ctle benches came to 27,900 CPU s, so a full CI run took
       over 60 minutes before any fault.
     - serious
     - The phase sweep at 1,500 CPU s with the demux clock load part, the
       divider sweep as a make target, faults aimed at the model, ctle, logic
       and flow benches, and a whole CI run under 90 minutes of wall time.
     - The divider sweep runs as ``make dividers`` (pending
       ``bench-dividers``). The phase sweep runs on the demux clock-load part
       within 1,500 CPU s a run (row L3). The logic fault
       (``tests/faults/logic_frequency_hold.patch``) aims at bench ``logic``,
       the trim sign fault (``tests/faults/trim_sign.patch``) at bench
       ``model`` and row ``cold_training``, and the trim weight fault
       (``tests/faults/trim_weight.patch``, bank 4 of the trim DAC written as
       a copy of bank 2) at bench ``slicer`` and row ``slicer_trim_range``,
       which falls from 45.45 to 29.44 mV at tt on a patched copy
       (``doc/notes/slicer_bench.rst``). The layout fault
       (``flow_late_derate``) re-times the routed logic (row C11). The
       clean-clone run of ``.ci/run`` at commit b90d59c took 65 min 12 s
       with its four faults, after earlier runs of 91 min 54 s and
       95 min 47 s (row C10).

Findings of the review of the corners, the wire loads and the wake-up
---------------------------------------------------------------------

The lane, its logic, its model and the corner benches were reviewed once more
after they landed, against a clean-clone CI run. The rows below are the
findings that concern the sign-off itself, with C1, C2, Q1 and Q4, which
rebuilt the divider release chain and gave the logic its retry, and C3, C4,
C7, Q2, C8 and C9, which measured the wake-up and the slicers' coverage on
their real cases. C5, C6 and Q5 of the review of the changed plan are not
built yet and each stands in ``signoff/pending`` (``duty-trim``,
``imphase:spec:path_duty``, ``rc-code``, ``imphase:spec:code_step``,
``crossed-phase`` and ``codestep-half-period``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At ss with every wire load doubled the lane counted 60 errors in 264
       bits with every slicer decision right. ``rst_next`` of D0 reached D1
       23.4 ps after D1's clock edge, because every reset hop was captured
       half a period after its launch, and the chain's nets carried 0.15 fF.
     - fatal after layout
     - Each demux takes ``rst`` through a latch that closes on the edge on
       which the demux before launched it and a capture flip-flop on the
       divider's own edge, so every hop between demuxes is taken on its
       launching edge a whole period later, and the capture flip-flop drives
       the divider on its own edge. The hop from D1 to E0 passes the release
       latch on ``ck_dn``, which puts its arrival between two closing edges of
       E0's latch. Every chain net carries 3 fF. The dividers start in the
       same order and the bit map is unchanged (``doc/notes/demux.rst``).
     - Bench ``release`` in CI at ss and ff with ``wire_scale`` 1 and 2 prints
       every hop's distance from the nearer capturing edge (rows
       ``release_margin`` and ``release_margin_2x``, at least 15 ps) and the
       outputs off the bit map (rows ``release_map`` and
       ``release_map_2x``). In the clean-clone CI run at commit c6332df the
       smallest hop was 38.3 and 19.7 ps at ss and ff, 19.6 and 22.4 ps with
       doubled loads, with no output off the map, and fault
       ``release_latch_bypass`` (the release latch left out) was caught at
       4.5 ps at ff. ``make lane-wire2`` at commit 6da78d1 compared
       264 bits at ss with doubled loads with no error
       (``doc/wire_loads.rst``), and ``make dividers`` at ``wire_scale`` 1
       and 2 released ``div_rst`` at 16 points a corner at ss and ff, with
       all 64 maps equal to ``imphase/bitmap.py`` (``doc/notes/demux.rst``).
   * - Q1
     - A demux that captured the reset on one edge and relaunched it on the
       other kept a 62.5 ps hop inside itself, as did the path from the
       synchroniser through the NOR and AOI221 to the divider.
     - fatal after layout
     - The two dividers of one clock count on opposite edges, so the reset
       must change edge once in every demux. The latch makes that change
       without a flip-flop-to-flip-flop hop, because its output cannot move
       before the edge on which the capture flip-flop takes it. The capture
       flip-flop and the divider share one edge, with 6 output fins for the
       chain net and the divider's gates.
     - Bench ``release`` prints the latch-to-capture and capture-to-divider
       hops of every demux beside the hops between demuxes.
   * - C2
     - After a lock time-out the sequencer restarted the gears with slipped
       dividers still running, so the lane cycled with ``locked`` low and no
       status. A calibration that timed out was redone at every resume, and
       ``rclk`` and the pair register's load toggle were two independent
       toggles that a runt edge could put out of step for good.
     - serious
     - A lock time-out after a release that has not locked raises ``park``
       and ``div_rst`` and releases them again (state 13), counts the retry
       (register 0x18, ``retries``) and, after ``retry_limit`` retries (reset
       value 2), ends in the lock fault (state 14) with status bit
       ``lock_fail``. A calibration that ended by its time-out keeps its last
       codes and is not repeated until ``lane_en`` rises, and every
       acquisition of a resume, a retry included, takes the resume gears.
       ``rclk`` takes its next state from the load toggle, so a runt edge at
       one of the two is undone on the next edge. The toggle does not follow
       ``rclk`` itself, because a ``rclk`` net that also feeds logic breaks
       the flow's clock tree (``doc/notes/flow.rst``).
     - Logic bench at commit 6cb4433, model at tt: the edge word one cycle
       late at the first release and on time at the second locks 2.199 µs
       after ``lane_en`` with one retry, a slip at every release with
       ``retry_limit`` 3 ends in the lock fault with three retries and
       ``locked`` never high, and a calibration time-out followed by 10 µs of
       idle resumes in 96.7 ns with the trims unchanged and ``cal_fail``
       kept (``doc/notes/logic_bench.rst``). ``tests/logic/deser_tb.sv``
       plants a runt edge and a copy with two independent toggles fails it.
   * - Q4
     - With a slipped release the votes average to zero, so a duty search
       before lock would set the trims from noise, and each retry cost about
       1.5 µs, so at most two fitted in 5 µs.
     - serious
     - A retry only follows a release that has not locked, a lock lost in
       tracking restarts the gears as before, and the default lock time-out
       (1,000 ns) and gears (200, 150 and 100 ns) leave cold training with
       one retry at 2.2 µs. No duty search is built yet (pending
       ``duty-trim``), so nothing runs before the bit map is confirmed.
     - The logic bench's retry case above, and its cold training without a
       slip at 0.723 µs.
   * - C10
     - A clean-clone CI run took 91 min 54 s. The flow's rows came late in the
       locked list, so the flow started 36 minutes in and ran alone for its
       last half hour, at 4,700 CPU s against 900. Its detailed router
       cleared 1,601 first-pass violations on M2 and M3, where 950
       flip-flops with asynchronous set and reset and their tie cells crowd
       the pins.
     - serious
     - The locked rows are ordered longest bench first, and the project's
       rows likewise (path mismatch, code step, then the rest). Only
       flip-flops that must be known while ``rclk`` stands keep the
       asynchronous reset (669 of 949). ``flow/fastroute.tcl`` derates M2 by
       60 % and M3 by 50 % in global routing, against 25 % above, every cell
       is placed with a site of room on either side, and the flow runs two
       threads.
     - Bench ``flow`` prints ``first_pass_violations``, ``route_cpu_s`` and
       ``cpu_s``. In the clean-clone CI run at commit b90d59c it left 1,105
       violations after the first pass and took 2,395 CPU s (2,298 outside
       CI, run 2 of ``doc/notes/flow.rst``), still over its 1,800 s budget
       (pending ``flow-cpu``, three attempts recorded). The logic bench's
       reset test with ``rclk`` held still leaves no output unknown.
       ``.ci/run`` prints the CPU seconds of every bench run and its own
       wall time, 65 min 12 s for that run with its four faults.
   * - C11
     - The timing script took its 5 % derate from the constraints it
       checks, so a derate written 1.005 or dropped passed, and the layout
       fault wrote 1.5, which only tightens timing, outside the
       configuration.
     - serious
     - ``flow/timing.tcl`` writes the constraints as OpenSTA applied them
       and copies their derates into the report, and bench ``flow`` prints
       the smallest as ``derate_pct``, held by row ``flow_derate`` at 5 % or
       more. A missing or unreadable derate stops the bench.
     - Fault ``flow_late_derate`` writes the late derate as 1.005 and runs
       ``make flow-retime``, which times this run's routed database and
       parasitics again at both corners in under a minute: the slacks grow
       (setup 20.1 to 24.3 ps), and the applied derate of 0.50 % fails.
       ``tests/test_flow.py`` reads derates of known value, with two
       unequal sides, swapped, mistyped, missing and garbled.
   * - C12
     - The model's lock runs applied a duty error of 3.7 ps and drew offsets
       before trim with 23.6 mV rms, both typed in, and clipped the offsets
       at ±40 mV, so a circuit change that made them worse left the model's
       rows met. Nothing compared the typical parameter set of the logic
       bench with the model bench's measurement.
     - serious
     - Rows ``model_duty`` and ``model_spacing`` hold the model's duty and
       spacing errors at or above bench ``mismatch``'s 3 σ figures of the
       same run, ``model_offset_sigma`` the model's spread at or above bench
       ``slicer``'s ``before_sigma_mv`` at every corner, and ``model_tt_set``
       the committed ``lanemodel/corners/tt.json`` within 0.01 % of bench
       ``model``'s own measurement at tt. The offsets are drawn unclipped.
     - Outside CI, with ``signoff sim`` on the schematic: 0.040 ps of duty
       and 0.040 ps of spacing to spare at tt, 0.72, 0.03 and 0.27 mV of
       spread at tt, ss and ff, and 4.1e-5 % on the typical set (the CTLE
       noise's printed digits). A cold training on the model with a slicer
       at ±70 mV against a 55.8 mV range reports ``cal_fail``
       (``tests/test_lanemodel_scenarios.py``). The model trims on the
       nominal slicer's range (about ±81 mV), so none of its seeds fails
       calibration (pending ``slicer-untrimmable``).
   * - Q3
     - The CPU table summed to 36,500 CPU s, which with the faults and the
       build is about 98 minutes even perfectly packed.
     - serious
     - The lane with doubled wire loads stays a make target, the mismatch
       bench has 1,200 CPU s, and the table sums to 32,800 CPU s.
     - ``.ci/run`` prints its wall time and every bench run's CPU seconds.
       In the clean-clone run at commit b90d59c the bench runs added up to
       21,300 CPU s, the benches took 47 minutes, the four faults 15 and the
       whole run 65 min 12 s. The README's CPU table gives every bench run.
   * - C3
     - The trim voltages at codes ±31 came within a quarter step 27 ns after
       ``pd`` fell at tt and 23.5 ns at ff (30 ns on the weakest seed),
       against the 10 ns bias wait, because the trim unit's 0.1 µA mirror
       drove 512 fins of bank gates. The bias start-up that the model added
       (1.9, 2.8 and 1.2 ns) came from a bench with stand-in loads.
     - serious
     - The trim unit is a resistor-referenced current DAC. A replica sets
       the gates of five binary branches, each degenerated by its own
       resistor, whose 12.4 µA full scale is steered to a trim node or
       dumped into ``vc``. ``nb_trim`` only enables it, so ``pd`` still
       turns it off (``doc/notes/slicer.rst``). The bias start-up deck takes
       every instance and wire on a bias line from ``rx_lane``, with four
       slicers at codes ±31 and a fifth at +30 for the step
       (``imphase/bias_startup.py``, ``doc/notes/bias.rst``).
     - Bench ``slicer`` prints ``trim_settle_ns``, held by project row
       ``trim_settle`` at the 10 ns bias wait: 4.98, 5.56 and 3.64 ns at
       tt, ss and ff over the 20 seeds. Bench ``model`` prints
       ``bias_startup_ns`` from the lane's own loads, the slowest line
       with the trim voltages: 6.81, 8.34 and 4.55 ns (``nb_trim``'s
       consumers; the trim voltages alone 5.57, 6.22 and 4.01 ns), so the
       stretch row ``bias_startup`` is met at every corner and the model's
       training and resume add it. Figures from the schematic, in the
       clean-clone CI run at commit 90c71dd.
   * - C4
     - The model counted an idle's drift only while the dividers stood,
       but the loop is frozen from the hold to its release, so a resume
       aimed at 0.5 UI woke 2 to 4 ps inside the eye, and the logic bench
       idled a whole number of UI.
     - serious
     - The model counts the drift from the ``rclk`` edge at which the hold
       stops the phase accumulator to the edge at which its release lets
       it step again, and aims the idle at the data samples' phase at that
       release. Bench ``model`` resumes at 0.45, 0.5 and 0.55 UI and at
       seeded phases, after 10 and 100 µs at ±300 ppm. The logic bench's
       resume cases idle so that 0.5 UI of drift is left over the frozen
       time.
     - ``resume_ns`` is 97, 96.5 and 97 ns at tt, ss and ff (model
       estimates with the model's jitter and noise, bench ``model`` in the
       clean-clone CI run at commit 90c71dd). The runs aimed at the
       crossings woke within 0.004 UI of them. In an earlier clean-clone
       run, on the parameter sets before the slicer's precharge was
       widened, one such wake at ss locked only after 127.5 ns. The logic
       bench's resumes left 0.498 to 0.503 UI and locked 95.7 to 96.2 ns
       after ``idle_req`` fell (``doc/notes/model_benches.rst``,
       ``doc/notes/logic_bench.rst``).
   * - C7
     - Offsets before trim of 23 mV rms against trim ranges of 43 to
       112 mV over the seeds left about one slicer in fifteen that
       calibration could not reach.
     - serious
     - The resistor-referenced DAC of row C3 sets the full scale by a
       resistor ratio and one degenerated threshold, so the range no
       longer follows weak-inversion mirrors. The trim pair grew from 6 to
       8 fins and the cross-coupled NMOS from 8 to 10 to keep the offset
       down. The range is about ±186 mV nominal with steps of 4 to 7 mV
       (the model's trim run at tt), and the logic, registers and code
       format are unchanged.
     - Bench ``slicer`` prints ``untrimmable``, held by project row
       ``untrimmable`` at 1e-5: 2.7e-7, 1.6e-6 and 2.1e-8 at tt, ss and ff
       (coverage 5.07 and 5.28, 4.71 and 4.97, 5.57 and 5.65 σ), with
       residuals of 6.69, 8.06 and 9.31 mV, smallest ranges of 135.0, 129.9
       and 146.4 mV and offsets of 25.07, 25.72 and 25.51 mV rms (bench
       ``slicer`` in the clean-clone CI run at commit 90c71dd, schematic).
       With every wire load doubled at ss, before the precharge devices
       were widened, the probability was 1.24e-4 (pending
       ``slicer-bench-ss-2x``). The end codes no longer see a wrong bank
       weight, so fault ``trim_weight`` aims at project row
       ``trim_midscale`` (code 16's share of the range against 16/31),
       which it fails at -9.79 steps against -3 at tt.
   * - Q2
     - A rule of 4.4 σ on range less offset passes a fixed range of 3.45 σ,
       because the absolute offset is half-normal.
     - serious
     - ``untrimmable`` is the probability that an offset exceeds the range
       in its direction, from a normal fitted to the offsets before trim
       and one to each direction's range, summed over both directions.
     - ``tests/test_slicer_offset.py`` checks it on two fitted normals
       with a known overlap, in both directions and both orders.
   * - C8
     - Bench ``mismatch`` loaded every slicer and demux clock pin with a
       lumped 3.5 fF.
     - minor
     - The clocks drive the phase bench's transistor loads: the demux
       clock load part and ``benches/parts/slicer_clock_load.sp``, the
       StrongARM core that a slicer clock pin drives with its trim
       voltages at code 0, which the phase bench and the model's clock run
       use as well. The part is within 0.001 ps of whole slicers at tt
       (``python3 -m imphase.parameters --check-slicer-load``).
     - ``path_spacing`` is 3.958 ps at 3 σ against 4.0 ps, and the duty
       error 3.663 ps (bench ``mismatch`` at tt, schematic, in the
       clean-clone CI run at commit 90c71dd).
       Giving the loads their own threshold shifts moved the 3 σ figures
       by less than 0.04 ps (``doc/notes/phase_mismatch.rst``).
   * - C9
     - The pending list and the datasheet called the code-step bench's
       half-period jump a resume event.
     - minor
     - The documents say that only a phase register that lost its state
       makes that step, since resume keeps the code through idle and moves
       no pin.
     - The datasheet, ``doc/notes/codestep.rst`` and pending
       ``codestep-half-period`` give its figures as bench figures.
