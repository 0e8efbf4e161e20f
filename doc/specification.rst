=============
Specification
=============

Design
======

flint-divider is a library of SiGe HBT prescaler cells for IHP SG13G2. Each
cell is generated from its YAML parameter set (``cells/CELL/CELL.yaml``). The
generator validates the set, builds the cell's topology, writes an xschem
schematic and symbol, and netlists them with xschem in batch mode. From that
netlist it writes a KLayout script that places the kit's npn13G2, rppd, rsil and
ptap1 PCells, and it writes a LEF abstract and a Verilog model. The layout is
checked against the schematic, never the other way round.

The current-mode cells run from VCC. Their stack has three levels under the
load resistors. Level 1 holds the data and hold pairs, level 2 the clock pair,
and level 3 the tail current source with its emitter resistor. Emitter followers
shift the outputs down. The upper tap of a follower gives level A, one VBE below
the collector nodes, and drives level 1. The lower tap, one shift resistor
further down, gives level B and drives level 2. The tails and the follower sinks
are biased from the rail VB, which fd_bias_mirror drives.

Supplies
--------

.. list-table::
   :header-rows: 1

   * - supply
     - value
     - signed range
     - use
   * - VCC
     - 3.3 V
     - 3.135 V to 3.465 V
     - current-mode cells, emitter followers, bias
   * - VEE
     - 0 V
     -
     - substrate and ptap1 guard rings, shared with VSS
   * - VDD
     - 1.2 V
     - 1.08 V to 1.32 V
     - CMOS slices

A parameter set states its supply, and any value other than 3.3 V (1.2 V for a
CMOS cell) is refused, because only that value is signed. Every npn13G2 must
stay at or below VCE = 1.6 V, the vce_max of the kit's model card.

Level plan
----------

The resistors of the level plan are sized from fixed drops, defined in
``flint_divider/template.py``.

.. list-table::
   :header-rows: 1

   * - constant
     - value
     - across
   * - EMITTER_DROP
     - 0.2 V
     - every tail and sink emitter resistor
   * - SHIFT_DROP
     - 0.8 V
     - the upper shift resistor, from level A to level B
   * - SINK_DROP
     - 0.4 V
     - the lower shift resistor, from level B to the sink collector

SINK_DROP keeps the follower sink under its VCE limit at VCC = 3.465 V.

Logic levels
------------

The logic levels of fd_ecl_latch are defined in ``flint_divider/levels.py`` as
expressions of the corner parameters vdd and vbe. The logic check states the
same expressions in ``signoff/ecl.toml``, and ``tests/test_config.py`` holds the
two equal. Level A is written as vdd - vbe plus a constant. Level B is written
as 0.4 (vdd - vbe) plus a constant, because the level shift takes up part of
any change in vdd - vbe. The logic runs of ``signoff/ecl.toml`` at tt and ss
showed level B about 30 mV apart while vdd - vbe moved 75 mV.

Headroom
--------

A DC level plan of each cell checks every npn13G2 against its VCE limit and
saturation floors, and the tail current and swing against their bounds, at both
corners, both supply ends, 27 C and 125 C. A parameter set that fails any of
these checks is refused. The limits, the method and the tables of the
committed cells are given in the Headroom document.

The plan takes VBE and beta from ``flint_divider/data/vbe_npn13g2.csv``, which
``tools/vbe_table.py`` measures from the kit's models. It takes resistances from
``flint_divider/resistors.py``, whose width offset is that of the kit's
subcircuit plus the r3_cmc model's own. ``tests/test_resistors.py`` compares
those resistances with ngspice for rppd and rsil, with typ and wcs models, at
-40 C, 27 C and 125 C, and bounds the difference at 0.1 %. In the run made when
the offset was corrected, every point agreed within 0.01 %.

Slice template
==============

Every slice has the same height, rails, bias rail and pin tracks, so that slices
abut into arrays. Coordinates are in um from the lower left corner of the slice.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - grid
     - database unit 0.001 um, shapes on a 0.005 um grid
   * - slice height
     - 60.48 um
   * - column pitch
     - 0.48 um, slice widths are whole columns
   * - VEE rail
     - y 0 to 2.0 um, full width, on Metal1, Metal2, Metal3, Metal4, Metal5 and
       TopMetal1, pin on Metal2
   * - VCC rail
     - y 58.48 to 60.48 um, full width, same layers, pin on Metal2
   * - rail strap
     - TopMetal1 over each supply rail, joined to Metal1 by a via stack (Via1 to
       TopVia1) every 3.84 um, the first at 1.92 um from the left edge
   * - VB rail
     - y 2.88 to 3.6 um, Metal3, full width, never merged with a supply
   * - VDD band
     - y 53.28 to 54.72 um, Metal2, full width in every slice, labelled only in
       CMOS slices
   * - NWell band
     - y 44.64 to 57.6 um, CMOS slices only, none in ECL slices
   * - signal pair
     - Metal2, true y 40.32 um, complement y 41.28 um
   * - clock pair
     - Metal2, true y 43.2 um, complement y 44.16 um
   * - modulus pair
     - Metal2, true y 46.08 um, complement y 47.04 um
   * - pin shape
     - 0.32 um wide, 1.44 um long from the edge
   * - side keep-out
     - 0.31 um at the left and right edges, for every layer that is not a rail,
       a pin or a feed-through
   * - guard ring
     - ptap1 on VEE, 0.78 um wide, top edge at y 30.72 um
   * - device row
     - bottom at y 6.24 um, inside the guard ring
   * - routing channel
     - y 32.16 to 57.6 um, tracks 0.24 um wide on a 0.48 um pitch, pin and VDD
       heights left free
   * - rail current density
     - Metal1 1.0 mA/um, Metal2 to Metal5 2.0 mA/um, TopMetal1 15.0 mA/um (SG13G2
       Process Specification, section 2.15)
   * - rail drop budget
     - 5 mV along an array

