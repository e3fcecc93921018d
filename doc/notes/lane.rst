Lane bring-up
=============

The lane was first closed on the behavioural stand-ins in ``benches/standins/``,
and each stand-in was then replaced by its transistor block, one at a time. Each
step below names the run that checked it (``benches/lane.py`` at tt, with the
stand-ins listed by ``--standin``). Figures from runs on stand-ins are not
results of the design.

Stand-ins throughout
--------------------

The first run hung: ngspice crawled at femtosecond steps before 5 ps of
simulated time. The stand-in slicer's sign detector (an ``adc_bridge`` with its
threshold at exactly 0 V and a 1 fs delay) toggled at every time step while the
transmitter rested at mid level before its first bit, and each toggle forced a
step of 1 fs. A dead band of ±1 mV on that bridge fixed it.

The second run stopped in the eye measurement, because ngspice repeats a time
point at some breakpoints and the waveform reader passed the repeat on. The
reader now keeps the later of two equal time points and refuses a time axis that
runs backwards.

With both fixed, the lane on stand-ins at tt placed its code at 242 in four short
runs, then compared 160 bits with no error, decoding the words with the bit map
of ``imphase/bitmap.py`` (85.9 CPU s in all).

Swaps to transistors
--------------------

Each run below is ``benches/lane.py`` at tt with the blocks not named still
stand-ins. The code was placed by one short run with the dividers held in reset.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Bits compared
     - Errors
     - Margin (mV)
     - CPU (s)
   * - ``rx_term``, ``bias``
     - 160
     - 0
     - 287
     - 101
   * - and ``demux``, ``ctle`` (swapped in one run)
     - 24
     - 0
     - 151
     - 506
   * - and ``refbuf``, ``pi``, ``cml2cmos``, ``dcdb`` (one run)
     - 24
     - 0
     - 152
     - 758

The margin fell from 287 to 151 mV when the CTLE went in, because the stand-in
CTLE has more gain at low frequency. A run with the demux alone on transistors
was stopped before its comparison, to free the machine, so the demux and the CTLE
are covered together.

Cost of the transistor lane
---------------------------

With every block on transistors the lane costs about 180 CPU s per simulated ns
at tt (a 1 ns trial with the machine loaded), far above the one CPU second a bit
that the lane's 900 s budget assumed. Looser tolerances (``reltol=3e-3``, ``trtol=20``), gear
integration and a larger print step did not help. The comparison therefore runs
as four segments side by side, each its own ngspice run with one thread that
carries its own stretch of the PRBS7 sequence (72 bits after 1.8 ns of
settling), and the code placement is one short run with the dividers held.

Whole lane on transistors
-------------------------

With every block on transistors (the first slicer, before its rework) the lane
at tt placed its code at 26, compared 288 bits in four segments with no error,
and used 0.312 pJ/bit. The sampling instants sat 2.1 ps from the eye centre,
the smallest differential at the data-clock crossings was 151 mV, and the run
took 3,733 CPU s on a machine shared with other runs.

The clock edges at the slicer pins in the same run (segment 0, after 2 ns)
read as a designer expects: all four clocks swing from -9 to 711 mV with
10.1 ps edges (20 to 80 %) and a 125.00 ps period, each is high for 63.4 ps
(0.9 ps over half a period), and ``ck_e`` rises 31.27 ps after ``ck_d``.

The reworked slicer (a trim input pair, and a DC path for every node at ff)
replaced the first one after this run. The lane bench now first measures the
slicer's sampling delay at its own corner with ``slicer_sampling.sp`` on the same
netlist (1.9 ps at tt), then places its code and reads its margin at each
data-clock crossing plus that delay.

In the CI run on a clean clone with the reworked slicer, the lane at tt placed
its code at 22 and compared 288 bits with no error at 0.312 pJ/bit, with 150.2
mV at the sampling instants (1.92 ps after the crossings), in 2,971 CPU s. At
ss it placed its code at 224 and compared 288 bits with no error at 0.251
pJ/bit, with 143.1 mV (0.79 ps after the crossings), in 2,838 CPU s. The eye at
the CTLE output in ``doc/img/eye_ctle_tt.png`` is from the first tt segment of
that run.

