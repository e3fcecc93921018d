imphase receiver lane datasheet
===============================

imphase is the receive half of a 16 Gb/s NRZ port for a many-lane switch die,
designed at transistor level on the ASAP7 predictive PDK for 0.7 V ±5 % and a
junction temperature of -40 to 125 °C. The lane takes the differential signal
at its pads through a 50 Ω termination and one source-degenerated CTLE stage to
four StrongARM slicers, each followed by a 1:4 demux, and its logic delivers a
16-bit word at 1 GHz. The sampling clocks come from a half-rate bang-bang CDR.
Its phase is set by a CML phase interpolator followed by a 2-bit
current-starved delay buffer, which divides the 125 ps period of the shared
8 GHz reference into 256 codes of 0.49 ps. The edge path always runs 64 codes
(half a UI) after the data path.

The lane is a pre-layout design. Nothing of it is drawn, so every transistor
figure below comes from the schematic with its stated wire loads, and every
figure of training, lock and resume is an estimate of the bit-by-bit model at
parameters measured on the schematic at the same corner.

::

   TX - AC caps - channel -+ padp +  rx_term - ctle -+- slicer D0 - demux -+
                           + padn +   (vcm_in)       +- slicer D1 - demux -+ dq[7:0], ck2g_d
                                                     +- slicer E0 - demux -+ eq[7:0], ck2g_e
   ref I/Q 8 GHz - refbuf -+- pi - cml2cmos - dcdb - ck_d -+  slicer E1 - demux -+
                           +- pi - cml2cmos - dcdb - ck_e                        |
   ibias, pd - bias - (tails, trim reference)                                    v
   rx_logic: deser 1:2 at 2 GHz - CDR loop - sequencer - PRBS7 - registers - word[15:0] at 1 GHz
             phase codes back to both pi and dcdb, slicer trims, pd, park, div_rst, cal

