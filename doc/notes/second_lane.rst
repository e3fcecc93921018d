Second lane and coupled supply noise
====================================

A many-lane die places lanes side by side on one reference and one supply.
``benches/second_lane.py`` puts the clock paths of two lanes, A and B, on the
shared 8 GHz reference and on a model of a lane pair's supply network, and
measures what lane A's clocks and code steps do to lane B's supply and to the
edges of its sampling clocks. It runs on transistors from the schematic
netlists of ``spice/``. It is a make target outside the configuration, because
two lanes' clock paths cost about 2,000 CPU s for one corner.

You run it as::

    make second-lane CORNER=tt
    python3 benches/second_lane.py --corner ss --out build/run/second-lane-ss
    python3 benches/second_lane.py --corner tt --cases held,off

The first two run the cases ``step`` and ``parked`` side by side, two ngspice
runs on one thread each, and print the figures as ``name = value`` lines.
``--cases`` picks the runs, which must hold one case with lane A active
(``step``, ``held``) and one with it quiet (``parked``, ``off``). ``--read``
measures the waveforms already in the run folder. The bench exits with 1 when
a run or a measurement fails. ``imphase/second_lane.py`` holds the deck and
the measurement, and ``tests/test_second_lane.py`` tests them.

Deck
----

Each lane is built as the phase and code-step benches build one
(``doc/notes/phase_bench.rst``): its own ``refbuf``, both phase paths (``pi``,
``cml2cmos``, ``dcdb``) with the wire loads of ``rx_lane``, and on each clock
a ``slicer`` and the demux clock load part (``benches/parts/demux_clock_load.sp``).
Both lanes' ``refbuf`` inputs sit on the same four reference wires, driven by
``benches/parts/refclk.sp`` through its 50 Ohm, and each lane adds its own
15 fF of reference wire. The slicers see 0.51 V and 0.49 V through 200 Ohm,
their trims are 0, and the bias lines are bench diodes of 2 fins fed with
20 uA/``res_scale``. Every code pin is driven through 1 kOhm from a level
source with 10 ps edges, as the register of the logic drives it, and the
logic's own supply is not part of the network.

Every block's ``vdd`` and ``vss`` are its lane's local rails, not the bench's
ground. ``refbuf`` has one pair of rails and the two phase paths with their
slicers and demux loads another. The wire loads of a lane's reference inputs
return to the local ``vss`` of its ``refbuf`` and every other wire load to
that of its phase paths, and each bias diode sits on the local ``vss`` of its
consumer. Lane B holds data code 64 (edge code 128)
throughout.

Supply network
--------------

The network is the one a chip team would assume for a lane pair in the
middle of a many-lane die, before a package is drawn. It claims no standard.
Each value holds for ``vdd`` and ``vss`` alike, so the loop that a lane sees
is twice the series values below. Resistors and capacitors on the die follow
the conventions (``{R*res_scale}``, ``{C*cap_scale}``). The package is off
the die and is not scaled.

.. list-table::
   :header-rows: 1

   * - Element
     - Value, each rail
     - Reason
   * - Supply at the package balls
     - the corner's ``vdd``, ideal
     - the board's regulator and capacitors hold the balls far below the
       package's impedance at the frequencies that matter here
   * - Package and bumps of the lane pair
     - 100 pH and 10 mOhm
     - four bumps a rail serve the pair, each about 0.4 nH and 40 mOhm with
       its package via and the plane up to the package capacitors
   * - Grid from the bumps to each lane's tap
     - 0.25 Ohm
     - about 150 um of top-metal straps, so 0.5 Ohm a rail between the lanes
   * - Grid from a lane's tap to its ``refbuf`` and to its phase paths
     - 0.3 Ohm each
     - the lower-metal grid across a lane's clock area
   * - Decoupling beside ``refbuf``
     - 20 pF with 2.5 Ohm in series
     - a lane carries 100 pF of thin-oxide MOS decoupling, about a quarter of
       its area, and the series resistance is that of long-gate decoupling
       cells, 50 ps times the capacitance
   * - Decoupling beside the phase paths
     - 80 pF with 0.625 Ohm in series
     - the rest of the lane's 100 pF, with the same 50 ps

The loop of 200 pH against the 200 pF of both lanes resonates near 0.8 GHz,
and the series resistance of the decoupling and the grid damp it. With both
lanes running the local supply of lane B's phase paths sits 4.99 mV below the
balls at tt (``step_supply_b_clk_mv``), and that of its ``refbuf`` 3.24 mV
below.

Cases and timing
----------------

