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
       with its seeds and the logic bench's cases 1 mV inside and outside the
       range wait for those parts (pending).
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
     - Bench ``codestep`` at ss and ff (pending, waits for the logic's decode
       register).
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
     - Waits for the logic (pending ``resume-code-hold``). A code step of half a
       period joins the steps of bench ``codestep``.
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
