Lane logic
==========

The lane logic (``rtl/``, top ``rx_logic``) is synthesisable SystemVerilog in
two 1 GHz domains. The recovered domain runs on ``rclk``, which is ``ck2g_d``
divided by two, and holds the deserialiser, the bang-bang detector, the loop
filter, the decode register of the phase pins, the PRBS7 checker, the lock
detector and the calibration counters. The control domain runs on ``clk_ctl``,
which keeps running while the lane idles, and holds the training sequencer,
the register block and every power and trim control. The recovered domain is
reset asynchronously from ``clk_ctl``, because ``rclk`` does not run while the
dividers are held.

.. list-table::
   :header-rows: 1

   * - File
     - Block
     - Clock
   * - ``rx_logic.sv``
     - top level, synchronisers, phase and frequency snapshot
     - all
   * - ``deser.sv``
     - capture of both words, ``rclk`` divider, 1:2 into 16-bit words
     - ``ck2g_d``, ``ck2g_e``, ``rclk``
   * - ``bang_bang.sv``
     - 16 early/late votes a word and the vote register
     - ``rclk``
   * - ``loop_filter.sv``
     - frequency register and phase accumulator
     - ``rclk``
   * - ``code_reg.sv``
     - decode register of the data and edge phase pins
     - ``rclk``
   * - ``prbs7_gen.sv``, ``prbs7_check.sv``
     - PRBS7 generator, self-synchronising checker, Gray-coded error count
     - ``rclk``
   * - ``lock_detect.sv``
     - fresh-word count and lock windows
     - ``rclk``
   * - ``cal_count.sv``
     - 64 decisions of each slicer for calibration
     - ``rclk``
   * - ``sequencer.sv``
     - training, calibration, idle and resume, trim and power registers
     - ``clk_ctl``
   * - ``regs.sv``
     - register block
     - ``clk_ctl``
   * - ``sync2.sv``, ``gray_sync.sv``
     - two-flop synchroniser, Gray-coded count crossing
     - either

The ports are those of the lane's logic interface: the control port
(``clk_ctl``, ``rst_n``, ``lane_en``, ``idle_req``, the register bus, ``locked``,
``cal_fail``, ``idle``), the demux inputs (``ck2g_d``, ``ck2g_e``, ``dq[7:0]``,
``eq[7:0]``), the recovered word (``rclk``, ``word[15:0]``, ``word[0]`` oldest)
and the analog controls (``pd``, ``park``, ``div_rst``, ``cal``, the sign,
thermometer and delay pins of both phase paths, and the four trims). Every
analog control is the output of a flip-flop.

Deserialiser
------------

The data word is captured on the rising edge of ``ck2g_d``, whose outputs
change about 40 ps after that edge. The edge word comes from two demuxes. E0
launches ``eq0`` to ``eq3`` on ``ck2g_e``, which rises about 406 ps after
``ck2g_d``, and they change 31 to 75 ps after it, so at the slow corner only
about 19 ps before the next ``ck2g_d`` edge. E1's divider runs 187.5 ps behind
E0's, so ``eq4`` to ``eq7`` change 208 to 229 ps after ``ck2g_e``, after that
``ck2g_d`` edge. These figures are from the launch run of the model's
parameters (``imphase/parameters.py``) on the schematic, ff to ss. The logic
therefore captures the whole edge word on the rising edge of ``ck2g_e`` and
moves it onto the next ``ck2g_d`` edge, about 94 ps later. This transfer is the fixed offset that the flow must constrain.