Parked start
------------

The lane deck takes its operating point with the bias on (``pd`` low), ``park``
high and ``div_rst`` high, so every clock sits at ``vss``, every slicer rests in
precharge and every divider is held. ``park`` falls at the start of the
transient from a 1 kOhm register output with a 20 ps edge, and ``div_rst``
falls 0.4 ns later, as before. The runs in the table below solved each
segment's own operating point. The bench now holds the node voltages of one
numerical start through that operating point (see `Numerical start`_ below).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Segments and bits simulated in each
     - 3 x 88
     - 3 x 88
   * - Data code
     - 22
     - 230
   * - Bits compared, errors
     - 264, 0
     - 264, 0
   * - Smallest differential at the sampling instants (mV)
     - 150.8
     - 143.7
   * - Sampling instants from the eye centre (ps)
     - 0.85
     - 0.98
   * - Energy (pJ/bit)
     - 0.353
     - 0.283
   * - Mean supply current over the compared bits (uA)
     - 8,069
     - 6,804
   * - CPU (s)
     - 3,338
     - 3,508

Both runs are ``benches/lane.py`` on the schematic with the converter that
has a DC-coupled first stage and its own ``park``. The energy rose from 0.312
to 0.353 pJ/bit at tt, mostly because each converter now runs CML stages
(0.57 mA at tt).
The first parked run at tt, in four segments of 72 bits, compared 288 bits with
no error but took 4,292 CPU s, over the 4,000 s that the bench may take. The
bench now runs three segments of 88 bits, which pays the 1.8 ns of settling
three times instead of four and still compares 264 bits.

Edge pairing
------------

Each segment's demux outputs and both ``ck2g`` clocks are turned into their
crossings of ``vdd``/2 and replayed in Icarus into the shipped
``rtl/deser.sv`` and ``rtl/bang_bang.sv`` (``imphase/edge_pairing.py``). A
word is counted when its oldest sample, captured five ``ck2g_d`` edges before
the ``rclk`` edge that takes it, lies after the 1.8 ns of settling, which
leaves two words in a segment of 88 bits. The data bits of every counted word
must equal the bits that the comparison reads, and ``edge_strays`` sums the
stray edge samples that ``bang_bang.sv`` registers for them (rows
``edge_strays`` and ``edge_words``).