``flint_divider/template.py`` is the one place these numbers are defined. The
layout writer, the LEF writer and the tests read them from there. The numbers
were confirmed by DRC of fd_ecl_latch abutted to itself, plain and mirrored,
with the kit's DRC deck (``tools/abut_drc.py``, run by ``make abut``). The run is
recorded in the CI log of each build.

Track functions
---------------

Each track has one function, direction and level at each edge. A slice's
right-edge pin drives, and the next slice's left-edge pin on the same track
receives.

.. list-table::
   :header-rows: 1

   * - track
     - left edge (receives)
     - right edge (drives)
     - level
   * - signal
     - data input
     - data output
     - A
   * - clock
     - clock input
     - level-B output, the divided output of a divider
     - B
   * - modulus
     - modulus control
     - modulus control
     - B

The divided output of a divider leaves on its right clock track at level B, so
it lands on the next divider's clock pair. A slice that carries a pair without
using it passes it straight through on Metal2. fd_bias_mirror carries the
signal, clock and modulus pairs through. fd_ef_shift and fd_term50 must carry
the modulus pair through as well, so that the modulus control can reach
fd_div23 inside fd_prescaler.

Cells
=====

Resistor values and sizes are derived by the topology from the parameter set
and the level plan. They are never typed into a parameter set. Ports are listed
in the symbol's pin order.

fd_ecl_latch
------------

fd_ecl_latch is a series-gated ECL latch. The data pair QD1/QD2 and the hold
pair QH1/QH2 sit at level 1 over the clock pair QC1/QC2 at level 2. The tail QT
with its emitter resistor RT forms level 3. The loads RL1 and RL2 are rppd
resistors from VCC. The followers QF1 and QF2 drive Q and QN at level A and feed
the bases of the hold pair, which closes the regenerative loop. The latch is
transparent while CK is above CKN and holds otherwise. Each follower sinks
through RSA (level A down to the level-B tap QB or QBN) and RSB into the sink QS,
whose emitter resistor is RE.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - track or rail
     - level
   * - D, DN
     - input
     - signal, left edge
     - A
   * - CK, CKN
     - input
     - clock, left edge
     - B
   * - Q, QN
     - output
     - signal, right edge
     - A
   * - QB, QBN
     - output
     - clock, right edge
     - B
   * - VB
     - input
     - VB rail
     - VB
   * - VCC
     - inout
     - VCC rail
     - supply
   * - VEE
     - inout
     - VEE rail
     - supply

.. list-table::
   :header-rows: 1

   * - key
     - committed value
   * - supply
     - 3.3 V
   * - tail_current
     - 0.25 mA
   * - follower_current
     - 0.25 mA
   * - swing
     - 0.3 V
   * - resistor
     - rppd
   * - nx
     - data 8, hold 8, clock 3, tail 3, follower 8, sink 3

The loads are swing / (2 tail_current), RT is EMITTER_DROP / tail_current, and
RE, RSA and RSB are EMITTER_DROP, SHIFT_DROP and SINK_DROP over
follower_current. The loads are 1.0 um wide and the other resistors 0.5 um.

fd_bias_mirror
--------------

fd_bias_mirror drives VB. The reference resistor RREF (rppd) runs from VCC
into VB. The diode-connected device QR, with collector and base on VB, and its
emitter resistor RE carry the reference current to VEE. QR has the Nx of the
tail and RE equals the tail's emitter resistor RT, so the mirror copies 1:1.

The reference current follows VCC less one VBE and the emitter drop. An earlier
circuit added a beta helper with a diode stack on its collector, so its
reference followed VCC less two VBE and the emitter drop. The bias bench on the
extracted netlist (``signoff sim signoff/ecl.toml bias`` at each point) gave
that circuit a tail current from -14.3 % (ss, 27 C, 3.135 V) to +24.2 % (tt,
125 C, 3.465 V). The same runs on the present circuit give -12.4 % to +12.3 %
over both corners, both supply ends, 27 C and 125 C.