The bit map of ``imphase/bitmap.py`` gives every output as a capture on
``ck2g_d`` would see it. The capture on ``ck2g_e`` takes E0's outputs one
``ck2g_d`` edge after they were launched, so they reach the ``ck2g_d`` domain
one capture (8 UI) later than in the bit map. E1's outputs were launched after
the ``ck2g_d`` edge that the bit map reads them on, so they reach the
``ck2g_d`` domain in step with the bit map, and the logic delays them by one
more capture. Every edge output then lags by one capture: ``eq1``, ``eq2`` and
``eq3`` go from -1 to 0, and ``eq0`` and ``eq4`` to ``eq7`` from 0 to +1. The
half word that starts at ``dq0`` of one capture is assembled one capture
later, from ``dq0`` to ``dq6`` of that capture, ``dq7`` of the capture before
it, ``eq0`` of the transferred edge word of the same capture, and ``eq1`` to
``eq7`` of the transferred edge word of the capture before. Each edge bit k
then lies between data bits k and k+1. Bench ``lane`` replays the transistor
lane's demux outputs into ``deser.sv`` and ``bang_bang.sv`` and counts the
stray edge samples (rows ``edge_strays`` and ``edge_words``).

.. list-table:: Serial order of one half word (bits 0 to 7 of ``word``, and 8 to 15 for the next half)
   :header-rows: 1

   * - Bit
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Data
     - ``dq0``
     - ``dq7`` (one capture back)
     - ``dq2``
     - ``dq4``
     - ``dq1``
     - ``dq6``
     - ``dq3``
     - ``dq5``
   * - Edge after it
     - ``eq2`` (one capture back)
     - ``eq4`` (one capture back)
     - ``eq1`` (one capture back)
     - ``eq6`` (one capture back)
     - ``eq3`` (one capture back)
     - ``eq5`` (one capture back)
     - ``eq0``
     - ``eq7`` (one capture back)

``rclk`` is ``ck2g_d`` divided by two. Two half words enter a pair register
on the ``ck2g_d`` edge where ``rclk`` falls, together with the next data bit
(``dq0`` of the capture after), and the word register takes the pair on the
next rising edge of ``rclk``. The pair register is then steady for half an
``rclk`` period on either side of the edge that reads it, so the generated
clock needs no balancing against ``ck2g_d``. The next data bit lets the
detector judge edge 15, which lies between this word's bit 15 and the next
word's bit 0.

The pair register's load enable is a toggle flip-flop on ``ck2g_d``, and the
``rclk`` flip-flop takes its next state from it, so ``rclk`` is the enable
delayed by one edge and always its inverse after a full edge. A runt edge at a
clock restart that reaches only one of the two flip-flops is therefore undone
by the next edge. The dependence runs from the enable to ``rclk`` and not the
other way, because the ``rclk`` net must drive clock pins alone
(``doc/notes/flow.rst``, "``rclk`` used as data").

Loop
----

Each of the 16 edge bits gives a vote when its two data bits differ. An edge
sample equal to the earlier bit means the clock is early, and the code rises.
The vote register holds the majority sign of the word (up, down or neither) and
the count of stray edge samples, which are edge samples that differ from two
equal data bits around them. A correctly paired edge word gives none, because
the edge clock sits half a UI from both data samples.

The loop filter adds the proportional step and the frequency register to a
phase accumulator of 8 integer and 12 fractional code bits, modulo 256. The
frequency register counts 2^-12 codes a cycle and saturates at ±1.5 codes a
cycle (±732 ppm). One code a cycle is 488 ppm, so 300 ppm is 0.61 codes a cycle.
The integral step is 2^n of these units, and the proportional step is 2^m codes,
with n and m per gear. The hold input freezes both registers.

The decode register takes the decoded next value of the accumulator on the same
edge on which the accumulator takes it, for the data path at the code and for
the edge path at the code plus 64. It is reset only by the cold reset, to the
decode of code 0 and code 64, so it always equals the decoded accumulator and
never leaves the stored code during idle. Every sign, thermometer and delay pin
comes straight from it.