E0's outputs change 31 to 75 ps after ``ck2g_e`` and E1's 208 to 229 ps
after it (launch run of the model's parameters, schematic, ff to ss).
``deser.sv`` delays E1's group by one ``ck2g_d`` capture more than E0's, so
that every edge output lags the bit map by one capture (``doc/logic.rst``,
Deserialiser). Replayed on the waveforms of
``python3 benches/lane.py --corner tt --code 22`` (schematic, 6 words), the
present deserialiser gives no stray edge sample.

Idle
----

The bench ends with a run of the idle lane: ``pd``, ``park`` and ``div_rst``
high, ``cal`` low, the transmitter at rest and the reference sources held at
their t = 0 values. It starts from the lane's own start, which was taken with
``pd`` low, so the bias turns off at the start of the run, and it runs 4 ns.
``idle_ua`` is the mean lane supply current over the last 0.5 ns (the
``vcm_in`` divider included, the reference current into ``ibias`` not), and
the bench fails if the 0.5 ns before differ from it by more than 0.05 % of the
active current. It also prints the mean supply current over the compared bits
(``active_ua``), their ratio (``idle_pct``), and ``idle_ibias_ua``, which adds
the 20 uA/``res_scale`` that the bench's ``Iref`` drives into ``ibias`` from its
own ``vbench`` source and ``pd`` shunts to ``vss``, at the ``res_scale`` of the
header that the run used. ``idle_ibias_ua`` is the figure to budget a lane's
idle supply current with.

.. list-table:: Bench ``lane``, schematic, clean-clone CI run at commit e413875
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``idle_ua``
     - 12.69
     - 22.61
     - 14.29
   * - ``idle_before_ua`` (the 0.5 ns before)
     - 13.45
     - 23.56
     - 14.67
   * - ``idle_ibias_ua`` (``ibias`` included)
     - 32.69
     - 39.27
     - 39.29
   * - ``active_ua``
     - 8,110
     - 6,841
     - 10,106
   * - ``idle_pct``
     - 0.156
     - 0.330
     - 0.141

The current still falls by 2.6 to 5.7 % from one 0.5 ns stretch to the next at
the end of the run, so ``idle_ua`` is a little above the current that the
idle lane settles to.

The resistor-referenced trim unit is off with ``nb_trim``, and its trim nodes
then charge to ``vdd`` through their resistors for a few nanoseconds. In the
clean-clone CI run at commit e905c4b the 2 ns run fell from 23.25 to 18.95 uA
at tt and from 33.72 to 29.35 uA at ss over its last two stretches, more than
0.05 % of the active current, so the bench stopped at tt and ss. The run now
lasts 4 ns.

Before the slicer park
   The table below is from an idle operating point of the earlier slicer,
   each segment's own start, and the runs in `Parked start`_.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - ``idle_ua``
        - 508.2
        - 391.9
        - no operating point
      * - ``idle_pct``
        - 6.30
        - 5.76
        - no operating point
      * - four slicers (uA)
        - 491.5
        - 366.5
        -
      * - ``vcm_in`` divider (uA)
        - 10.0
        - 7.9
        -
      * - four demuxes (uA)
        - 6.5
        - 13.5
        -
      * - every other block (uA)
        - 0.2
        - 4.0
        -

   The slicer and demux currents are from an idle operating point of the same
   lane with a 0 V source in each block's supply, the divider current is
   ``vdd`` over its 70 kOhm, and the rest is what remains. At ff the idle
   operating point failed like the active one, after 947 CPU s. In each
   slicer, the SR latch behind the StrongARM holds both NAND inputs high while
   the clock is low, and the operating point, which knows nothing of the last
   decision, found the latch at its unstable balance with ``qi`` and ``qbi``
   both near 0.34 V at tt, so the NAND gates and the output buffer conducted.
   A ``.nodeset`` of both latch nodes did not survive, because the operating
   point only converged by source stepping, which starts again from zero.
   Without the latches the lane idled at 16.7 uA at tt (0.21 %) and 25.4 uA
   at ss (0.37 %). The fix was the slicer's ``park`` input.

Idle attempts
   The first idle run at tt drew 649 uA: the slicers as above, 100 uA in the
   1 kOhm over 6 kOhm ``vcm_in`` divider, and 25.6 uA in each interim
   converter's replica bias. The divider is now 10 kOhm over 60 kOhm (10 uA)
   and stays on, so ``vcm_in`` never moves and the 100 nF coupling capacitors of
   the link need no time to recover on resume. A divider switched off by
   ``pd`` would leave ``vcm_in`` without a DC path in the operating point. The
   20 pF still shunts pad pickup above 1 MHz. The converter with the
   DC-coupled first stage switches its tails off while parked.

No operating point at ff
------------------------

At ff (-40 C, 0.735 V) ngspice finds no operating point for the whole lane: gmin
stepping and source stepping fail, and the transient start then fails with
"timestep too small" at ``ibias``. The same blocks converge at ff in smaller
decks (the CTLE bench with its four slicers and ``bias``, the four-slicer deck),
and the demux benches at ff only start with ``uic``, because their static
flip-flops are bistable at -40 C, so the four demuxes are the first suspect. A
1 GOhm shunt on every node, more iterations for gmin and source stepping
(``itl1=1000``, 200 steps each), a ``.nodeset`` of ``ibias`` at 0.4 V and
``gmin=1e-10`` each failed the same way. Starting from ``uic`` is not an option
for the lane as it stands, because the 100 nF coupling capacitors would then
start 0.6 V away from their operating point with a 10 us time constant. The fix
was first sought in the demux.

Operating-point runs of the ff deck with one block at a time replaced by its
stand-in then placed the fault in the clock path instead. With the stand-in
``cml2cmos`` the whole lane converges at ff (``ibias`` at 0.396 V), while the
stand-in demux, slicer, delay buffer, reference buffer or interpolator alone
leave it failing. The converter is AC coupled and self-biased at the trip point
of a replica, so at DC both of its outputs sit near mid-rail. The delay buffers
then hold every slicer and demux clock near mid-rail too, which turns each
flip-flop's loop and each StrongARM into a high-gain circuit with no clear DC
state, and at -40 C Newton's method finds none. A ``.nodeset`` of the converter's
outputs and inner nodes, a transient operating point (``.optran``), and a trial
offset of the converter's inputs (2 MOhm from each input to a rail, about
3.5 mV) did not help, so the mid-rail clocks are the likely mechanism but not a
proven one. With both the slicers and the demuxes replaced by stand-ins (and the
real converter and delay buffers) the operating point converges, with both
outputs of each converter at 0.55 V and both data clocks high, so at DC every
slicer on a high clock evaluates a zero input and every demux flip-flop sees a
clock that is not complementary. A ``.nodeset`` of the slicers' regeneration
nodes alone did not help either. The fix belongs in ``cml2cmos`` (a DC state with its outputs at the rails,
for example a weak offset that the AC signal overrides, checked against its
duty-cycle error) and stays open, so the lane at ff is recorded as failing in
every CI run.

