Bias design notes
=================

bias
----

The reference current enters ``ibias`` and flows through a stacked nmos_lvt
diode (two devices of 4 fins in series). A matched stack copies it into a
stacked pmos_slvt diode (two devices of 8 fins), and five copies of that stack
feed the five lines. Each line ends in the diode of the conventions, one
nmos_lvt of 2 fins, so every line carries 20 uA/``res_scale`` and sits at the
same voltage as a bench's ideal line. The block draws six times the reference
from ``vdd`` (the copy branch and the five lines), and ``ibias`` itself comes
from outside.

When ``pd`` is high, an nmos switch takes ``ibias`` to ``vss`` (the outside
current then flows in the switch and the copy stops), a pmos switch holds the
pmos gate line at ``vdd``, and an nmos switch holds each line at ``vss``. The
complement of ``pd`` comes from the block's own inverter. The pmos gate line is
decoupled to ``vdd`` by 50 fF, so that a kick from one consumer's tail does not
reach the other lines through the shared gate. This capacitor sets most of the
start-up time, which stays under 3 ns at every corner against the 60 ns
allowed.

Line error against the ideal line
---------------------------------

The first cut used single devices: a 2-fin nmos reference, a 2-fin copy and
4-fin pmos_slvt mirrors. Its lines were 0.1 % off at tt but 1.4 % low at ss and
2.1 % high at ff (``ctle`` tail of 250 fins compared with the same tail on an
ideal line). The cause is the drain voltage. The pmos diode drops about
0.29 to 0.32 V whatever the supply, while a source sees ``vdd`` less the line
voltage (0.27 V at ss, 0.34 V at ff), and the copy sees ``vdd`` less the pmos
drop against the reference's own 0.40 V. Both errors have the same sign, and a
20 nm device has a strong drain pull on its current. There is no room for a
cascode at 0.665 V. Stacking every mirror device (two in series, twice the
fins) cut the error to -1.1 % at ss and +0.8 % at ff. A replica line with an
amplifier on the pmos gate would remove it, and is left open because the
consumers' own tails differ from the line diode by more (drain at 0.25 V
against 0.40 V gives 2.34 mA instead of 2.5 mA on the ``ctle`` tail at tt).

Bench notes
-----------

The operating point with every line off met a singular matrix at tt (an inner
node of the 250-fin tail), which ngspice recovered from by gmin stepping but
the runner rightly reads as an error. ``.option rshunt=1e12`` in the bench
removes it. In the ``.control`` block a ``meas`` result named like a node
(``nb_ctle``) hides that node from later ``v()`` calls, so the results are
named ``v_nb_ctle`` and so on.

Figures
-------

From the schematic, ``benches/design/bias_tb.sp``, which keeps stand-in tails
for the line error. Bench ``model`` takes its start-up from the lane's own loads
instead (next section). Consumers are nmos_lvt tails
on the lines (``ctle`` 250 fins at 0.25 V drain, ``refbuf`` 100 fins at 0.25 V,
``pi`` 2 x 100 fins at 0.2 V, ``dcdb`` 2 x 30 fins at 0.3 V, trims 40 fins at
0.15 V) with 5 fF of wire on each line. Start-up is the time from ``pd``
falling to the last moment that any consumer is more than 1 % from its final
current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - line voltage, every line (V)
     - 0.3959
     - 0.3957
     - 0.3952
   * - ``ibias`` voltage (V)
     - 0.3959
     - 0.3946
     - 0.3957
   * - line error against an ideal line (%)
     - -0.2
     - -1.1
     - +0.8
   * - ``ctle`` tail, 250 fins (mA)
     - 2.345
     - 1.927
     - 2.962
   * - ``refbuf`` tail, 100 fins (mA)
     - 0.939
     - 0.771
     - 1.186
   * - ``pi`` tails, 2 x 100 fins (mA)
     - 1.804
     - 1.470
     - 2.287
   * - ``dcdb`` tails, 2 x 30 fins (mA)
     - 0.578
     - 0.477
     - 0.730
   * - trim tails, 40 fins (mA)
     - 0.336
     - 0.269
     - 0.430
   * - block supply current, ``ibias`` excluded (uA)
     - 119.8
     - 99.4
     - 151.1
   * - block supply current with ``pd`` high (uA)
     - 0.026
     - 0.57
     - 0.001
   * - ``ibias`` voltage with ``pd`` high (mV)
     - 55
     - 65
     - 51
   * - start-up to 1 % (ns)
     - 1.86
     - 2.82
     - 1.19

With ``wire_scale=2`` at tt the start-up is 1.92 ns and the line error is
unchanged.

Start-up on the lane's loads
----------------------------

Bench ``model`` reads the bias start-up from the ``bias`` run of
``imphase/parameters.py``. Its deck is built by ``imphase/bias_startup.py``
from ``spice/rx_lane.sp`` at every run. It takes the bias block, every instance
that connects to a bias line (the CTLE, ``refbuf``, both interpolators, both
delay buffers and the four slicers), the termination that sets the CTLE's
input common mode, and every wire of ``rx_lane`` whose nets all lie on those
instances. A changed instance or wire in ``rx_lane`` therefore reaches the deck
with no edit. The demuxes, the converters and the release latch draw nothing
from a bias line and are left out. The deck refuses a lane in which a port on
these instances has no held state, a line has no consumer, or there is not
exactly one bias block.