From the ``ck2g_d`` edge that captures the last sample of a word to the new
value at the phase pins takes 6 ``ck2g_d`` cycles, that is 3 ``rclk`` cycles:
the capture and alignment registers, the pair register, the word register, the
vote register and the accumulator with the decode register. The demux adds
about 1 ns in front, so the loop delay from a sample to the pins is about 4
``rclk`` cycles for a word's newest sample and about 5 for its oldest.

Gains and gear lengths
----------------------

The gains and gear lengths were chosen with a short behavioural model of the
loop, written for this choice and not kept in the project. It has the same
fixed-point arithmetic, 16 votes a word from PRBS7, a crossing spread uniform
over ±4 codes for the eye's 0.93 UI opening at ss, 0.84 codes rms of random
jitter from the stated 0.3, 0.2 and 0.2 ps rms, fixed seeds, and a loop delay
of 4 or 5 cycles. The figures below are from that model and are estimates.

.. list-table:: Choices, from the loop model
   :header-rows: 1

   * - Quantity
     - Default
     - Reason
   * - Proportional step per gear
     - 8, 4, 2, 1 codes
     - The tracking step of 1 code with a 4-cycle delay gives a dither of
       about ±7 codes at ±300 ppm (largest excursions 7.0 to 8.0 codes over
       200,000 cycles), about ±8 codes with 5 cycles, and the integral step
       barely changes it from 1 to 16 units.
   * - Integral step per gear, cold
     - 256, 128, 32, 8 units (n = 8, 7, 5, 3)
     - Over 600 cold starts (0.61, -0.61, 0.45, -0.3 and 0 codes a cycle, 60
       phases each, both delays) the loop settles within 12 codes and 0.08
       codes a cycle after at most 662 cycles (median 415). Halving the step of
       the gear of 4 codes raised the worst case to 829 cycles, and doubling
       that of the gear of 8 codes to 742.
   * - Cold gear lengths
     - 200, 150, 100 ns
     - 300, 200, 100 ns settled no sooner in the worst case (678 cycles), and
       the cold training stays near 0.75 us.
   * - Integral step in the resume gears
     - 8 units (n = 3)
     - With the stored frequency the fast gears need no integral path. A large
       one would move the frequency by up to 0.5 codes a cycle while the phase
       is pulled in.
   * - Resume gear lengths
     - 16, 8, 8 ns
     - Over 180 resumes (±300 and 0 ppm, phases across ±64 codes, including
       ±63.9, a 5-cycle delay) the loop settles within 31 cycles. Gear 8 alone covers half a UI
       in 8 cycles plus the loop delay.
   * - Lock window and balance limit
     - 32 words, 16
     - The bang-bang limit cycle has a period of about twice the loop delay, so
       the sum of word signs over a window swings with it. Over 400,000 locked
       words the sum over 32 words never exceeded 14 with delays of 4 to 6
       cycles, while a loop that cannot follow the frequency gives 32.
   * - Stray edge limit
     - 2 a window
     - A paired edge word gives none, a misaligned one about a quarter of the
       non-transitions, that is tens a window.
   * - Voting words in a locked window
     - a quarter of the window, 8 of 32
     - Every word of PRBS7 holds at least two transitions, and a locked word
       fails to vote only when its early and late counts tie. A line held at
       one level gives no vote.

Training
--------

The sequencer leaves power-down when ``lane_en`` is high. It takes ``pd`` low,
waits the bias time, takes ``park`` low, waits 4 cycles and releases
``div_rst``. It then waits until the fresh-word count, which crosses from the
recovered domain in Gray code, shows that ``rclk`` runs, or until the clock
time-out, which powers the lane down and sets a status bit. Calibration follows
at cold start, then acquisition. The hold stays high from power-down until
acquisition, so the loop does not move while ``cal`` is high.