The analog lane is the SPICE subcircuit ``rx_lane`` (``spice/rx_lane.sp``),
which connects the hand-written leaf subcircuits of ``spice/`` and carries the
wire loads. The
logic is the SystemVerilog top ``rx_logic`` (``rtl/``), described in
``doc/logic.rst``. You connect each analog control of ``rx_logic`` to the pin
of ``rx_lane`` with the same name (``th_d[15:0]`` to ``th_d15`` ...
``th_d0``, ``trim_d0[5:0]`` to ``trim_d0_5`` ... ``trim_d0_0``, and so on),
and the demux outputs of ``rx_lane`` to the inputs of ``rx_logic``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Data rate
     - 16 Gb/s NRZ, half-rate sampling
   * - Supply
     - one ``vdd`` for the whole lane, 0.7 V ±5 %
   * - Junction temperature
     - -40 to 125 °C
   * - Reference
     - four phases of 8 GHz (I and Q, Q lagging I by 90°), shared by the lanes
       and kept running while a lane idles
   * - Control clock ``clk_ctl``
     - 1 GHz, derived from the reference, kept running while the lane idles
   * - Bias reference ``ibias``
     - 20 µA/``res_scale`` into the lane (a bandgap voltage over a resistor of
       the load resistors' kind)
   * - Far end used for every figure
     - bench transmitter, 0.45 Vppd, 15 ps edges (20 to 80 %), 50 Ω source
       with its pad capacitance, AC coupled
   * - Channel used for every figure
     - the project's own RLGC model of a package and short route, 6.148 dB at
       8 GHz (bench ``channel``). No compliance with a standard is claimed.

Figures are given at the three corners of the configuration. Resistors and
capacitors are ideal and scale with the corner, and every wire load scales
with ``cap_scale`` and ``wire_scale``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - ``vdd``
     - Temperature
     - ``res_scale``, ``cap_scale``
   * - tt
     - tt
     - 0.7 V
     - 25 °C
     - 1.0, 1.0
   * - ss
     - ss
     - 0.665 V
     - 125 °C
     - 1.2, 1.2
   * - ff
     - ff
     - 0.735 V
     - -40 °C
     - 0.8, 0.8

Four crossings of process, supply, temperature and passives that these
corners do not cover are reported in ``doc/notes/crossed_corners.rst``.

Ports
-----

Analog lane ``rx_lane``
~~~~~~~~~~~~~~~~~~~~~~~

Every control pin is a static CMOS level from a flip-flop of the logic, 0 or
``vdd``. The loads are those that ``spice/rx_lane.sp`` places on the net, each
times ``cap_scale`` and ``wire_scale``. The lane netlist places no wire on the
control pins. Bench ``codestep`` drives each phase pin from a kit ``INVx2``
through 5 fF of wire.

.. list-table::
   :header-rows: 1
   :widths: 18 8 34 40

   * - Port
     - Dir.
     - Signal and domain
     - Load
   * - ``padp``, ``padn``
     - in
     - 16 Gb/s NRZ from the channel, AC coupled off the die
     - 50 Ω to ``vcm_in`` and 150 fF of pad capacitance each, then 8 fF of
       wire to the CTLE
   * - ``ri_p``, ``ri_n``, ``rq_p``, ``rq_n``
     - in
     - 8 GHz reference, I and Q. The benches drive 0.5 Vppd on each pair at a
       common mode of 0.45 V through 50 Ω, with 20 ps edges.
     - ``refbuf`` input and 15 fF of wire each
   * - ``ibias``
     - in
     - bias reference current, 20 µA/``res_scale``
     - stacked diode at about 0.396 V. With ``pd`` high a switch takes the
       current to ``vss``.
   * - ``pd``
     - in
     - power-down, ``clk_ctl`` domain. High turns every tail and bias line off.
     - block gates
   * - ``park``
     - in
     - ``clk_ctl`` domain. High holds every sampling clock low and resets every
       slicer latch.
     - block gates
   * - ``cal``
     - in
     - ``clk_ctl`` domain. High opens the CTLE's input switches and ties its
       gates to ``vcm_in`` for offset calibration.
     - block gates
   * - ``div_rst``
     - in
     - ``clk_ctl`` domain. High holds the four demux dividers. Its release is
       retimed in D0 on ``ck_d`` and passed along the chain D0, D1, E0, E1,
       each hop taken on the edge on which it was launched.
     - D0 demux synchroniser
   * - ``sgn_i_d``, ``sgn_q_d``, ``th_d15`` to ``th_d0``, ``dl_d2`` to
       ``dl_d0``
     - in
     - data path phase code, ``rclk`` domain (the decode register)
     - interpolator and delay buffer gates
   * - ``sgn_i_e``, ``sgn_q_e``, ``th_e15`` to ``th_e0``, ``dl_e2`` to
       ``dl_e0``
     - in
     - edge path phase code (data code plus 64), ``rclk`` domain
     - interpolator and delay buffer gates
   * - ``trim_d0_5`` to ``trim_e1_0``
     - in
     - four 6-bit slicer trims (bit 5 the sign, 1 for a negative code),
       ``clk_ctl`` domain
     - slicer trim switches
   * - ``dq7`` to ``dq0``
     - out
     - data samples, launched by the D0 and D1 demuxes on their own 2 GHz
       clocks and captured by the logic on ``ck2g_d``
     - 5 fF of wire each and the logic's input
   * - ``eq7`` to ``eq0``
     - out
     - edge samples, ``eq0`` to ``eq3`` launched by the E0 demux on
       ``ck2g_e`` and ``eq4`` to ``eq7`` by the E1 demux on its own 2 GHz
       clock 187.5 ps later, all captured by the logic on ``ck2g_e``
     - 5 fF of wire each and the logic's input
   * - ``ck2g_d``, ``ck2g_e``
     - out
     - 2 GHz demux clocks of D0 and E0. ``ck2g_e`` rises about 406 ps after
       ``ck2g_d``.
     - 5 fF of wire each and the logic's clock input
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5 %
     -

A demux output settles 47 to 49 ps after its ``ck2g`` rises at tt, 73 to
77 ps at ss and 31 to 32 ps at ff (``benches/design/demux_single.sp`` on the
schematic, ``doc/notes/demux.rst``). In the lane, ``eq4`` to ``eq7`` change
216, 229 and 208 ps after ``ck2g_e`` rises at tt, ss and ff, because E1's
clock rises 187.5 ps after ``ck2g_e`` (launch run of the model's parameters on
the schematic).

Inside the lane, the CTLE output carries 12 fF to the four slicers, each
``refbuf`` output 6 fF to each interpolator, each interpolator output 2 fF,
each sampling clock 10 fF to its two slicers and two demuxes, each slicer
output 3 fF and each bias line 5 fF. Every net inside a block carries
0.15 fF.

Logic ``rx_logic``
~~~~~~~~~~~~~~~~~~

Every analog control of ``rx_logic`` is the output of a flip-flop. The logic holds two
1 GHz domains. The control domain runs on ``clk_ctl``, and the recovered
domain runs on ``rclk``, which is ``ck2g_d`` divided by two and stops while
the dividers are held.

.. list-table::
   :header-rows: 1
   :widths: 22 8 16 54

   * - Port
     - Dir.
     - Domain
     - Function
   * - ``clk_ctl``
     - in
     - clock
     - 1 GHz control clock
   * - ``rst_n``
     - in
     - asynchronous
     - cold reset, asserted at once, released through two flip-flops on
       ``clk_ctl``. It resets the whole logic, the registers included.
   * - ``lane_en``
     - in
     - asynchronous
     - high trains and runs the lane, low powers it down. Two-flop
       synchroniser.
   * - ``idle_req``
     - in
     - asynchronous
     - high idles the lane with its state kept, low resumes it. Two-flop
       synchroniser.
   * - ``reg_addr[5:0]``, ``reg_wr``, ``reg_wdata[15:0]``
     - in
     - ``clk_ctl``
     - register bus, written on the rising edge with ``reg_wr`` high
   * - ``reg_rdata[15:0]``
     - out
     - ``clk_ctl``
     - register at ``reg_addr``, one cycle later
   * - ``locked``, ``cal_fail``, ``idle``
     - out
     - ``clk_ctl``
     - lock accepted, calibration failed (a range-fail bit or the calibration
       time-out), idle with state kept
   * - ``ck2g_d``, ``ck2g_e``, ``dq[7:0]``, ``eq[7:0]``
     - in
     - 2 GHz
     - demux outputs of ``rx_lane``
   * - ``rclk``
     - out
     - clock
     - recovered 1 GHz clock, ``ck2g_d`` divided by two
   * - ``word[15:0]``
     - out
     - ``rclk``
     - received word, ``word[0]`` oldest
   * - ``pd``, ``park``, ``div_rst``, ``cal``
     - out
     - ``clk_ctl``
     - power and calibration controls of ``rx_lane``
   * - ``trim_d0[5:0]``, ``trim_d1[5:0]``, ``trim_e0[5:0]``, ``trim_e1[5:0]``
     - out
     - ``clk_ctl``
     - slicer trims
   * - ``sgn_i_d``, ``sgn_q_d``, ``th_d[15:0]``, ``dl_d[2:0]`` and the same
       for ``_e``
     - out
     - ``rclk``
     - phase pins of both paths, decoded in a register so that no pin visits
       a code a quarter period away while the bits settle

Integration
~~~~~~~~~~~

E0's edge outputs change only about 16 ps before the next rising edge of
``ck2g_d`` at ss, and 17 to 26 ps after it with every wire load doubled, and
E1's change 114 to 135 ps after it, so the logic captures the edge word on
``ck2g_e`` and moves it onto ``ck2g_d`` about 94 ps later. E1's outputs then
arrive one capture ahead of E0's, and the logic takes them one ``ck2g_d``
capture further back (``doc/logic.rst``, Deserialiser). Your flow must
constrain the transfer, with ``eq4`` to ``eq7`` arriving 150 to 300 ps after
``ck2g_e`` and the other demux outputs 30 to 80 ps after their clock
(``flow/rx_logic.sdc``). For
timing, ``ck2g_e`` is ``ck2g_d`` delayed by 406 ps, ``rclk`` is a generated
clock of ``ck2g_d`` divided by two, and ``clk_ctl`` is asynchronous to all
three. The two resets of the recovered domain are released only while its
clocks are stopped, so they need no recovery or removal check. The other
crossings are listed in ``doc/logic.rst``.

The bit order of the 16 demux outputs in the word, including the lag of the
edge words, is fixed by ``imphase/bitmap.py`` and the deserialiser
(``doc/logic.rst``, Deserialiser). It holds only while the dividers leave
reset in the order D0, D1, E0, E1 with one fixed hop each. Each demux takes
the release through a latch that closes on the edge on which the demux before
launched it, and the hop from the data clock to the edge clock passes a
latch on ``ck_dn``, so every hop keeps at least 15 ps from its capturing
edges at ss and ff with the stated wire loads and with every wire load
doubled (rows ``release_margin`` and ``release_margin_2x``).

A release that slips leaves the edge word or the words of one demux a cycle
off the bit map, and then no lock window passes. The sequencer retries after
the lock time-out with ``park`` and ``div_rst`` raised and released again
(Modes). The retry catches a hop that noise puts at the edge of its window.
The margin of the release chain itself is what prevents a slip, because the
chain is synchronous after the first demux's synchroniser, and a hop without
margin slips again at every release.

The lock detector needs a window of clean PRBS7 (x\ :sup:`7` + x\ :sup:`6`
+ 1) for every new lock, so the far end must send PRBS7 during cold training,
at resume and whenever ``locked`` is low. Once ``locked`` is high, the far end
can send any traffic with enough transitions. A locked window passes on the
vote balance, the stray edge samples and at least a quarter of its words
voting, so a line held at one level loses lock. The PRBS error count has no
meaning during other traffic.

Modes
-----

The sequencer on ``clk_ctl`` moves the lane through the modes below. Its state
reads in bits 3:0 of register 0x00. Every time-out is a register in
``clk_ctl`` cycles of 1 ns, and the defaults are those after reset.

.. list-table::
   :header-rows: 1
   :widths: 11 8 27 24 30

   * - Mode
     - State
     - Entered when
     - Time-out
     - Kept
   * - Power-down
     - 0
     - ``rst_n`` low, or ``lane_en`` low in any state. ``pd``, ``park`` and
       ``div_rst`` are high and the recovered domain is reset.
     - none
     - with ``lane_en`` low, the registers, the trim pins and the status bits
       (until ``lane_en`` rises). ``rst_n`` clears them all. The frequency
       register is cleared and the phase pins go to codes 0 and 64.
   * - Cold training
     - 1, 2, 3
     - ``lane_en`` rises with ``idle_req`` low. ``pd`` falls, the bias wait
       (``bias_wait``, 10) runs, ``park`` falls, 4 cycles later ``div_rst`` falls, and the
       sequencer waits for ``rclk``.
     - ``clock_timeout`` 64 from ``div_rst`` low to ``rclk`` running, which
       enters state 12 (clock fault)
     - the loop held still
   * - Calibration
     - 4, 5
     - ``rclk`` runs and no calibration has ended since ``lane_en`` rose,
       with no trim override. ``cal`` is high and the four trims are searched
       at once, sign first, then five magnitude bits and a final check, each
       step ``cal_settle`` cycles and 64 decisions of every slicer.
     - ``cal_timeout`` 1000 for the whole calibration. The trims stay as they
       are and become the stored trims, ``cal_fail`` is set and acquisition
       follows. The calibration is not repeated until ``lane_en`` rises
       again.
     - the loop held still
   * - Acquisition
     - 6, 7
     - calibration ends, or ``rclk`` runs with calibration ended or
       overridden. The loop runs gears of 8, 4 and 2 codes for the gear
       lengths, then waits for lock in the tracking gear of 1 code (state 7).
     - ``lock_timeout`` 1000 in state 7. If no lock has come since the last
       release of ``div_rst``, it starts a retry, or enters state 14 (lock
       fault) once ``retry_limit`` retries have passed since ``lane_en`` rose
       or since the last lock. After a lock lost in tracking it starts the
       gears again from the present frequency.
     - the trims, and the frequency between gears
   * - Retry
     - 9, 10, 13, then 2, 3
     - ``lock_timeout`` expires in state 7 with no lock since the last
       release and with retries left. The retry count steps, the loop is
       frozen by the hold and its acknowledge, and the lock state is cleared
       while ``rclk`` runs. ``park`` and ``div_rst`` then rise together with
       ``pd`` kept low, 4 cycles later ``park`` falls, and 4 cycles after that
       ``div_rst`` falls. Acquisition follows once ``rclk`` runs, without
       calibration.
     - ``ack_timeout`` and ``clock_timeout`` as at idle entry and at cold
       training
     - the trims. In cold training the recovered domain takes its cold reset
       with the dividers held, so the frequency restarts from 0 and the phase
       from code 0. In a resume the frequency register and the phase code are
       kept, and the retry takes the resume gears.
   * - Tracking
     - 8
     - one lock window passes (PRBS7 in sync with no error, the vote balance
       and stray edge samples within their limits) and the fresh words since
       the release exceed 8 plus the window. ``locked`` and ``trained`` are
       set.
     - none. Two failed windows in a row return to state 7.
     - the trims
   * - Idle
     - 9, 10, 11
     - ``idle_req`` rises in states 1 to 8. The loop is frozen by a hold and
       its acknowledge, the lock, vote and PRBS state is cleared while
       ``rclk`` runs, and then ``pd``, ``park`` and ``div_rst`` rise
       together and ``idle`` is set. With ``div_rst`` still high (at boot or in
       the bias wait) the hold is skipped.
     - ``ack_timeout`` 32 for the hold acknowledge. The sequencer goes on to
       the idle clear and sets the status bit.
     - the trims, the frequency register, the phase code at the pins and the
       calibration status
   * - Resume
     - 1 to 8
     - ``idle_req`` falls in state 11. The start-up of cold training runs and
       the stored trims and frequency are used. A resume never calibrates once
       a calibration has ended, by its final check or by its time-out. After a
       first lock every acquisition of the resume, a retry included, takes the
       resume gear lengths and integral step, from an unknown phase.
     - as cold training, acquisition and retry
     - the trims and the frequency register. A resume before the first lock
       runs as cold training, with calibration only if none has ended.
   * - Clock fault
     - 12
     - ``rclk`` did not start within ``clock_timeout``. The lane is powered
       down and parked, and the status bit is set.
     - none. Take ``lane_en`` low to leave it.
     - the status
   * - Lock fault
     - 14
     - ``lock_timeout`` expires in state 7 with no lock since the last
       release, when ``retry_limit`` (2) retries have passed with no lock since
       ``lane_en`` rose or since the last lock. The lane is powered down and
       parked, ``locked`` stays low and ``lock_fail`` is set.
     - none. Take ``lane_en`` low to leave it.
     - the status and the retry count

If ``idle_req`` is already high when ``lane_en`` rises, the lane goes straight
to idle without training. An idle request during a retry is taken once the
retry has reached state 2, and the clock and lock faults ignore it. With
``pd`` high every tail is off, both phase paths hold their clocks low and
every slicer latch is reset, so the idle lane draws leakage and the
``vcm_in`` divider from ``vdd``, and ``pd`` shunts the reference current into
``ibias`` to ``vss``. The slicers' trim units are off with ``nb_trim``. Words in the
pipeline from before idle cannot confirm lock after resume, because the
fresh-word count restarts at the idle clear.

Register map
------------

Registers are 16 bits wide at 6-bit addresses on ``clk_ctl``
(``rtl/regs.sv``). A write takes effect on the cycle of ``reg_wr``, and
``reg_rdata`` shows the register at ``reg_addr`` one cycle later. Unused bits
and unused addresses read 0. Only ``rst_n`` resets the registers. Write the
configuration while ``lane_en`` is low, because the recovered domain takes it
through plain synchronisers. Times are in ``clk_ctl`` cycles of 1 ns.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 10 9 49

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x00
     - state
     - 3:0
     - 0
     - R
     - sequencer state of the mode table (0 power-down, 1 bias wait, 2 park
       released, 3 waiting for ``rclk``, 4 and 5 calibration, 6 acquisition
       gears, 7 waiting for lock, 8 tracking, 9 hold, 10 idle clear, 11 idle,
       12 clock fault, 13 retry with the dividers held, 14 lock fault)
   * -
     - locked
     - 4
     - 0
     - R
     - lock accepted, as the ``locked`` pin
   * -
     - cal_done
     - 5
     - 0
     - R
     - calibration finished its final check
   * -
     - cal_timeout
     - 6
     - 0
     - R
     - calibration time-out expired
   * -
     - ack_timeout
     - 7
     - 0
     - R
     - hold acknowledge time-out expired at idle entry or at a retry
   * -
     - clock_timeout
     - 8
     - 0
     - R
     - ``rclk`` did not start after ``div_rst`` fell
   * -
     - idle
     - 9
     - 0
     - R
     - idle with the state kept, as the ``idle`` pin
   * -
     - range_fail
     - 13:10
     - 0
     - R
     - offset left at magnitude 31, one bit a slicer (10 D0, 11 D1, 12 E0,
       13 E1)
   * -
     - trained
     - 14
     - 0
     - R
     - lock reached since ``lane_en`` rose, so a resume takes the resume gears
   * -
     - lock_fail
     - 15
     - 0
     - R
     - no lock after the last retry that ``retry_limit`` allows (state 14)
   * - 0x01
     - bias_wait
     - 11:0
     - 10
     - RW
     - from ``pd`` low to ``park`` low
   * - 0x02
     - cal_settle
     - 7:0
     - 16
     - RW
     - wait after each trim change, before the 64 decisions
   * - 0x03
     - cal_timeout
     - 15:0
     - 1000
     - RW
     - limit of the whole calibration
   * - 0x04
     - clock_timeout
     - 7:0
     - 64
     - RW
     - limit from ``div_rst`` low to ``rclk`` running
   * -
     - ack_timeout
     - 15:8
     - 32
     - RW
     - limit of the hold acknowledge at idle entry
   * - 0x05
     - lock_timeout
     - 15:0
     - 1000
     - RW
     - limit in state 7 before a retry, or before the gears start again after
       a lock lost in tracking
   * - 0x06, 0x07, 0x08
     - cold_gear8, cold_gear4, cold_gear2
     - 11:0
     - 200, 150, 100
     - RW
     - lengths of the gears of 8, 4 and 2 codes in cold training
   * - 0x09, 0x0A, 0x0B
     - resume_gear8, resume_gear4, resume_gear2
     - 11:0
     - 16, 8, 8
     - RW
     - the same at resume after a first lock
   * - 0x0C
     - kp
     - 7:0
     - 0x1B
     - RW
     - proportional step of 2\ :sup:`m` codes, m in 2 bits a gear (bits 1:0
       for the gear of 8 codes, then 4, 2 and tracking)
   * - 0x0D
     - ki_cold
     - 15:0
     - 0x3578
     - RW
     - integral step of 2\ :sup:`n` units of 2\ :sup:`-12` codes a cycle, n in
       4 bits a gear in the same order (256, 128, 32 and 8 units)
   * - 0x0E
     - ki_resume
     - 3:0
     - 3
     - RW
     - n of the three fast gears at resume. Tracking keeps ki_cold bits 15:12.
   * - 0x0F
     - lock_window
     - 7:0
     - 32
     - RW
     - words in a lock window
   * -
     - balance_limit
     - 15:8
     - 16
     - RW
     - largest magnitude of the sum of word votes in a passing window
   * - 0x10
     - stray_limit
     - 7:0
     - 2
     - RW
     - most stray edge samples in a passing window
   * - 0x11
     - trim_d0, trim_d1
     - 5:0, 13:8
     - 0
     - RW
     - read gives the trim pins. Write sets the override values.
   * - 0x12
     - trim_e0, trim_e1
     - 5:0, 13:8
     - 0
     - RW
     - the same for the edge slicers
   * - 0x13
     - trim_override
     - 0
     - 0
     - RW
     - drive the trims from the override values and skip calibration
   * - 0x14
     - phase
     - 7:0
     - 0
     - R
     - data path phase code (the edge path is 64 more), refreshed every few
       cycles, kept while ``rclk`` is stopped, 0 in power-down
   * - 0x15
     - frequency
     - 15:0
     - 0
     - R
     - frequency register, signed, 2\ :sup:`-12` codes a cycle (+300 ppm
       reads about -2,517), refreshed as the phase
   * - 0x16
     - prbs_errors
     - 15:0
     - 0
     - R, write clears
     - PRBS7 bit errors since the last write, saturating at 65,535; it counts
       only while the far end sends PRBS7
   * - 0x17
     - fresh
     - 9:0
     - 0
     - R
     - words since the recovered domain's last reset, saturating at 1023
   * - 0x18
     - retry_limit
     - 3:0
     - 2
     - RW
     - retries after a lock time-out before the lock fault, counted since
       ``lane_en`` rose or since the last lock
   * -
     - retries
     - 11:8
     - 0
     - R
     - retries since ``lane_en`` rose, saturating at 15

One code a cycle is 488 ppm, and the frequency register saturates at ±1.5
codes a cycle. A trim code is negative with bit 5 set, and a positive code
raises the slicer's trip point.

Training and resume timing
--------------------------

Cold training has fixed lengths, because the sequencer's waits, the
calibration steps and the gears do not depend on the signal. A retry adds the
lock time-out, the restart of the dividers and the cold gears again, so with
the default time-out and gears cold training with one retry ends well within
the 5 µs limit (table below). Resume depends on the phase that the reference
drifted to while idle, which is up to 30 ns (480 UI) after 100 µs at 300 ppm,
and on the random start of the dividers. A retry in a resume adds the lock
time-out and the resume gears, so such a resume misses the 300 ns limit.

.. list-table:: Training and resume of the logic (``rtl/*.sv`` in Verilator) on the model, with parameters measured on the schematic
   :header-rows: 1
   :widths: 36 10 10 10 14 20

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Run
   * - Bias start-up from ``pd`` falling on the lane's own bias tree, every
       consumer within 1 % and the trim voltages at codes ±31 within a
       quarter step (schematic)
     - 6.81 ns
     - 8.34 ns
     - 4.55 ns
     - covered by ``bias_wait`` (10 ns)
     - bench ``model``, CI run at 90c71dd
   * - Worst cold training, ``lane_en`` to ``locked``, 12 seeded starts at 0
       and ±300 ppm
     - 0.724 µs
     - 0.724 µs
     - 0.724 µs
     - at most 5 µs
     - bench ``model``, CI run
   * - Calibration within cold training
     - 210 ns
     -
     -
     -
     - bench ``logic``, tt
   * - Worst resume, ``idle_req`` falling to locked and error-free, after 10
       and 100 µs idle at ±300 ppm, woken with the data samples at 0.45, 0.5
       and 0.55 UI of drift over the frozen loop and at seeded phases, bias
       start-up included
     - 97 ns
     - 96.5 ns
     - 97 ns
     - at most 300 ns (stretch 150 ns)
     - bench ``model``, CI run at 90c71dd
   * - Resume after about 10 and 100 µs at ±300 ppm, each idle leaving
       0.5 UI of drift over the frozen loop, ``idle_req`` falling to lock
     - 95.7 to 96.2 ns
     -
     -
     -
     - bench ``logic``, tt, CI run at 90c71dd
   * - The same, to the first of the error-free words
     - 28.3 to 38.4 ns
     -
     -
     -
     - bench ``logic``, tt, CI run at 90c71dd
   * - Idle entry at +300 ppm, ``idle_req`` rising to ``pd`` rising
     - 10.77 ns
     -
     -
     -
     - bench ``logic``, tt
   * - Idle requested at boot and in the bias wait, to ``idle``
     - 6.2 and 6.7 ns
     -
     -
     -
     - bench ``logic``, tt
   * - Cold training with the edge word one ``ck2g_d`` cycle late after the
       first release of ``div_rst`` and on time after the second,
       ``lane_en`` to ``locked``, one retry counted
     - 2.199 µs
     -
     -
     - at most 5 µs
     - bench ``logic``, tt, at 6cb4433
   * - The edge word late after every release, ``retry_limit`` written to 3,
       ``lane_en`` to the lock fault, 3 retries counted
     - 6.115 µs
     -
     -
     -
     - bench ``logic``, tt, at 6cb4433
   * - Resume after 10 µs with the edge word late after its first release,
       ``idle_req`` falling to lock, one retry in the resume gears
     - 1.154 µs
     -
     -
     -
     - bench ``logic``, tt, at 6cb4433
   * - Resume after 10 µs at -300 ppm following a calibration that ended by a
       time-out of 150 cycles, ``idle_req`` falling to lock, trims kept and no
       calibration
     - 96.7 ns
     -
     -
     - at most 300 ns
     - bench ``logic``, tt, at 6cb4433
   * - The same, to the first of the error-free words
     - 21.8 ns
     -
     -
     -
     - bench ``logic``, tt, at 6cb4433

The CI run is the clean-clone run of ``.ci/run`` at commit b90d59c named in
the README, and bench ``model`` is ``signoff sim signoff/imphase.toml model
--corner CORNER``. Bench ``logic`` is ``signoff sim signoff/imphase.toml logic
--corner tt``, the cocotb cases around the model on the parameter set measured
at tt (``doc/notes/logic_bench.rst``). The rows that name commit 6cb4433 come
from that bench run outside CI at that commit. Except the bias start-up, every
figure here is a model estimate with the noise and jitter stated under Running
the model on your channel.

Results
-------

Unless a table says otherwise, each figure is from the clean-clone CI run of
``.ci/run`` at commit b90d59c that the README names, in which signoff ran
every bench at every corner, and at ``wire_scale`` 2 where a row asks for it.
You repeat one bench at one corner with ``signoff sim signoff/imphase.toml
BENCH --corner CORNER``. Limits are the specification's unless marked as a
project row.

Transistor lane
~~~~~~~~~~~~~~~

Bench ``lane`` measures the model's parameters at its corner, trains the logic
on the model with nominal slicers, and runs the whole transistor lane at the
data code and trims found, in three segments of 88 bits.

.. list-table:: Bench ``lane``, schematic, clean-clone CI run at commit e413875
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Data code and trims found on the model
     - 22, all 0
     - 229, all 0
     - 191, all 0
     -
   * - PRBS7 bits compared
     - 264
     - 264
     - 264
     - at least 254
   * - Bit errors in those bits
     - 0
     - 0
     - 0
     - 0
   * - Supply energy per bit
     - 0.355 pJ
     - 0.284 pJ
     - 0.464 pJ
     - at most 1.0 pJ (tt)
   * - Smallest differential at the data sampling instants
     - 151.0 mV
     - 143.4 mV
     - 145.3 mV
     -
   * - The same on the model, same codes and bits
     - 150.4 mV
     - 146.8 mV
     - 145.6 mV
     -
   * - Margin error of the model
     - 0.38 %
     - 2.39 %
     - 0.22 %
     - at most 20 %
   * - Largest data-clock crossing difference, model against transistors
     - 0.162 ps
     - 0.085 ps
     - 0.129 ps
     -
   * - Stray edge samples through ``rtl/deser.sv`` and ``rtl/bang_bang.sv``,
       in the words replayed
     - 0 in 6 words
     - 0 in 6 words
     - 0 in 9 words
     - at most 2 (project row)
   * - Idle supply current (``pd``, ``park``, ``div_rst`` high), ``ibias``
       included: ``vdd`` current plus the 20 µA/``res_scale`` that the bench
       drives into ``ibias`` and ``pd`` shunts to ``vss``
     - 32.7 µA
     - 39.3 µA
     - 39.3 µA
     -
   * - Idle ``vdd`` current, ``ibias`` not counted, as a share of the mean
       active ``vdd`` current
     - 0.156 %
     - 0.330 %
     - 0.141 %
     - at most 2 % (project row)

264 bits a corner show that the lane carries data at every corner and prove
no low error rate, because ngspice's devices are silent in a transient.

Model estimates
~~~~~~~~~~~~~~~

.. list-table:: Bench ``model``, model estimates, clean-clone CI run at commit e413875
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Bits checked after lock at +300 and -300 ppm, spacing error ±4 ps,
       duty error ±3.7 ps
     - 16,000,000
     - 16,000,000
     - 16,000,000
     - at least 2,000,000
   * - Bit errors and cycle slips in those bits
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - Smallest data margin in the lock runs
     - 135.1 mV
     - 111.9 mV
     - 128.8 mV
     -
   * - Largest offset left by calibration, far end sending
     - 5.92 mV
     - 7.46 mV
     - 5.73 mV
     - at most 12 mV (project row)

16,000,000 bits with no error bound the error rate below about 2e-7 at 95 %
confidence under the model's assumptions, and say nothing about lower rates.
Training and resume are given above.

Phase paths and timing
~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Benches ``phase``, ``timing`` and ``mismatch``, schematic, CI run
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Codes measured, both paths (``phase``)
     - 256
     - 256
     - 256
     - 256
   * - Phase advance over 256 codes and back
     - 0.9994
     - 1.0007
     - 0.9997
     - 0.99 to 1.01 periods
   * - Largest step between adjacent codes, wrap included
     - 1.831 ps
     - 1.889 ps
     - 1.506 ps
     - at most 2.2 ps
   * - The same with every wire load doubled
     - 1.637 ps
     - 1.815 ps
     - 1.895 ps
     - at most 2.2 ps
   * - Largest INL
     - 2.99°
     - 6.36°
     - 4.39°
     - at most 16°
   * - The same with every wire load doubled
     - 4.09°
     - 8.15°
     - 3.29°
     - at most 16°
   * - Data-to-edge spacing error over 256 codes, nominal paths
     - 0.092 ps
     - 0.386 ps
     - 0.072 ps
     -
   * - Setup time left at the first demux flip-flops, 1 mV at the slicer
       (``timing``)
     - 62.5 ps
     - 60.0 ps
     - 62.5 ps
     - at least 0 (project row)
   * - The same with every wire load doubled
     - 60.0 ps
     - 52.5 ps
     - 62.5 ps
     - at least 0 (project row)
   * - Hold time left, 210 mV at the slicer
     - 38 ps
     - 28 ps
     - 44 ps
     - at least 0 (project row)
   * - The same with every wire load doubled
     - 36 ps
     - 22 ps
     - 44 ps
     - at least 0 (project row)
   * - Data-to-edge spacing error from threshold mismatch, 3 sigma of 12
       seeds, D0 to E0 and D1 to E1 (``mismatch``)
     - 3.49 and 3.96 ps
     -
     -
     - at most 4.0 ps (project row)
   * - Duty error from threshold mismatch, 3 sigma of 12 seeds, larger path
     - 3.66 ps
     -
     -
     - at most 2.0 ps (project row, missed)

Code steps
~~~~~~~~~~

Bench ``codestep`` steps the phase code from a register of kit flip-flops
while the clocks run and measures how far each rising sampling-clock edge
lands from both the old and the new phase (``doc/notes/codestep.rst``).

.. list-table:: Bench ``codestep``, schematic, CI run
   :header-rows: 1

   * - Figure
     - ss
     - ff
     - Limit
   * - Largest edge distance from both phases, steps of 1 and 8 codes
     - 2.90 ps
     - 2.12 ps
     - at most 2.2 ps (project row, missed at ss)
   * - The same for a half-period step (a bench figure: only a phase
       register that lost its state makes this step, never resume)
     - 5.24 ps
     - 28.43 ps
     -
   * - Narrowest high and low pulse of any clock
     - 53.2 and 53.6 ps
     - 20.6 and 20.2 ps
     -
   * - Largest phase move in a step of 1 or 8 codes
     - 7.16 ps
     - 4.41 ps
     -

Slicers
~~~~~~~

Each slicer's offset trim is a current DAC whose full scale is set by resistor
ratios. A replica sets the gates of five binary branches, each degenerated by
its own resistor, and the code steers each branch's current to a trim node or
dumps it into the common node, so the trim range does not follow threshold
mismatch in a current mirror. The trim code keeps its format (bit 5 the sign,
bits 4 to 0 the magnitude), the nominal range is about ±186 mV at tt with
steps of 4 to 7 mV, and ``nb_trim`` only enables the unit, so it is off while
``pd`` is high.

Bench ``slicer`` draws every device's threshold with sigma(Vth) =
30 mV/sqrt(nfin) over 20 fixed seeds and runs the logic's trim search on each.
It also gives the probability that an offset before trim lies beyond the trim
range in its direction, from a normal fitted to the offsets and one to each
direction's range, and the time that the trim voltages at codes ±31 take to
settle within a quarter step after ``pd`` falls.

.. list-table:: Bench ``slicer``, schematic, CI run at 90c71dd, and the nominal slicer
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Residual offset after trim, worst of 20 seeds
     - 6.69 mV
     - 8.06 mV
     - 9.31 mV
     - at most 12 mV
   * - Smallest trim range of 20 seeds
     - 135.0 mV
     - 129.9 mV
     - 146.4 mV
     - at least 40 mV
   * - Smallest trim step of 20 seeds
     - 3.53 mV
     - 3.01 mV
     - 3.88 mV
     -
   * - Probability of an untrimmable offset
     - 2.7e-7
     - 1.6e-6
     - 2.1e-8
     - at most 1e-5 (project row)
   * - Trim voltages at codes ±31 within a quarter step after ``pd`` falls,
       worst of 20 seeds
     - 4.98 ns
     - 5.56 ns
     - 3.64 ns
     - at most 10 ns (project row)
   * - Offset before trim, sigma of 20 seeds
     - 25.07 mV
     - 25.72 mV
     - 25.51 mV
     - 15 mV (stretch row ``slicer_before_sigma``, gates nothing)
   * - Trip point of the nominal slicer at code +31 and -31, no mismatch
       (``make params``, ``lanemodel/corners/``)
     - ±187.7 mV
     - ±181.3 mV
     - ±192.0 mV
     -

CTLE, channel and logic
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Schematic and logic figures, CI run
   :header-rows: 1
   :widths: 44 22 16 18

   * - Figure
     - Value
     - Limit
     - Run
   * - CTLE output eye height and width at ss
     - 297.6 mV and 0.930 UI
     - at least 60 mV and 0.5 UI
     - bench ``ctle``, ss
   * - Half opening over ±12.2 and ±16.2 ps about the lock point at ss
     - 121.0 and 103.3 mV
     - 20 mV design target
     - bench ``ctle``, ss
   * - Channel insertion loss at 8 GHz
     - 6.148 dB
     - 6.0 to 6.3 dB
     - bench ``channel``
   * - Failing cases of the logic bench (20 cocotb cases around the model)
     - 0
     - 0
     - bench ``logic``, tt
   * - Logic outputs unknown after reset in Icarus
     - 0
     - 0
     - bench ``logic``, tt

Wire loads doubled
~~~~~~~~~~~~~~~~~~

A drawn layout would move the stated wire loads, so every margin was also
measured with every wire load doubled (``doc/wire_loads.rst``). The phase and
timing rows above hold at doubled loads, and so does the release chain (rows
``release_margin_2x`` and ``release_map_2x``). The lane at ss with doubled
loads (``make lane-wire2``, that is ``signoff sim signoff/imphase.toml lane
--corner ss --at wire_scale=2``, schematic, at commit 6da78d1) compared 264
bits with no error, with 143.3 mV of smallest differential and 0.299 pJ a
bit.

Logic layout
------------

The logic is placed and routed by the kit's stock OpenROAD flow on SLVT
cells, with the constraints of ``flow/rx_logic.sdc`` (``doc/notes/flow.rst``).
The routed logic is timed with extracted parasitics at the slow and fast
corners with a 5 % derate, which the timing reads back from OpenSTA.

.. list-table:: Bench ``flow``, routed logic, clean-clone CI run at commit e413875
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Routing and antenna violations
     - 0 (router and antenna)
     - 0
   * - Worst setup slack, slow and fast corners
     - 19.2 ps (slow corner, the edge word's transfer from ``ck2g_e`` to ``ck2g_d``)
     - at least 0
   * - Worst hold slack, slow and fast corners
     - 9.5 ps (fast corner, ``dq7`` into its first flip-flop)
     - at least 0
   * - Derate applied, read back (``derate_pct``)
     - 5.00 %
     - at least 5 %

.. figure:: img/flow_layout.png

   The routed logic of the clean-clone CI run at commit b90d59c, before the
   ``eq`` input delays were split, metal 2 to metal 7, drawn by
   ``flow/layout_image.py``.

Running the model on your channel
---------------------------------

The model (``lanemodel/``) runs the logic itself around equations of the
lane, with parameters measured on the schematic at one corner. The command
that runs it with your own channel is given in ``doc/model.rst``, section
"Running the model on your channel". Its figures are estimates under the
assumptions below (``doc/model.rst``, Stated assumptions, and the README).

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Assumption
     - Value
   * - Noise at the slicer input
     - the CTLE output noise of the parameter run, 1.10, 1.10 and 1.04 mV rms
       at tt, ss and ff on the project's channel, without the slicer's own
       noise
   * - Random jitter
     - 0.3 ps rms at the transmitter, 0.2 ps at the reference and 0.2 ps in
       each clock path
   * - Frequency offset
     - a phase ramp of the bit boundaries, ±300 ppm in the benches. A
       positive offset is a transmitter faster than the reference.
   * - Bit map
     - the demux outputs packed as ``imphase/bitmap.py`` gives them, E0's
       half of the edge word launched on ``ck2g_e`` and E1's 187.5 ps later
       (``doc/model.rst``)
   * - Slicer residual in the lock runs
     - each corner's worst measured residual in the harmful direction (6.69,
       8.06 and 9.31 mV at tt, ss and ff, ``lanemodel/corners/slicer_residual.json``)
       in bench ``model``, and 12 mV in ``python3 -m lanemodel``
   * - Spacing and duty error in the lock runs
     - 4.0 ps on both edge clocks and 3.7 ps on both complement clocks, each
       sign in its own run
   * - Slicer offsets before trim
     - 26.6 mV rms, above the largest spread that bench ``slicer`` measures
       (25.1 to 25.7 mV rms), trimmed on the nominal slicer's table (about
       ±188 mV at tt)
   * - Divider start
     - a random cycle within one reference period at every start
   * - Code to clock latency, demux output timing
     - 100 ps from a code change to the clock pins, ``ck2g`` 90 ps after its
       clock and ``dq`` 40 ps after ``ck2g_d``. ``eq0`` to ``eq3`` and ``eq4``
       to ``eq7`` change after ``ck2g_e`` at the delays that the launch run
       measures at the corner (48 and 216 ps at tt)

The model leaves out the clock waveforms (an edge is an instant), the
slicers' metastability and kickback, any CTLE nonlinearity, supply and
substrate noise, a second lane and the clock during a code change.

Unmet rows
----------

These items stand open in ``signoff/pending``. The rows of the specification
and of the project are unmet with the best figure given. The other items are
parts or checks that are not built, not run or not met in full.

.. list-table::
   :header-rows: 1
   :widths: 22 56 22

   * - Row or item
     - State
     - Note
   * - ``code_step``
     - Unmet at ss. An edge lies 2.90 ps from both phases against 2.2 ps
       (2.12 ps at ff, met), because the interpolator's steps of 8 codes
       across a quadrant boundary are 7.16 ps at ss. Three attempts are
       recorded.
     - ``doc/notes/codestep.rst``
   * - ``path_duty``
     - Unmet. Duty error 3.66 ps at 3 sigma at tt against 2.0 ps, most of it
       from the reference buffer.
     - ``doc/notes/phase_mismatch.rst``
   * - ``slicer_before_sigma``
     - Stretch row, printed at every corner and gating nothing. The offset
       before trim is 25.05 to 26.48 mV rms against the 15 mV target (bench
       ``slicer`` at commit 716fb5e, outside CI).
     - ``doc/notes/slicer.rst``
   * - Half-period code step
     - no row. A bench figure, not a figure of the lane: the code-step bench
       jumps half a period, which in the lane only a phase register that lost
       its state would do (resume keeps the code and moves no pin). It leaves
       an edge 5.24 ps from both phases at ss and 28.4 ps at ff, with runt
       pulses of 20 ps at ff.
     - ``doc/notes/codestep.rst``
   * - Bench ``slicer`` at ss with doubled loads
     - no row and no figure of the present slicer. The bench stops, because
       a slicer on its trip point has not decided when the bench reads it.
       Before the precharge devices were widened it gave a probability of an
       untrimmable offset of 1.24e-4 against the 1e-5 of row ``untrimmable``
       at ``wire_scale`` 1 (outside CI).
     - ``doc/notes/slicer_bench.rst``
   * - Phase paths at the crossed corners
     - not run. The delay buffer's steps reach 0.99 ps at ff with passives at
       1.2.
     - ``doc/notes/crossed_corners.rst``
   * - CPU of bench ``flow``
     - 2,395 CPU s on two threads in the clean-clone CI run at commit
       b90d59c (2,298 outside CI) against a budget of 1,800 s, and 1,098 CPU s
       in the one at commit e413875 on another machine
     - ``doc/notes/flow.rst``
   * - Second lane
     - a make target outside CI, in which only the clock paths of the two
       lanes draw current
     - ``doc/notes/second_lane.rst``