Every other pin is held as in the bias wait. ``park`` is high, so each delay
buffer holds its clocks low and every slicer rests in precharge. The converter
outputs at the delay buffers' inputs sit where a parked converter holds them
(``outp`` low, ``outn`` high). The reference pins sit at the static levels of
the reference source behind 50 Ohm, ``cal`` is low, and the phase paths hold
code 0 and its edge code. Slicers D0 and E0 hold trim code +31, D1 and E1 hold
-31. A fifth slicer, a copy of D0 at code +30, reads its inputs, its clock and
``nb_trim`` through ideal buffers, so the lines carry exactly the lane's four
slicers. It gives the trim step of the corner in the same run, as a step of
v(vtb) - v(vta) (``bias_trim_voltage_step_mv``, about 4.5 mV, where the trim run
gives 2.7 mV referred to the slicer input).

The operating point is taken with ``pd`` high, and ``pd`` falls at 1 ns
through 1 kOhm. Each consumer is fed through its own supply ammeter. A line's
start-up is the last time that the supply current of any of its consumers lies
more than 1 % from its final value. The trim start-up is the last time that
v(vtb) - v(vta) of any of the four slicers lies more than a quarter step from
its final value, the step being the final difference between codes +31 and
+30. ``bias_startup_ns`` is the slowest of all. The run stops 60 ns after the
release, by Gear integration with a largest step of 10 ps. A start-up read
near the end of a run is measured against a final value that still moves, so
the reading fails unless the run goes on for half the start-up (at least 1 ns)
after it. A consumer whose current does not rise by a tenth of its final
value, a trim that ends on another side than the step slicer's sign gives it
or below half its code, and a missing column fail too. The trims' sign itself
is judged by the model's trim run and by calibration, so a trim DAC whose sign
is swapped throughout still has a start-up here, and fault ``trim_sign``
fails row ``cold_training`` with a value rather than stopping the bench.

Note that the delay buffers' legs carry no current while ``park`` is high. The
``nb_dl`` figure is therefore that of each buffer's p-side mirror (20 uA) with
the line's two 20 fF capacitors and the legs' gates on it, as in the lane.

.. list-table:: Start-up from ``pd`` falling, schematic, ``python3 -m imphase.parameters --corner CORNER``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``nb_ctle``, CTLE supply within 1 % (ns)
     - 1.895
     - 2.844
     - 1.146
   * - ``nb_ref``, ``refbuf`` supply within 1 % (ns)
     - 1.791
     - 2.685
     - 1.135
   * - ``nb_pi``, both interpolators within 1 % (ns)
     - 1.901
     - 2.747
     - 1.223
   * - ``nb_dl``, both delay buffers within 1 % (ns)
     - 2.790
     - 3.991
     - 1.846
   * - ``nb_trim``, four slicers' supply within 1 % (ns)
     - 19.135
     - 8.134
     - 8.645
   * - trim voltages at ±31 within a quarter step (ns)
     - 32.256
     - 11.245
     - 27.497
   * - step of v(vtb) - v(vta), code +31 less +30 (mV)
     - 4.4566
     - 4.5759
     - 4.7838
   * - ``bias_startup_ns``
     - 32.256
     - 11.245
     - 27.497
   * - CPU s of the run
     - 5.3
     - 4.4
     - 9.1

The leaf netlists are those of cdd2a65, with the slicer's trim unit before its
redesign. The start-up counts from ``pd`` crossing half its starting level,
11 ps after its source falls. The same runs made ``lanemodel/corners/*.json``, whose other
parameters did not change. The CPU of the run varies by about a factor of two
with the load on the machine (4.7 and 5.3 s at tt and ff in a run alone).

Bench ``model`` with this run (``signoff sim signoff/imphase.toml model
--corner CORNER -j 1``, schematic) printed the same ``bias_startup_ns`` and took
192.2 CPU s at tt, 214.4 s at ss and 242.3 s at ff against its 600 s, of which
the bias run took 5.5, 6.2 and 8.2 s. Its model runs add the start-up to cold
training and resume, and they report that the logic's bias wait of 11 ns does
not cover it.

The lines themselves settle within 4 ns at every corner, a little slower than
the stand-in tails of the table above (1.86, 2.82 and 1.19 ns), because
``nb_dl`` carries the delay buffers' own capacitors. The trim voltages set the
start-up everywhere, and at tt and ff they miss the 10 ns bias wait of the
``bias_startup`` row. The cause is the trim unit's 0.1 uA diode mirror, which
charges the gates of the banks slowly. The fix belongs to the slicer, whose mirrors are
to run at about 1 uA or more (``doc/notes/slicer.rst``). The deck takes the
new trim unit from ``spice/slicer.sp`` with no edit, and the run can then be
cut to about 1.5 times the new start-up, although it costs only 4 to 5 CPU s
now.

**Runs with the resistor-referenced trim.** With the slicer's trim unit
replaced (``doc/notes/slicer.rst``), the trim voltages settle in 5.57, 6.22
and 4.01 ns and ``nb_trim``'s consumers in 6.81, 8.34 and 4.55 ns at tt, ss
and ff, so ``bias_startup_ns`` is 6.81, 8.34 and 4.55 ns and the stretch row
is met (bench ``model`` in the clean-clone CI run at commit 90c71dd). With a
largest step of 100 ps the run stopped at ff (timestep too small at
``ibias`` 0.5 ns after ``pd`` fell), by the trapezoidal rule and by Gear
alike, so it now takes Gear with steps of at most 10 ps, about 28 CPU s.

The same deck at tt run to 120 ns with a largest step of 20 ps, read from the
source's fall, gave 32.418 ns for the trim voltages (0.15 ns more than the
table), 18.992 ns for ``nb_trim`` and within 0.03 ns of the table for the other
lines (20.6 CPU s), so the step and the length above do not bias the figures.