Calibration raises ``cal`` and trims the four slicers at once. Each step
changes the trims, waits the settle time and asks the recovered domain for 64
decisions of every slicer (D0 the even data bits, D1 the odd data bits, E0 and
E1 the even and odd edge bits, 8 a word). A slicer leans high with more than
32 ones and low with fewer than 32. The first step at code 0 sets the sign,
negative for a slicer that leans low, since a positive code raises the trip
point. Five steps then find the magnitude by successive approximation, keeping
a bit while the slicer still leans the way of its sign. A last step checks the
final code, and a slicer at magnitude 31 that still leans the same way sets its
range-fail bit. The calibration time-out stops the search, keeps the trims as
they are and sets its own bit. Either sets ``cal_fail``. A calibration that
ended, by its final check or by its time-out, is not run again until
``lane_en`` rises, so the trims it left are the stored trims of every retry
and resume. With the trim override enabled, calibration is skipped and the
trims take the written values.

Acquisition clears ``cal``, releases the hold and runs the gears for their
lengths. In the tracking gear, the lock detector judges windows of fresh
words. A window passes when the sum of the word signs is within the balance
limit, the stray edge samples are within their limit, and, while lock is not
set, the PRBS checker is in sync and found no error in any word of the window.
One passing window sets lock, and two failed windows in a row clear it. The
sequencer accepts lock only when the fresh-word count also exceeds the
pipeline depth (8 words) plus the window.

A lock that does not come within the lock time-out of the tracking gear after
a release of ``div_rst`` starts a retry. A release that slips in the divider
chain leaves the edge word or one demux's words a cycle off the bit map, so
the stray edge samples or the PRBS checker fail every window, and only a new
release can mend it. The sequencer steps the retry count, raises the hold,
waits for its acknowledge and clears the lock state while ``rclk`` runs, as
at idle entry. It then raises ``park`` and ``div_rst`` together with ``pd``
kept low, releases the recovered-domain resets with the dividers held,
releases ``park`` 4 cycles later and ``div_rst`` 4 cycles after that, waits
for ``rclk`` and runs acquisition again without calibration. In cold training
the retry also asserts the cold reset of the recovered domain while the
dividers are held, so the loop starts again from code 0 and a frequency of 0,
because the votes of a misaligned word leave the frequency register anywhere
within its range. In a resume the frequency register and the phase code are
kept, and the retry takes the resume gears. After ``retry_limit`` retries with
no lock since ``lane_en`` rose or since the last lock, the next lock time-out
powers the lane down and parks it in the lock fault state with ``lock_fail``
set, which only ``lane_en`` low leaves. The retry catches a hop that noise
puts at the edge of its window. It cannot mend a hop without margin, which
slips again at every release.

A release that has locked is on the bit map, so a lock lost in tracking is no
slip. Its lock time-out starts the gears again from the present frequency,
with no retry and no lock fault, and the lane waits there until the far end
sends PRBS7 again.

The default lock time-out of 1000 cycles is kept. By the loop model above, the
loop settles within 662 cycles of the start of the cold gears, which last 450,
and the lock detector then needs about 40 words, so the tracking gear needs at
most about 250 of the 1000 cycles. In the logic bench at commit 6cb4433 (model estimates
at tt), the edge word one capture late at the first release locked 2.199 µs
after ``lane_en`` with one retry, against 0.723 µs without a slip, so each
retry in cold training adds about 1.48 µs. The retry count is reset only when
``lane_en`` rises, and saturates at 15.

Traffic after lock
------------------

Once lock is set, the far end can change from PRBS7 to the traffic that the
lane carries, provided that the traffic has enough transitions. A locked
window is judged on the vote balance and the stray edge samples, which depend
on the sampling phase and on the pairing of the edge word but not on the data
pattern, and the PRBS checker no longer takes part. In its place, at least a
quarter of the words of the window (8 of the default 32) must give a vote. A
line held at one level gives neither votes nor stray samples, so without this
floor it would keep ``locked`` high while the loop runs on its stored
frequency.

