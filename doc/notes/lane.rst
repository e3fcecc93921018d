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
