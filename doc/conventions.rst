Circuit conventions
===================

Every leaf of the lane is one hand-written SPICE subcircuit in ``spice/``, in a
file named after the block, whose first line is a short title. The top netlist
``spice/rx_lane.sp`` only connects leaves and carries the wire loads. Behavioural
stand-ins used while the lane was brought up live in ``benches/standins/`` and are
never included by a signed-off bench.

Devices
-------

Transistors are BSIM-CMG instances of the ASAP7 cards (``nmos_lvt``, ``nmos_rvt``,
``nmos_slvt``, ``pmos_lvt``, ``pmos_rvt``, ``pmos_slvt``), named with a leading
``N`` as ngspice requires for OSDI devices. Every device has ``l=20n`` (design rule
GATE.W.1) and its width is set by ``nfin``. The body of an n device is ``vss`` and
that of a p device is ``vdd``.

The cards give no junction geometry, so every device carries areas and perimeters
from one rule. Each source and drain is taken as one fin pitch (27 nm, design rule
FIN.S.1, table 3.3.1 of the ASAP7 design rule manual) per fin wide and as long as
the gate spacing of a single finger (34 nm, the 54 nm gate pitch of rule GATE.S.1
less the 20 nm gate of rule GATE.W.1, table 3.4.1). For a device of N fins::

    asej = adej = N*27n*34n
    psej = pdej = 2*(N*27n+34n)

and the device line is written with these expressions, for example::

    Nm1 d g s vss nmos_lvt l=20n nfin=8 asej={8*27n*34n} adej={8*27n*34n} psej={2*(8*27n+34n)} pdej={2*(8*27n+34n)}

Passives and wire loads
-----------------------

ASAP7 has no resistor or capacitor models, so resistors and capacitors are ideal
and carry the corner's spread:

- a resistor of value R is written ``{R*res_scale}``
- a designed capacitor of value C is written ``{C*cap_scale}``
- every wire load is written ``{C*cap_scale*wire_scale}``

Every net inside a block that is not a port, and is not a supply, carries a wire
load of 0.15 fF to ``vss``. Port nets get their loads in ``rx_lane`` from the table
of wire loads in the architecture, and benches load each port of a block with its
next stage plus that wire load.

Supplies and bias
-----------------

Every block has ``vdd`` and ``vss`` ports. The lane has one supply, so its energy
per bit includes every block.

The ``bias`` block takes ``ibias``, a 20 uA reference current scaled by
``1/res_scale``, and drives one line per consumer (``nb_ctle``, ``nb_ref``,
``nb_pi``, ``nb_dl``, ``nb_trim``). Each line is the gate and drain of a
diode-connected ``nmos_lvt`` of 2 fins carrying 20 uA/``res_scale``, so a consumer
sets its current as a fin ratio against 10 uA a fin. A block testbench stands in
for ``bias`` with a current source of ``{20u/res_scale}`` into such a diode, which
is a bench part only. When ``pd`` is high every line is pulled to ``vss``.

Digital controls
----------------

Every control pin (``cal``, ``pd``, trims, phase code bits, ``rst``) is a static
CMOS level from a register of the logic, 0 or ``vdd``. A block that needs a
complement makes it with its own inverter. In benches such pins are driven through
1 kOhm from a level source, because no register output has zero impedance.

Interfaces
----------

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Signal
   * - bench transmitter, channel
     - ``rx_term`` pads
     - 0.45 Vppd at the transmitter, AC coupled, 16 Gb/s
   * - ``rx_term``
     - ``ctle``
     - pad signal at the common mode ``vcm_in``
   * - ``ctle``
     - four slicers
     - common mode 0.45 to 0.55 V, differential up to 0.3 V
   * - reference
     - ``refbuf``
     - four phases of 8 GHz, 0.5 Vppd, common mode 0.45 V, 50 Ohm, 20 ps edges, Q lagging I
   * - ``cml2cmos``
     - ``dcdb``
     - complementary rail-to-rail clocks
   * - ``dcdb``
     - slicers, demuxes
     - ``outp`` clocks D0 (or E0) and ``outn`` clocks D1 (or E1)
   * - slicer
     - demux
     - ``q`` high when ``inp`` was above ``inn`` at the rising clock edge, held by the SR latch for one clock period
   * - demux
     - logic
     - ``q[3:0]`` launched on the rising edge of ``ck2g``, sampled by the logic on the next rising edge

A slicer evaluates while its clock is high. D0 and E0 sample on the rising edges
of ``ck_d`` and ``ck_e``, and D1 and E1 on their falling edges.

Phase code
----------

The 8-bit code splits into ``code[7:6]`` quadrant, ``code[5:2]`` interpolator level
and ``code[1:0]`` delay step, and a higher code is a later clock. The interpolator
takes ``sgn_i``, ``sgn_q`` and a 16-bit thermometer ``th[15:0]``, and the delay
buffer takes ``dl[2:0]``, of which ``3 - code[1:0]`` legs are on.

.. list-table::
   :header-rows: 1

   * - Quadrant ``code[7:6]``
     - ``sgn_i``
     - ``sgn_q``
     - Cells on Q, for level n
   * - 0
     - 0
     - 0
     - n
   * - 1
     - 1
     - 0
     - 16 - n
   * - 2
     - 1
     - 1
     - n
   * - 3
     - 0
     - 1
     - 16 - n

A high ``th[k]`` steers cell k onto the Q pair, and the thermometer fills from
``th[0]``. A sign bit of 1 inverts that input. The output phase moves from I (quadrant 0,
level 0) through Q, -I and -Q as the code rises, so each quadrant starts where the
last one ended. The edge path takes ``code + 64``.