A new lock still needs a window of clean PRBS7. This holds at cold training, at
resume and after lock is lost in the tracking gear, so the far end must send
PRBS7 again whenever ``locked`` is low, and a lane that loses lock on traffic
waits in the acquisition gears until it does. While other traffic flows, the
PRBS error count has no meaning, because the checker counts the errors of
every word that it takes to be in sync.

The detector drops the PRBS condition by itself at lock rather than through a
register field. This adds one counter and no register, leaves acquisition
exactly as it was, and leaves no setting that an integrator must remember
before the lane can carry traffic. A field that also allowed a new lock without
PRBS7 would leave a new lock with no check of the bits themselves, because the
balance, the strays and the vote count all come from the loop's own samples.

Idle and resume
---------------

When ``idle_req`` rises, the sequencer raises the hold, which reaches the loop
filter through a two-flop synchroniser on ``rclk`` and freezes the frequency
register and the phase accumulator. The acknowledge is that synchronised hold,
sent back through another synchroniser. Once it arrives, or after the
acknowledge time-out (which sets a status bit), the idle reset clears the lock,
vote and PRBS-sync state while ``rclk`` still runs. Four cycles later ``pd``,
``park`` and ``div_rst`` rise together and ``idle`` is set. If ``div_rst`` is
already high (an idle request at boot or during the bias wait), the hold is
skipped, because nothing in the recovered domain can update.

When ``idle_req`` falls, the sequencer releases the idle reset while the
dividers are still held, takes ``pd`` low, waits the bias time, releases
``park`` and ``div_rst``, waits for ``rclk`` and only then releases the hold.
The trims, the frequency register and the phase code are those stored.
Acquisition uses the resume gear lengths and integral step, and so does every
retry of the resume. A resume never calibrates once a calibration has ended,
by its final check or by its time-out. A resume before the first lock runs as
a cold training, with calibration only if none has ended, for example after an
idle request during calibration. Because the fresh-word count restarts at the
idle reset, words left in the pipeline from before idle cannot confirm lock.

.. list-table:: Resets of the recovered domain, both flip-flops on ``clk_ctl``
   :header-rows: 1

   * - Reset
     - Asserted
     - Clears
   * - cold (``rec_rst_n``)
     - ``rst_n`` low or ``lane_en`` low, and in a retry of cold training from
       the rise of ``div_rst`` to the fall of ``park``
     - every flip-flop with a reset, including the ``rclk`` divider, the data
       word, the frequency register, the accumulator, the decode register and
       the PRBS error count
   * - idle (``rec_sync_rst_n``)
     - with the cold reset, from idle entry to resume, and in a retry from the
       clear to the fall of ``park``
     - lock state and fresh-word count, PRBS sync and history

Both resets are asserted at any time and released only while ``div_rst`` is
high, when no clock of the recovered domain runs. The register block clears
its copies of the phase, the frequency and the PRBS count base in the states
in which the cold reset is asserted, so after a cold retry the PRBS error
register reads the errors since the retry and not the difference of two
unrelated counts.

Only the flip-flops whose value must be known while ``rclk`` stands (outputs,
state and counters) have an asynchronous reset. The others have none:

.. list-table:: Recovered-domain flip-flops without reset
   :header-rows: 1

   * - Flip-flops
     - Why no reset is needed
   * - capture and pair words of ``deser``, the edge half of the word register
     - stale after every idle anyway. The lock detector skips the first
       ``PIPE_DEPTH`` words after release, and the loop is still held over them.
   * - vote register, loop gains and lock limits synchronised into ``rclk``
     - read only after the hold has fallen, many ``rclk`` cycles after the
       clock starts
   * - window sums of the lock detector
     - cleared on every cycle while the detector is inactive, which it is after
       either reset
   * - decision counts and results of the calibration counter
     - cleared by every request, and read by the sequencer only after the
       answering toggle

The reset test (``reset_unknowns``) holds every output known with the
recovered clocks stopped.

PRBS checker
------------