With the paths parked
   Both converters and both delay buffers now park, so every clock sits at
   ``vss`` at the operating point, and the lane at ff still finds none (gmin
   stepping, source stepping and the transient start fail, the last at
   ``ibias``). Swapping one block at a time for its stand-in in the parked
   lane puts the fault in the demux: with the stand-in demux the lane converges
   at ff in 6.6 CPU s, while the stand-in slicer, converter or delay buffer
   alone leave it failing.

One demux at ff
   One demux alone, with its clock held at ``vss`` through 1 kOhm, ``d`` at a
   rail and ``rst`` high, has no operating point at ff and converges at tt in
   4.2 CPU s. After the first Newton iteration every node, the supply included,
   is NaN. The demux without its data flops fails at -39 C and converges at
   -35 C with the same process and supply.

Every demux latch set while held
   The synchroniser flops were given an asynchronous set from ``rst``, and the
   divider and data flops a 1-fin clear from ``rst_next`` on the latch that is
   closed while the clock is parked, so every latch had one state. The demux
   alone still failed at ff, and so did the lane with it and ``rshunt=1e9``,
   so the failure is numerical and not a missing DC state, and the change was
   not kept.

Simulator options
   On the one-demux deck, ``noopiter``, ``klu``, ``pivtol=1e-20``,
   ``pivrel=0.5``, ``gmin=1e-10`` and a transient start with a supply ramp
   (``.optran``) each failed. ``rshunt=1e9`` (1 nS from every node) converged in
   4 CPU s, also for the four demuxes of the reset chain (21 CPU s) and with
   ``d`` at mid-rail. The whole lane at ff still failed with ``rshunt=1e9``,
   ``rshunt=1e8``, ``rshunt=1e9`` with ``noopiter``, and ``klu``, and with the
   stand-in demux and ``rshunt=1e9`` it converged in 7.7 CPU s. The lane at ff
   process and supply also fails at -30 C.

Some demuxes at a time
   With ``rshunt=1e9`` and the other demuxes removed (their outputs on 1 MOhm),
   the lane at ff converges with D0 alone (57 CPU s) and with D0 and E0
   (44 CPU s), and fails with D1 alone, with D0 and D1, and with D0 and D1 both
   clocked from ``ck_dp`` and ``div_rst`` on both. D0 alone fails without
   ``rshunt``. D1 also fails alone with slicer D0's output as its data, and
   beside D0 when both take ``ck_dp`` and ``div_rst``, so neither its clock,
   its reset nor its data explains it. The failure is numerical and no circuit cause is
   known. The lane bench now works around it with the numerical start below.

Numerical start
---------------

The lane bench takes one start per corner and code, shared by its three
segments and computed by ``lane.take_start`` with ``imphase/start.py``:

1. The operating point of the lane at t = 0 is solved with the behavioural
   demux of ``benches/standins/demux.sp`` in place of the four transistor
   demuxes, with the KLU solver. At DC the demuxes load the rest of the lane
   through gates only, so every node outside them takes its own DC value. This
   operating point converges at every corner (about 10 CPU s at ff).
