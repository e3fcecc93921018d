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

From the schematic, ``benches/design/bias_tb.sp``. Consumers are nmos_lvt tails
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