The checker compares each word with a PRBS7 generator (x^7 + x^6 + 1). Until it
is in sync, the generator restarts every word from the last seven bits received,
so a clean word is one that follows the polynomial (an all-zero history never
counts). After two clean words it runs free, and every differing bit is one
error. A word with more than 4 errors drops the sync. The error count crosses
in Gray code, so it steps by at most one a cycle. Errors wait in a buffer of 255
and the count saturates at 65,535. A write to the count register clears it, by
taking the present count as the new zero.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1

   * - Signal
     - From, to
     - Method
   * - ``lane_en``, ``idle_req``
     - pins, ``clk_ctl``
     - two-flop synchroniser
   * - hold, gear (Gray code of 2 bits), calibration and snapshot requests
     - ``clk_ctl``, ``rclk``
     - two-flop synchroniser, requests as toggles
   * - proportional and integral shifts, lock window and limits
     - ``clk_ctl``, ``rclk``
     - two-flop synchronisers, quasi-static
   * - hold acknowledge, lock, calibration and snapshot answers
     - ``rclk``, ``clk_ctl``
     - two-flop synchroniser, answers as toggles
   * - calibration results, phase code and frequency snapshot
     - ``rclk``, ``clk_ctl``
     - held still until the answering toggle has crossed, then sampled
   * - fresh-word count, PRBS error count
     - ``rclk``, ``clk_ctl``
     - Gray code, two-flop synchroniser
   * - edge word
     - ``ck2g_e``, ``ck2g_d``
     - fixed offset of about 94 ps, timed
   * - pair register
     - ``ck2g_d``, ``rclk``
     - loaded half an ``rclk`` period away from the edge that reads it, timed

For timing, ``ck2g_e`` is ``ck2g_d`` delayed by 406 ps, ``rclk`` is a clock
generated by ``deser.rclk`` from ``ck2g_d`` divided by two, and ``clk_ctl`` is
asynchronous to all three. ``dq`` arrives about 40 ps after ``ck2g_d``,
``eq0`` to ``eq3`` 31 to 75 ps after ``ck2g_e`` and ``eq4`` to ``eq7`` 208
to 229 ps after it. The two recovered-domain resets need no
recovery or removal check, since they are released only while those clocks
are stopped.

Register map
------------