The base currents of the tails and sinks on VB load the reference. The key
vb_loads states their count, which is 14 for the tails and sinks of
fd_ecl_chain4. The generator centres RREF so that the middle of the tail
current's spread over those eight points is the parameter set's tail_current
(centred_reference in ``flint_divider/topology/bias_mirror.py``). An array with
more tails on VB than vb_loads draws less tail current, so a parameter set must
state the load of the array that it biases.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - track or rail
     - level
   * - VB
     - output
     - VB rail
     - VB
   * - SP, SN
     - inout
     - signal, passed through
     - A
   * - CP, CN
     - inout
     - clock, passed through
     - B
   * - MP, MN
     - inout
     - modulus, passed through
     - B
   * - VCC
     - inout
     - VCC rail
     - supply
   * - VEE
     - inout
     - VEE rail
     - supply

.. list-table::
   :header-rows: 1

   * - key
     - committed value
   * - supply
     - 3.3 V
   * - tail_current
     - 0.25 mA
   * - resistor
     - rppd
   * - vb_loads
     - 14
   * - nx.reference
     - 3

RE has the width and length of RT. RREF is 0.5 um wide, and its length follows
from the centring.

Circuits chosen before the template was frozen
==============================================

Two later cells need a level-2 device whose collector would sit on a load node.
Such a device sees VBE(follower) + level shift + VBE, about 2.1 V, well past the
VCE limit (Design review, finding 4). Both circuits were therefore chosen on paper before the pin template
was frozen, and neither needs a new pin track.

fd_rz_latch
   The reset device sits at level 2 beside the clock pair and is driven from
   the clock pair at level B in the reset phase. Its collector reaches the load
   node of the output that must return to zero through a level-1 cascode. The
   cascode's base sits at a level-A DC reference made inside the cell by a
   diode-connected npn13G2 from VCC with its own sink. An identical cascode and
   reset device, with the reset base held off, sits on the other load node as
   the symmetry dummy. Both load nodes then see the same capacitance, and both
   half periods draw the same charge from VCC.

fd_ecl_and
   The level-1 pair takes the signal input at level A and the level-2 pair the
   modulus input at level B. The off B-side level-2 device reaches its load node
   through a level-1 cascode whose base sits at the same kind of level-A DC
   reference.

A 5-GHz SiGe HBT Return-to-Zero Comparator (section "Circuit Design") resets its
slave latch with a transistor driven by the complement clock and adds a second
transistor only to keep the differential operation symmetric. The library takes
that pair of reset device and dummy, and adds the cascode and level-A reference
that its own supply and level plan require.

Verification
============

Sign-off is ``signoff run signoff/ecl.toml``. The checks that apply to
fd_ecl_latch and fd_bias_mirror are listed below.

.. list-table::
   :header-rows: 1

   * - check
     - judges
   * - drc
     - the layout with the kit's DRC deck
   * - lvs
     - the layout against the xschem netlist, ports, wiring, device kinds and
       sizes
   * - pex
     - the extracted netlist that the benches simulate
   * - lef
     - each LEF abstract against its layout
   * - original
     - that no cell equals a kit cell
   * - logic
     - fd_ecl_latch against its Verilog model, with levels written in the corner
       parameters vdd and vbe and VB fed from fd_bias_mirror
   * - spec
     - the specification rows of the locked limits file, over its corners
   * - rebuilt
     - that the committed schematic, symbol, netlist, layout script, LEF and
       Verilog equal a fresh build
   * - lock
     - that the limits files equal the locked copies and are included

fd_bias_mirror holds no logic, so the bias bench stands in for the logic check
on it.

Benches
-------

The benches run on the extracted netlists and print the figures that the
specification rows judge.

.. list-table::
   :header-rows: 1

   * - bench
     - script
     - testbench
     - figures
   * - bias
     - ``benches/bias.py``
     - fd_bias_mirror with VB loaded by 14 tails of the latch's size, operating
       point
     - itail_ua, itail_err_pct, vb_v
   * - vce_bias, vce_latch
     - ``benches/vce.py``
     - fd_bias_mirror under a supply ramp, or fd_ecl_latch clocked at 10 GHz
       with data at 5 GHz and VB fed from fd_bias_mirror, short transient
     - vce_max_v, vce_device_count
   * - latch
     - ``benches/latch.py``
     - fd_ecl_latch with VB fed from fd_bias_mirror, transient through a
       transparent and a hold phase
     - swing_v, swing_err_pct, delay_ps

The vce bench measures every npn13G2 of the extracted netlist, including those
inside subcircuits. It fails when any npn13G2 gets no figure.

``signoff/ecl.toml`` adds two rows of the project to the locked ones.
bias_current_range and latch_swing_range apply the limits of bias_current and
latch_swing at VCC = 3.135 V and 3.465 V and at 27 C and 125 C, in both
corners.

Benches to come
---------------

The div2 and rz benches compute imbalance_pct twice, once with the averaging
windows starting at the clock crossings and once a quarter input period later,
and report the larger peak-to-peak. A window that starts at a crossing splits
each clock-edge pulse in half, so unequal pulses would cancel. Each bench must
be tested with unequal pulses centred on the crossings.