2. A 100 ps run with every source held at its t = 0 value starts from those
   node voltages with ``uic`` and the transistor demuxes at 0 V. ``div_rst``
   is high, so their inner nodes settle into reset, and only those are kept.
3. Each segment includes both sets as ``.ic`` lines without ``uic``. ngspice
   holds every named node at its value through the segment's operating point,
   which leaves only the inner nodes of the transistors and the state of the
   channel's delay line to solve, and releases them at t = 0.

One start serves every segment, because the segments differ only in the
transmitter's pattern, and the transmitter rests at its middle level until its
first bit at 50 ps. ``tests/test_lane.py`` checks that the start deck and
every segment deck agree up to that bit. A failed operating point, a node that
is not a number, or node voltages taken at the wrong time fail the bench, and
the bench prints how its start was taken. ``--start own`` gives each segment
its own operating point instead, as before.

The idle lane starts from the same node voltages with ``pd`` raised at t = 0,
so the bias turns off during the run (see `Idle`_).

With this start the lane at ff compared 264 bits with no error, and its
figures are in ``doc/notes/model_agreement.rst``. At tt the run with this
start gave the same margins as the earlier tt run in
which each segment solved its own operating point (150.94 mV on the
schematic, 152.79 mV on the model), the same mean ``ck_dp`` crossing
(98.523 ps) and a largest crossing difference of 0.155 ps against 0.156 ps,
in 2,489 CPU s instead of 3,423. Its mean supply current was 8,070 uA, against
8,069 uA in the tt run of `Parked start`_. The
slicer gained its ``park`` input between the two runs, whose reset acts only
while the lane is parked.

Each attempt below was made on the whole lane at ff.

Shunted operating point
   ``.option rshunt=1e6`` (1 uS from every node) did not converge. Gmin
   stepping, source stepping and the transient operating point failed, the last
   with "timestep too small", after 830 CPU s, with every node but the supplies
   at NaN.

Start with ``uic`` from the operating point with the behavioural demux
   The transient ran, but two parts of the deck do not start where the
   operating point left them. ``wrnodev`` writes no inner node of a BSIM-CMG
   instance (the drain and source nodes behind the series resistance, and the
   thermal node), and ``uic`` sets them to 0 V, so the lane drew 0.48 A for the
   first 10 fs and ``dp`` fell from 528 to 224 mV at ff. The channel's lossless
   delay line also starts from zero with ``uic``, so it sent a 0.6 V
   common-mode step into both of its ends. At tt the pads fell to 0.27 V and
   ``vcm_in`` fell 80 mV in 200 ps, from which its 20 pF recovers through the
   8.6 kOhm divider in 170 ns. The fix was to hold the node voltages through
   the operating point instead of starting with ``uic``.

Held nodes with the demuxes left free
   With every node outside the demuxes held, the segment's operating point
   still failed at ff, with a singular matrix at a synchroniser flip-flop of
   demux E0 under ``rshunt=1e9``, and gmin stepping had not finished after
   three minutes without it. The short run of step 2 now gives the demuxes'
   inner nodes a value too, so every named node is held.

Operating point with the SPARSE solver
   The first full run at ff with this start compared 264 bits with no error,
   but its margin was 127.4 mV on transistors against 144.9 mV on the model
   (13.8 %), and its CTLE output was 0.867 times the one that the model's
   pulse predicts over the same bits. The operating point of step 1 had put
   ``vcm_in`` at 665 mV, where the divider sets 630 mV, with a few microamps entering
   each pad from a channel that carries none. That was a residual of ngspice's
   default solver (SPARSE) on this matrix at -40 C. KLU puts ``vcm_in`` at
   630.0 mV as the CTLE pulse run does, and at tt both solvers agree within
   4 uV on every node. Step 1 now uses KLU, and the ff figures in
   ``doc/notes/model_agreement.rst`` are from the run after the fix.

Idle start of its own
   The operating point of the idle lane with the behavioural demux (``pd``
   high) failed at ff with both solvers, after gmin stepping, source stepping
   and the transient operating point. The idle lane now starts from the
   lane's own start instead.