Registers are 16 bits wide at 6-bit addresses on ``clk_ctl``. A write takes
effect on the cycle of ``reg_wr``, and ``reg_rdata`` shows the register at
``reg_addr`` one cycle later. Unused bits read 0. Write the configuration while
``lane_en`` is low, because the recovered domain takes it through plain
synchronisers. Times are in ``clk_ctl`` cycles of 1 ns.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 10 8 50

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
     - 0 off, 1 bias wait, 2 park released, 3 waiting for ``rclk``, 4 and 5
       calibration, 6 acquisition gears, 7 waiting for lock, 8 tracking,
       9 hold, 10 idle clear, 11 idle, 12 clock fault, 13 retry with the
       dividers held, 14 lock fault
   * -
     - locked
     - 4
     - 0
     - R
     - lock accepted (also the ``locked`` pin)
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
     - ``rclk`` did not start after ``div_rst`` was released
   * -
     - idle
     - 9
     - 0
     - R
     - parked and powered down with the state kept (also the ``idle`` pin)
   * -
     - range_fail
     - 13:10
     - 0
     - R
     - per slicer (bit 10 D0, 11 D1, 12 E0, 13 E1), offset left at code ±31
   * -
     - trained
     - 14
     - 0
     - R
     - lock reached since cold training, so resume uses the resume gears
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
     - after each trim change, before the 64 decisions
   * - 0x03
     - cal_timeout
     - 15:0
     - 1000
     - RW
     - for the whole calibration
   * - 0x04
     - clock_timeout
     - 7:0
     - 64
     - RW
     - from ``div_rst`` low to ``rclk`` running
   * -
     - ack_timeout
     - 15:8
     - 32
     - RW
     - for the hold acknowledge at idle entry
   * - 0x05
     - lock_timeout
     - 15:0
     - 1000
     - RW
     - in the tracking gear before a retry, or before the gears start again
       after a lock lost in tracking
   * - 0x06 to 0x08
     - cold_gear8, 4, 2
     - 11:0
     - 200, 150, 100
     - RW
     - lengths of the gears of 8, 4 and 2 codes at cold training
   * - 0x09 to 0x0B
     - resume_gear8, 4, 2
     - 11:0
     - 16, 8, 8
     - RW
     - the same at resume
   * - 0x0C
     - kp
     - 7:0
     - 0x1B
     - RW
     - proportional step 2^m codes, m in 2 bits per gear (bits 1:0 for the
       gear of 8 codes, then 4, 2 and tracking)
   * - 0x0D
     - ki_cold
     - 15:0
     - 0x3578
     - RW
     - integral step 2^n units of 2^-12 codes a cycle, n in 4 bits per gear in
       the same order
   * - 0x0E
     - ki_resume
     - 3:0
     - 3
     - RW
     - n for the three fast gears at resume (tracking keeps ki_cold)
   * - 0x0F
     - lock_window
     - 7:0
     - 32
     - RW
     - words in a lock window, of which a quarter must vote once locked
   * -
     - balance_limit
     - 15:8
     - 16
     - RW
     - largest sum of word signs in a passing window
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
     - read: the trim pins; write: override values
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
     - data path phase code (the edge path is 64 more)
   * - 0x15
     - frequency
     - 15:0
     - 0
     - R
     - frequency register, signed, 2^-12 codes a cycle
   * - 0x16
     - prbs_errors
     - 15:0
     - 0
     - R, write clears
     - PRBS7 bit errors since the last clear, meaningful only while the far
       end sends PRBS7
   * - 0x17
     - fresh
     - 9:0
     - 0
     - R
     - words since the recovered domain was last reset, saturating at 1023
   * - 0x18
     - retry_limit
     - 3:0
     - 2
     - RW
     - retries before the lock fault, counted since ``lane_en`` rose or since
       the last lock
   * -
     - retries
     - 11:8
     - 0
     - R
     - retries since ``lane_en`` rose, saturating at 15

The phase and frequency registers are refreshed every few cycles through the
snapshot handshake and keep their last value while ``rclk`` is stopped.

Checks
------

These commands check the logic. Each script prints its progress and ends with
its figure, and exits non-zero on a failure.