Both lanes take their operating point with ``park`` high and release it
through 1 kOhm with a 20 ps edge at the start, as the phase bench does. The
first 3 ns let the paths and the package resonance settle, and the figures
are read from 3 ns to the end of the run.

.. list-table::
   :header-rows: 1

   * - Case
     - Lane A
   * - ``step``
     - running, its data code walking 64, 65 ... 68 ... 60 ... 64, one code
       every 500 ps, each step 45.8 ps after ``ri_p`` rises through 0.45 V
   * - ``held``
     - running at data code 64
   * - ``parked``
     - ``park`` held high, its tails on
   * - ``off``
     - powered down: ``park`` high and its bias lines carry no current, as
       with ``pd`` high

In ``step`` lane A walks 4 codes either side of lane B's code, which is within
the loop's dither of about ±7 codes. The walk crosses the quadrant boundary at
64 and the level boundaries at 60 and 68 in both directions, so a sign bit,
interpolator cells and all three delay legs switch. Lane A's clocks pass
through lane B's phase, where their current pulses coincide with lane B's
edges. A run holds 16 steps and lasts 11.5 ns.

Measurement
-----------

Each clock of lane B is read at its rising crossings of half the corner's
``vdd`` above its local ``vss``, because the slicer that it clocks sees it
against that rail. The edge movement of a run is the largest and the rms
distance of each clock's edges from their circular mean phase, the worst of
the four clocks. Against a quiet run each edge is paired with the edge of the
same period, and the shifts, about their mean, give the coupled movement. The
ripple of a run is the peak-to-peak of a local supply (``vdd`` less ``vss``)
over the window, and the coupled ripple is the peak-to-peak of its difference
from the quiet run. A missing edge, a period with two edges, a window without
edges or a missing or non-finite waveform stops the bench.

.. list-table:: Printed figures, CASE and ACTIVE_QUIET being the case names
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``CASE_ripple_b_ref_mv``, ``CASE_ripple_b_clk_mv``
     - peak-to-peak of lane B's local supply at ``refbuf`` and at its phase
       paths
   * - ``CASE_ripple_a_ref_mv``, ``CASE_ripple_a_clk_mv``
     - the same for lane A
   * - ``CASE_supply_b_ref_mv``, ``CASE_supply_b_clk_mv``
     - mean of lane B's local supplies
   * - ``CASE_edge_max_ps``, ``CASE_edge_rms_ps``, ``CASE_edge_clock``
     - largest and rms deviation of lane B's edges from their mean phase, and
       the clock of the largest
   * - ``ACTIVE_QUIET_coupled_ripple_ref_mv``, ``..._clk_mv``
     - peak-to-peak of lane B's local supply less that of the quiet run
   * - ``ACTIVE_QUIET_coupled_edge_max_ps``, ``..._rms_ps``, ``..._clock``
     - largest and rms deviation of the paired edge shifts from their mean
   * - ``ACTIVE_QUIET_mean_shift_ps``
     - largest mean shift of a clock, sign kept, later positive
   * - ``ACTIVE_QUIET_spacing_shift_ps``
     - largest change of the edge clock's mean less the data clock's (E0 less
       D0, E1 less D1)
   * - ``ACTIVE_QUIET_duty_shift_ps``
     - largest change of the complement clock's mean less the true clock's
   * - ``cpu_s``
     - CPU seconds of the bench and its ngspice runs

Results
-------

All figures are from the schematic, one run of ``python3
benches/second_lane.py --corner CORNER`` (what ``make second-lane`` runs) at
each corner, cases ``step`` and ``parked``, two ngspice runs side by side on
a machine shared with other work. The spacing and duty shifts at tt and ss,
and the mean supplies, were read afterwards from the same waveforms with
``--read``.

.. list-table:: Lane A stepping against lane A parked, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Ripple at lane B's ``refbuf``, A stepping (A parked)
     - 0.351 (0.177) mV
     - 0.181 (0.087) mV
     - 0.494 (0.326) mV
   * - Ripple at lane B's phase paths, A stepping (A parked)
     - 0.437 (0.344) mV
     - 0.203 (0.152) mV
     - 0.662 (0.547) mV
   * - Ripple at lane A's phase paths, A stepping (A parked)
     - 0.635 (0.062) mV
     - 0.315 (0.030) mV
     - 0.718 (0.128) mV
   * - Coupled ripple at lane B's ``refbuf`` and phase paths
     - 0.221 and 0.134 mV
     - 0.147 and 0.080 mV
     - 0.203 and 0.145 mV
   * - Lane B's edges from their mean, largest and rms, A stepping
     - 0.018 and 0.009 ps (``ck_en``)
     - 0.010 and 0.004 ps (``ck_dn``)
     - 0.031 and 0.006 ps (``ck_dp``)
   * - The same, A parked
     - 0.0007 and 0.0002 ps
     - 0.0030 and 0.0004 ps
     - 0.0010 and 0.0002 ps
   * - Coupled edge movement, largest and rms
     - 0.018 and 0.009 ps
     - 0.012 and 0.004 ps
     - 0.031 and 0.006 ps
   * - Mean shift, spacing and duty shift
     - 0.010, 0.008 and 0.005 ps
     - 0.005, 0.002 and -0.003 ps
     - 0.003, 0.003 and -0.002 ps
   * - CPU of the bench, wall time
     - 1,991 s, 18 minutes
     - 1,690 s, 15 minutes
     - 1,688 s, 14 minutes