.. list-table::
   :header-rows: 1

   * - Command
     - Check
   * - ``verilator --lint-only -Wall --top-module rx_logic rtl/*.sv``
     - lint, no warning
   * - ``python3 tests/logic/rtl_checks.py synth``
     - Yosys ``read_slang``, ``hierarchy -check``, ``synth``, and every analog
       control bit driven by a flip-flop (``unregistered_outputs``), no latch
   * - ``python3 tests/logic/rtl_checks.py reset``
     - Icarus reset test (``tests/logic/reset_tb.sv``), ``reset_unknowns``
   * - ``python3 tests/logic/rtl_checks.py units``
     - decode of all 256 codes against ``imphase/code.py``, the generator
       against ``imphase/prbs.py``, and the pair load enable against ``rclk``
       after a runt edge on either (``tests/logic/deser_tb.sv``,
       ``toggles_out_of_step``)
   * - ``python3 tests/logic/rtl_checks.py train``
     - five runs of the training testbench
   * - ``python3 -m pytest -q tests/logic``
     - the above, and copies with planted bugs that each check must catch

The training testbench (``tests/logic/train_tb.sv``) closes the loop around an
ideal behavioural lane. Its data clock follows the phase pins on the 125 ps
grid of the reference, its demuxes present the samples through the bit map of
``imphase/bitmap.py`` with the timing above, the transmitter sends PRBS7 with a
frequency offset, every sample has 0.5 ps rms of jitter, and with ``cal`` high
each slicer decides on its own offset, its trim (1.5 mV a step) and 1 mV rms of
noise. Each divider release falls at a random point of the period. Every run
trains cold, counts PRBS errors for 2 us, idles for 2 us and resumes.

.. list-table:: Results of ``make logic`` at commit 6cb4433 (Icarus 13, Verilator 5.046, Yosys 0.69)
   :header-rows: 1

   * - Check
     - Result
   * - Lint
     - no message
   * - Synthesis
     - 4,696 cells, 964 flip-flops, no latch, every analog control from a flip-flop
   * - Reset test
     - ``reset_unknowns = 0`` of 106 output bits, in reset, after release, with
       ``lane_en`` high and with ``idle_req`` high, ``rclk`` never toggling
   * - Units
     - no decode mismatch over 256 codes, no PRBS7 mismatch over 128 bits, the
       load enable the inverse of ``rclk`` after every full edge
   * - Cold training at +300, -300 and 0 ppm
     - lock 726.0 to 726.5 ns after ``lane_en``, every trim within one step of
       its offset
   * - Resume after 2 us idle
     - lock 98 to 99 ns after ``idle_req`` falls
   * - Errors
     - 0 PRBS errors in 32,000 bits after each lock, no loss of lock
   * - Dither of the data clock from the bit centre, locked
     - -3.69 to +3.63 ps (-7.6 to +7.4 codes)
   * - Offsets of 47.5, -45.5 and -47.5 mV
     - range-fail set for the two beyond 46.5 mV and not for the one inside
   * - Idle at boot and during the bias wait
     - idle 10.5 and 15.5 ns after the request with no hold and no
       acknowledge time-out, then cold training to lock

The training runs are a behavioural lane with an ideal eye, so they show the
sequence and the loop, not an error rate. The whole of ``make logic`` took
66 CPU s in that run. The training testbench has no slipped release, which the
logic bench covers on the model (``doc/notes/logic_bench.rst``).

Tool subset
-----------

The RTL keeps to what Verilator 5.046, slang in Yosys and Icarus 13 all accept.
Icarus prints a "sorry" for a constant part-select inside ``always_comb`` and
for ``unique case``, so such logic is written as continuous assignments or as
functions, and case statements are plain. The Icarus build in
``rtl_checks.py`` fails on any compiler message, which keeps the RTL in that
subset. In the testbenches, note that Icarus 13 returns 1 from ``$isunknown``
of a concatenation of known bits, so each signal is tested on its own, and
that a ``force`` takes a constant, because a forced expression draws a "sorry".

Design failures
---------------

Lock on a misaligned edge word. A lock test on the vote balance and the PRBS
checker alone declared lock with the edge word one capture late. The votes
then carry no phase information, so their balance is near zero, and with no
frequency offset the phase wanders slowly enough for a window of error-free
words to pass. A planted copy at 0 ppm locked after 726 ns and then showed 175
PRBS errors in 32,000 bits. The fix is the stray edge count, which a correct
pairing keeps at zero and a misaligned one raises by tens a window. Copies with
the edge word one capture late or early now never lock.

Retry after a lock lost on traffic. The first version of the retry (commit
e712a8b) retried after every lock time-out. A lane that lost lock while the far
end sent other traffic would then have cycled its dividers and, after its
retries, powered down with a lock fault, although its release was on the bit
map. A retry now follows only a release that has not locked, and
``held_line_after_lock`` checks that no retry follows a lock lost in tracking.

Lock lost while tracking. With a window of 16 words and a balance limit of 6,
the training testbench lost lock 2 to 6 times in 2 us at ±300 ppm with no PRBS
error. The cause is the bang-bang limit cycle, which lasts about twice the loop
delay, so a short window can hold mostly one sign. The fix is a window of 32
words, a limit of 16 and two failed windows before lock is lost.