With lane A parked, lane B's edges lie within 0.003 ps of their mean at every
corner, so the paths and the package have settled by 3 ns and the step of
1 ps adds no visible error. The coupled movement comes in short kicks. The
largest shifts are the first edges of a clock after a step of lane A, 10 to
140 ps after the step, while lane A's interpolator cells and delay
legs change their currents. At tt every step kicks ``ck_en`` by about
0.017 ps, and at ff the largest kicks (0.031 and 0.028 ps on ``ck_dp``) come
with the two steps across the quadrant boundary at 64, where lane A's sign
bits switch. Between steps lane B's edges sit up to 0.010 ps later than with
lane A parked, which is the static part that lane A's running clocks add. The
loop takes it out as a phase offset, and it moves the data-to-edge spacing by
0.008 ps or less.

The other two cases, run at tt with ``python3 benches/second_lane.py --corner
tt --cases held,off`` (schematic, 1,750 CPU s, 15 minutes), separate lane A's
running clocks from its steps:

.. list-table:: Lane A running at code 64 against lane A powered down, tt, schematic
   :header-rows: 1

   * - Figure
     - Value
   * - Ripple at lane B's ``refbuf`` and phase paths, A running (A powered down)
     - 0.270 and 0.405 mV (0.180 and 0.347 mV)
   * - Coupled ripple at lane B's ``refbuf`` and phase paths
     - 0.091 and 0.059 mV
   * - Lane B's edges from their mean, largest and rms, A running (A powered down)
     - 0.0039 and 0.0007 ps (0.0009 and 0.0002 ps)
   * - Coupled edge movement, largest and rms
     - 0.0040 and 0.0007 ps
   * - Mean shift, spacing and duty shift
     - 0.056, -0.0006 and 0.0006 ps

A lane that runs at a fixed code draws a current that repeats every
reference period, because both lanes run on the same reference, so it moves
lane B's edges by a fixed amount and hardly from one period to the next. The
0.056 ps by which lane B's clocks move when lane A powers up comes from lane
A's supply current in the shared package, which lowers lane B's local
supplies by 0.097 mV (``held_supply_b_clk_mv`` against
``off_supply_b_clk_mv``, read with ``--read``), and it is the same for all
four clocks within 0.001 ps. The movement from one edge to the next is
set by lane A's code steps.

Against the budget
------------------

The jitter and timing budget of the architecture has no line for supply
noise coupled from another lane. The nearest allowances are the 0.2 ps rms of
random jitter in each clock path, the 1.0 ps of duty-cycle error and the
4.0 ps of data-to-edge spacing error from path mismatch
(``doc/notes/phase_mismatch.rst``). The coupled movement is at most 0.031 ps
(ff) and 0.009 ps rms (tt), and the spacing and duty shifts are 0.008 ps or
less, each under a twentieth of the allowance nearest to it. The coupled
supply noise of this network therefore fits the present budget without a line
of its own.

Assumptions and limits
----------------------

The figures hold for the network above and for the clock paths alone. Lane
B's CTLE, its demuxes' dividers and the logic draw no current in the deck.
The CTLE's 2.5 mA is steady and would only lower the local supply, but the
dividers switch at 4 and 2 GHz, and a drawn layout may give less decoupling or
a less damped package. The reference wires are one node for both lanes, which
couples the two ``refbuf`` inputs as closely as they can be. Lane A's code
steps come from ideal level sources at one phase of the reference, where the
loop's register loads at the phase of its own ``rclk``. The slicers see no
data, so their kickback follows the clock alone. Transistor noise is silent in
a transient, so the figures are the deterministic part of the coupling.

Failures met
------------

None. Every run found its operating point with ``park`` high, through the
dynamic gmin stepping that ngspice starts by itself.
