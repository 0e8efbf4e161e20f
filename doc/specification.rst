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
and level 3 the tail current source with its emitter resistor. Each collector
node drives two emitter followers in series. The first gives level A, one VBE
below the collector node, and drives level 1. The second, the level-B stage
(``flint_divider/topology/stages.py``), takes level A on its base and gives
level B, one VBE under level A, which drives level 2. The tails and the
follower sinks are biased from the rail VB, which fd_bias_mirror drives.

Every current-mode slice feeds its loads, its level-A followers and the
collector resistors of its level-B stages from an inner supply node, VCCF,
behind a supply filter of its own. The filter resistor RFIL runs from VCC to
VCCF and is always rppd, the bias reference's material, whatever the loads
are. The MIM capacitor CFIL (cap_cmim) has its top plate on VCCF and its
bottom plate on VEE. The capacitor supplies the pulses of the switching
current, so the VCC pin sees them low-pass filtered. The tails, the clock
pairs, the sinks and VB are not behind the filter, and fd_bias_mirror, which
draws no switching current, has no filter and stays on VCC.

RFIL is the parameter set's filter_drop over the slice's current at tt, 27 C
and VCC 3.3 V, the sum of the collector currents of its tails and sinks in the
level plan, with VB from the committed fd_bias_mirror. Its width is chosen for
a body of 1.0 um, on a 0.01 um step, and is never under the 2 um that the
SG13G2 Process Specification (section 2.8) recommends for a precision rppd.
The current per um of width is then about the drop over 330 ohm um. CFIL
fills the slice's MIM band (Slice template) across the slice width that the
placement of the other devices gives, so the capacitor never changes the
width, and the build refuses a slice whose drawn width differs from the width
that CFIL was sized for. In fd_ecl_div2 a second MIM, the slave's reservoir
SCKC (see "fd_ecl_div2"), takes the right end of the band, and CFIL fills the
rest.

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

Parameter sets
--------------

A parameter set names its cell (``cell``) and its circuit (``topology``). The
schema of the keys follows the topology, so a second drive or any other
variant of a circuit is a parameter set of its own under a new cell name, and
it is built into every view and held to the same headroom check as the
committed cell. The file must be named after the cell.

.. list-table::
   :header-rows: 1

   * - topology
     - committed cell
     - keys besides cell, topology and supply
   * - ecl_latch
     - fd_ecl_latch
     - tail_current, follower_current, swing, resistor, filter_drop, nx
       (data, hold, clock, tail, follower, sink)
   * - ecl_div2
     - fd_ecl_div2
     - as ecl_latch
   * - ef_shift
     - fd_ef_shift
     - follower_current, resistor, filter_drop, nx (follower, sink)
   * - bias_mirror
     - fd_bias_mirror
     - tail_current, resistor, vb_loads, nx (reference)
   * - ecl_chain4
     - fd_ecl_chain4
     - slices (cells with parameter sets under ``cells/``, left to right)

A set is refused, with nothing written, for an unknown or missing key, a key
written twice (at any depth, both lines named), YAML that cannot be read (its
line and column named), a value without its unit, an Nx that is not a whole
number from 1 to 20, an Nx above 10 that does not split into two equal
devices, and a supply other than the signed one. The kit's npn13G2 takes Nx 1
to 10, so an Nx from 11 to 20 is drawn as two equal devices in parallel. Every derived resistor must be at least the
kit's minimum length. A shorter one is refused with the key that sets its
value (``swing`` for a load, ``tail_current`` for a tail emitter or the
reference, ``follower_current`` for the follower and level-B resistors,
``filter_drop`` for RFIL), its
device and its value, together with every headroom problem of the same set.

filter_drop is the DC drop across the slice's supply filter at tt, 27 C and
VCC 3.3 V, in volts, and every committed set states 50 mV. An array is
refused under filter_drop when two of its filtered slices state different
drops, or one states none, so that the levels agree at every junction.

A variant is biased from the committed fd_bias_mirror, whose reference is
centred for the committed latch's tail. The headroom plan of a variant
therefore loads VB with the committed tails and lets the variant's own tail
draw from that VB.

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
   * - FOLLOWER_SINK_DROP
     - 1.0 V
     - the sink resistor of a level-A follower, from level A to the sink
       collector
   * - LEVEL_B_COLLECTOR_DROP
     - 0.4 V
     - the collector resistor of a level-B stage, from VCC to the follower
       collector
   * - LEVEL_B_SINK_DROP
     - 0.5 V
     - the sink resistor of a level-B stage, from level B to the sink collector

Level B lies two VBE under VCC, so the level-B follower and its sink each sit
behind a resistor to stay under the VCE limit.

Level B was first planned as a tap on the shift resistor of the level-A
follower. That tap sat behind 3.2 kOhm, and in fd_ecl_chain4 the first divider
clocked the second through it with edges of about 0.8 ns. The second divider
then toggled on both clock edges and the chain divided by 2. Signoff's logic
check of fd_ecl_chain4 found this, and an ideal buffer in place of the tap
gave 4. Level B is therefore driven by a follower of its own.

Logic levels
------------

The logic levels of the current-mode cells are defined in
``flint_divider/levels.py`` as expressions of the corner parameters vdd and
vbe. The logic check states the same expressions in ``signoff/ecl.toml``, and
``tests/test_config.py`` holds the two equal. Level A is written as vdd - vbe
plus a constant, and level B, one follower lower, as vdd - 2 vbe plus a
constant.

Headroom
--------

A DC level plan of each current-mode slice checks every npn13G2 against its VCE
limit and saturation floors, and the tail current and swing against their
bounds, at both corners, both supply ends, 27 C and 125 C. A parameter set that
fails any of these checks is refused. The slices of an array are checked when
they are built, so an array has no headroom check of its own. The limits, the
method and the tables of the committed cells are given in the Headroom
document.

Every device that hangs from VCCF is planned with VCCF at VCC less RFIL times
the slice's current, both taken at the point in question, RFIL at its corner
and temperature. The drop therefore scales with the current. A set whose drop
breaks a rule that the same plan with VCCF at VCC meets is refused under
filter_drop, with the device, the point and VCCF there. The largest current
of the plan through RFIL must stay under the 1.2 mA per um of width that the
SG13G2 Process Specification (section 2.8) allows rppd at 105 C, derated to
125 C as for the rails.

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
     - TopMetal1 over each supply rail from the outer edge, 6.5 um wide at VEE
       (y 0 to 6.5 um) and 18 um wide at VCC (y 42.48 to 60.48 um), joined to
       Metal1 by a via stack (Via1 to TopVia1) every 3.84 um, the first at
       1.92 um from the left edge. The VEE strap ends 3.15 um under the lowest
       Metal4 track of the lowest channel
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
   * - device rows
     - four rows, the outer edges of their guard rings at y 4.08 to 13.95,
       16.83 to 26.7, 30.54 to 42.12 and 44.52 to 54.39 um
   * - guard ring
     - ptap1 on VEE, 0.78 um wide, around every row that holds an npn13G2,
       its Metal1 frame joined to the VEE rail by Metal1 straps along the
       left and right bars
   * - device placement
     - 0.6 um inside the ring, resistors on the row's floor and npn13G2 as
       high as the ring allows, 0.4 um between devices and 0.6 um between
       two resistors
   * - routing channels
     - between adjacent rows, wires 0.2 um wide on a 0.48 um pitch counted
       down from the top track at y 17.91, 31.62 and 45.6 um. Metal2 tracks
       start at y 13.17, 25.92 and 41.34 um. Metal4 tracks start at y 9.45,
       22.2 and 37.62 um, over the row below, and cross no column to VCC or
       to the VCCF bus
   * - pin columns
     - Metal3, 0.96 um apart from 1.14 um inside the edge, the true ports of
       an edge first and each complement two or more columns from its own.
       Near an edge no Metal2 track takes another port's pin height
   * - stubs and columns
     - Metal3 from each terminal to its net's track or down to the VB rail,
       Metal4 from each VCC terminal up to the VCC rail and from each VCCF
       terminal up to the VCCF bus
   * - rail current density
     - Metal1 1.0 mA/um, Metal2 to Metal5 2.0 mA/um, TopMetal1 15.0 mA/um at
       105 C (SG13G2 Process Specification, section 2.15), derated to 125 C
   * - rail drop budget
     - 5 mV from the left end of an array to its far slice, at 125 C
   * - MIM band
     - the filter capacitor's MIM from y 19.7 to 38.7 um, 0.96 um in from
       each side edge, one device of at most 5625 um2 (MIM.g). The cmim
       PCell's TopMetal1 plate, 0.06 um past the MIM, keeps more than TM1.b
       (1.64 um) from the VEE strap, and its Metal5 plate (0.6 um past the
       MIM, MIM.c) ends under the signal pin track and outside the side
       keep-out. A reservoir MIM stands at the band's right end, 1.8 um from
       the filter's MIM, so that the two TopMetal1 plates keep TM1.b, on one
       Metal5 plate with it
   * - top plate taps
     - Metal5 islands on VCCF from y 39.9 to 40.52 um, 0.6 um over the Metal5
       plate (the space of wide Metal5), each under a TopVia1 and a TopMetal1
       tab of the top plate that reaches up to y 40.84 um, TM1.b under the
       VCC strap
   * - bottom plate feet
     - the Metal5 plate reaches down to y 3.04 um at both of its ends in a
       foot 0.62 um wide, left of the pin columns, with a column of four
       TopVia1 onto the VEE strap
   * - VCCF bus
     - y 56.17 to 57.37 um, Metal4 and Metal5 stitched by Via4, over the
       VCCF columns and the Metal5 links that rise 0.62 um wide over them
       from the islands. RFIL stands above it with its lower head at the
       middle of the bus and its upper head on the VCC rail

``flint_divider/template.py`` is the one place these numbers are defined. The
layout writer, the LEF writer and the tests read them from there. The numbers
were confirmed by DRC of every slice abutted to itself, plain and mirrored,
and to every other slice, with the kit's DRC deck (``tools/abut_drc.py``, run
by ``make abut``). The run is
recorded in the CI log of each build. ``tests/test_template.py`` checks the
rails, bias rail, pins, keep-out and the guard ring of every row on the
built GDS of fd_ecl_latch, fd_ecl_div2, fd_ef_shift and fd_bias_mirror, that
each guard ring spans exactly one device row, that the MIM lies in its band,
and that TopMetal1 between the straps stays within the top plate.

Rails
-----

``flint_divider/template.py`` computes the resistance of the rail stack and the
current it can carry at 125 C from the kit's sheet resistance, temperature
coefficients and current-density limits (SG13G2 Process Specification,
sections 2.13 and 2.15). The layers share the current in proportion to their
conductance. The kit rates current density at 105 C only. The limit at 125 C is
taken from Black's equation with a current exponent of 2 and an activation
energy of 0.9 eV, which halves it. This is an assumption of the project, not a
figure of the kit.

Each rail is computed with its own strap. Both carry the same current, so the
VEE rail, whose strap is the narrower, sets both bounds.

``flint_divider/rails.py`` takes each slice's supply current as the sum of its
current sources at their nominal currents plus the 15 % bias tolerance, drawn
evenly along the slice's width. An array is fed at its left end, where the
bias mirror sits. The build refuses an array whose rail current exceeds the
limit or whose drop to the far slice exceeds 5 mV. ``tests/test_rails.py``
compares the resistance and drop with hand figures and holds cases just past
each bound. ``tests/test_rail_bench.py`` simulates fd_ecl_chain4 from the
slices' schematic netlists on resistor-ladder rails at 125 C, and compares the
far slice's VEE rise and the far tail's loss of current with hand figures. A
run of the test's decks with the 6.5 um VEE strap gave a 1.94 mV rise and a
0.7 % loss of the far tail's current.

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

Placement and routing
---------------------

Each latch is placed as one group in four rows. The tail QT and the four
sinks stand in the lowest row with their emitter resistors, their bases on
the VB rail below. The clock pair QC1/QC2 stands in the second row. The data
pair stands in the middle of the third row with the shift resistors RF and
RG beside it and the level-B followers QG1/QG2 at its ends. The hold pair
stands in the middle of the fourth row with the loads RL1/RL2 beside it on
the collector nodes, then the level-A followers QF1/QF2 and the collector
resistors RC at the ends. The two halves of every
row are mirror images about the group's axis, so a device of side 2 stands
left of the axis where its side-1 counterpart stands right of it. Each group
is as wide as its own widest row. The master of fd_ecl_div2 has no level-B
stage and stands in the same rows with those devices left out, and the slave
stands to its right. Every slave net whose master net exists takes that net's
track. An npn13G2 split in parallel (see "fd_ecl_latch") stands beside its
first part, on the outer side. A bent resistor right of the axis is turned
over, so that its lower head is on the outer leg in both halves. fd_ef_shift
places its two level-B stages in the two lowest rows, and fd_bias_mirror
stands QR and RE in the lowest row and RREF alone in the second, which has
no npn13G2 and so no guard ring.

The supply filter stands outside the rows. CFIL is the kit's cmim PCell in
the MIM band, across the slice. Its Metal5 plate, on VEE, reaches down at
both ends in a foot one TopVia1 wide, left of the pin columns, to a column
of four TopVia1 onto the VEE strap, so that no track of the channels below
crosses it. Each VCCF terminal has its Metal4 column
up to the VCCF bus, and a Metal5 link 0.62 um wide rises over that column
from an island above the band to the bus. A TopVia1 on the island joins a
TopMetal1 tab of the top plate, and a Via4 joins the link to the column at
the terminal, or at the island where the column rises from below the band
(fd_ef_shift). The capacitor therefore meets each load, follower collector
and level-B collector resistor over a few micrometres of Metal5, and RFIL
meets them all through the bus. RFIL stands in the middle of the slice
above the bus. Its upper head lies on the VCC rail's Metal1, and its lower
head reaches the bus through a row of Via1 to Via3. Two tabs that would
stand closer than TM1.b are one, and an island shares the TopVia1 of the one
before where the two stand closer than TV1.b.

The reservoir SCKC of fd_ecl_div2 stands at the right end of the band, on
the Metal5 plate of CFIL, which fills the gap between the two MIMs, so the
feet stand at the ends of the whole plate. A VCCF column whose tab would
reach past the end of CFIL has no island or link and meets the bus on its
Metal4 alone. SCKC has one tab over an island of its own, where its Metal5
link stands farthest from the VCCF columns and at least 2 um from each. The
link rises from the island to a Via4 on the Metal4 track of SKC, which the
router keeps above the island. Of the Metal4 tracks that fit, SKC takes the
one with the fewest neighbours along its span, under the VCC strap or not,
because a signal track beside it would put that signal's edges on the
reservoir.

In the extraction of fd_ecl_div2 (``signoff extract``) with the plate and
with its layers taken out, the plate added about 0.09 fF per um to a Metal4
track under it and about half that to one within 1 um of its edge. A net of 20 um or more
therefore takes a channel with a Metal4 track clear of the plate and that
margin where its terminals reach one (the clock pair of fd_ecl_div2 runs in
the lowest channel), and a Metal4 track under the plate or its margin is
taken only when no other track fits by any rule. Metal2 tracks under the
plate are taken as before.

The collector and base bars and the emitter strip of an npn13G2 run its
whole length, so each terminal is taken at the end of the device that faces
the middle of its net's other devices. In the second and fourth rows the base
column of a device of Nx 3 or more steps in by one emitter pitch, so that it
never shares a column with the base of the device below. At Nx 2 that step
would put the base on the collector column of the other end, so it is not
taken. Every net but VCC, VCCF, VEE and VB takes one track
in the channel that its terminals reach with the least stub length. A
resistor's upper head only rises and its lower head only drops. Where a stub
rising from below and a stub dropping from above share a column, the lower
net lies at least two pitches under the upper one, and the tracks are chosen
in that order. Nets at least 20 um long choose first and take Metal4, each
with no other net within three pitches of it along its length where the
channel allows. A net whose complement already has a track takes the free
track farthest from it, and the others take the height with the least stub
length, on Metal4 out from under the straps where they can. In a slice
with the filter, a net of 20 um or more that finds no track with no other
net within three pitches takes, on either layer, the track with the least
length of other nets beside it within three pitches, each length divided by
its distance in pitches, so that it does not stand between two long nets
when a track beside a short one is free. The two nets
of a pair on a slice edge take the same span, because both leave at one edge
and so cannot be mirror images. A port's track is joined to its pin stub by
a Metal3 column near the edge. The layout writer checks every Metal2, Metal3,
Metal4 and Metal5 shape of one net against those of every other net for the
kit's 0.21 um space, and refuses a layout that fails.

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
resistors from VCCF. The followers QF1 and QF2 drive Q and QN at level A and feed
the bases of the hold pair, which closes the regenerative loop. The latch is
transparent while CK is above CKN and holds otherwise. Each follower sinks
through RF into the sink QSF, whose emitter resistor is REF. The level-B stages
QG1 and QG2 take Q and QN and drive QB and QBN. Each has its collector resistor
RC from VCCF and sinks through RG into the sink QSG, whose emitter resistor is
REG. RFIL and CFIL form the supply filter.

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
     - 0.15 mA
   * - swing
     - 0.25 V
   * - resistor
     - rppd
   * - filter_drop
     - 50 mV
   * - nx
     - data 6, hold 6, clock 3, tail 3, follower 6, sink 2

The loads are swing / (2 tail_current) and RT is EMITTER_DROP / tail_current.
The sink emitter resistors REF and REG are EMITTER_DROP over follower_current,
and RF, RC and RG are FOLLOWER_SINK_DROP, LEVEL_B_COLLECTOR_DROP and
LEVEL_B_SINK_DROP over follower_current. The loads are 1.0 um wide and the
other resistors but RFIL 0.5 um. At 50 mV the latch draws 0.895 mA through
its filter at tt, so RFIL is 55.9 ohm, 5.90 um wide and 1.00 um long, and
CFIL is 83.52 um by 19.0 um, 2.39 pF with the kit's typical 1.5 fF/um2 and
0.04 fF/um of edge.

The sizes come from the speed study of fd_ecl_div2 (Speed study, "Chosen
point"): among the sizes whose worst transient VCE stays at or under 1.6 V at
every signed point and whose divider keeps 80 % of its swing at ss, the highest
ss toggle rate per milliwatt whose layout also passes the width and wiring
limits of the placement. The sinks scale with the follower current, Nx 2 at
0.15 mA, so that their current density stays near the tail's. The off level-1
device reads 1.533 V in the headroom plan at ss, 27 C and VCC 3.465 V, and the
overshoot table adds 55.2 mV at a swing of 0.25 V and pairs of Nx 6, 1.588 V
in all. No size of the study that keeps its swing at ss divides at 10 GHz at
ss on the schematic.

RF is 6.67 kOhm at 0.15 mA, longer than the third row holds
(template.TALL_ROW_RESISTOR, 7.5 um of body), so each RF is drawn as one rppd
bent into three legs of 3.8 um (b = 2). A resistor is bent with the fewest
even b whose body fits the row. An even b keeps Q at the upper head and KF1 at
the lower one, as on a straight resistor, so the stub from the sink in the
first row to KF1 never crosses the third row. The legs stand 0.18 um apart
(ps), the model's default, which the kit's symbol does not override. Below
0.4 um the PCell moves each head out past its leg and shortens the legs, so
the body of RF stands 4.74 um high and 1.86 um wide. At 0.4 um or more the
PCell draws a broken device for an even b. LVS compares a bent resistor's
length within 1 %, while a chain of resistors in series is compared only as
a sum, where one part 2 % short of three passes. An npn13G2 of more than Nx 10
is drawn as equal devices in parallel (NAME and NAME_2).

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
125 C, 3.465 V). The same runs on the diode-connected reference, with 14 loads
on VB, gave -12.4 % to +12.3 % over both corners, both supply ends, 27 C and
125 C.

The base currents of the tails and sinks on VB load the reference. The key
vb_loads states their load in tails of the latch's size, which is 12 for
fd_ecl_chain4: its four latches hold four tails and twelve sinks (four in
each slave, two in each master, which has no level-B stage), and fd_ef_shift
two sinks. A sink carries 0.15 mA against the tail's 0.25 mA, so it draws 0.6
of a tail's base current, and 4 + 14 x 0.6 = 12.4 rounds to 12. The generator centres RREF so that the middle of the tail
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
     - 12
   * - nx.reference
     - 3

RE has the width and length of RT. RREF is 0.5 um wide, and its length follows
from the centring.

fd_ef_shift
-----------

fd_ef_shift moves a pair from level A to level B. It takes A and AN from the
left signal track and drives B and BN on the right clock track through two
level-B stages (QG1 and QG2 with RC, RG, QSG and REG as in fd_ecl_latch) and
has a supply filter of its own. The modulus pair passes through.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - track or rail
     - level
   * - A, AN
     - input
     - signal, left edge
     - A
   * - B, BN
     - output
     - clock, right edge
     - B
   * - MP, MN
     - inout
     - modulus, passed through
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
   * - follower_current
     - 0.15 mA
   * - resistor
     - rppd
   * - filter_drop
     - 50 mV
   * - nx
     - follower 10, sink 2

RG of fd_ef_shift is 3.33 kOhm, longer than the second row holds
(template.ROW_RESISTOR, 6.0 um of body), so each RG is bent into three legs
of 1.61 um, as RF in fd_ecl_latch. The shifter draws 0.317 mA through its
filter at tt, so RFIL is 157.7 ohm, 2.09 um wide and 1.005 um long, and CFIL is
48.96 um by 19.0 um (1.40 pF).

fd_ecl_div2
-----------

fd_ecl_div2 holds two copies of the latch circuit in one slice, the master
(device names prefixed M) and the slave (prefixed S). The master's D is the
slave's QN and the slave's D is the master's Q. The slave is clocked by the
crossed clock. The feedback and the clock crossover therefore stay inside the
slice. The slave's outputs are the cell's outputs, and QB and QBN carry the
divided output to the next slice's clock pair. The master has no level-B
stage, because its QB and QBN would drive nothing.

The count holds for inputs with fast edges, as in the count rows (20 ps
edges). A slow input, such as a sine of a few hundred megahertz or a clock
with 1 ns edges, is miscounted, because with the clock near balance both
latches are partly transparent and the loop oscillates.

At every slave transition the slave's level-B followers charge the next
divider's clock pair, and a master transition charges nothing like it. The
two followers therefore share one collector node, SKC, behind SRC1 and SRC2
in parallel, and the reservoir SCKC (cap_cmim) holds SKC to VEE. The
followers draw the charge of each transition from SCKC, and VCCF refills it
with a time constant of 0.6 ns, several half periods of the 2 GHz ripple
clock and under a third of the ripple runs' 2 ns of settling, so that both
half periods draw the same charge from VCC. SCKC is as wide as that time
constant asks with the two collector resistors in parallel (1333 ohm at tt),
on the layout grid: 15.695 um by 19.0 um, 0.450 pF. The DC levels of the
level-B stages are those of separate collectors, because the two followers
draw equal currents. fd_ecl_latch and fd_ef_shift keep a collector node for
each follower.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - track or rail
     - level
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

The parameter set has the keys and committed values of fd_ecl_latch, and each
copy is sized as that latch. The two copies share the slice's one supply
filter. The divider draws 1.473 mA through it at tt, so RFIL is 33.9 ohm,
9.72 um wide and 1.00 um long, and CFIL is 134.665 um by 19.0 um (3.85 pF),
the band less SCKC and the 1.8 um between them.

fd_ecl_chain4
-------------

fd_ecl_chain4 is an array. Its parameter set lists the slices (key slices),
which are abutted left to right: fd_bias_mirror, fd_ef_shift, fd_ecl_div2 and
fd_ecl_div2. The input enters at level A on SP and SN, fd_ef_shift moves it to
level B, and each divider halves it, so Q, QN, QB and QBN run at a quarter of
the input frequency. The count holds for inputs with fast edges, as in the
count rows (20 ps edges). A slow input, such as a sine of a few hundred
megahertz or a clock with 1 ns edges, is miscounted, because with the clock
near balance both latches are partly transparent and the loop oscillates.

The build walks every junction of the row
(``flint_divider/topology/array.py``) and refuses an input with no driver, two
drivers on one track, a level that differs between driver and receiver, and an
input or output on the wrong edge. The same walk gives the array's ports.
Every level of a junction hangs from the VCCF of its own slice, so the walk's
levels agree only where every filtered slice drops the same across its
filter. A parameter set whose slices state different filter_drop values is
refused, and the build also refuses an array whose filtered slices drop more
than 5 mV apart at tt, each drop taken as the slice's current in the level
plan times its drawn RFIL (``flint_divider/topology/supply_filter.py``,
drop_problems). In fd_ecl_chain4 fd_ef_shift and both dividers drop 50 mV
within 1 mV.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - track or rail
     - level
   * - SP, SN
     - input
     - signal, left edge
     - A
   * - CP, CN
     - inout
     - clock, left edge, passed through fd_bias_mirror only
     -
   * - MP, MN
     - inout
     - modulus, left edge, passed through fd_bias_mirror and fd_ef_shift
     -
   * - Q, QN
     - output
     - signal, right edge
     - A
   * - QB, QBN
     - output
     - clock, right edge
     - B
   * - VB
     - output
     - VB rail, driven by fd_bias_mirror
     - VB
   * - VCC
     - inout
     - VCC rail
     - supply
   * - VEE
     - inout
     - VEE rail
     - supply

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

Sign-off is ``signoff run signoff/ecl.toml``. Its checks are listed below.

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
     - fd_ecl_latch, fd_ef_shift, fd_ecl_div2 and fd_ecl_chain4 against their
       Verilog models, with levels written in the corner parameters vdd and
       vbe and VB fed from fd_bias_mirror
   * - spec
     - the specification rows of the locked limits file, over its corners
   * - rebuilt
     - that the committed schematic, symbol, netlist, layout script, LEF,
       Verilog and Headroom document equal a fresh build
   * - lock
     - that the limits files equal the locked copies and are included
   * - faults
     - that each planted fault, applied to a copy of the tree and built there
       with ``make build``, fails the check named for it

fd_bias_mirror holds no logic, so the bias bench stands in for the logic check
on it.

Benches
-------

The benches run on the extracted netlists and print the figures that the
specification rows judge. Where VB is fed from fd_bias_mirror, the netlist
holds that cell as well.

.. list-table::
   :header-rows: 1

   * - bench
     - script
     - testbench
     - figures
   * - bias
     - ``benches/bias.py``
     - fd_bias_mirror with VB loaded by vb_loads tails of the latch's size,
       operating point
     - itail_ua, itail_err_pct, vb_v
   * - vce_bias, vce_latch, vce_shift, vce_div2, vce_chain4
     - ``benches/vce.py``
     - each cell driven through replica stages of its own parameter set, with
       the clock or input stepped from 10 GHz to 2 GHz, or fd_bias_mirror
       under a supply ramp (see "VCE")
     - vce_max_v, vce_device_count, data_high_v, q_high_v, level_error_v
   * - latch
     - ``benches/latch.py``
     - fd_ecl_latch with VB fed from fd_bias_mirror, transient through a
       transparent and a hold phase
     - swing_v, swing_err_pct, delay_ps
   * - shift
     - ``benches/shift.py``
     - fd_ef_shift with VB fed from fd_bias_mirror, A stepped low and high
       again at the level-A drive levels, modulus pair held at level B
     - level_b_v, level_b_low_v, delay_ps
   * - div2, chain4
     - ``benches/divider.py``
     - fd_ecl_div2 or fd_ecl_chain4, divide ratio at 1 and 10 GHz with the
       outputs open, and for fd_ecl_div2 the supply ripple with QB and QBN
       clocking a further fd_ecl_div2
     - ratio_1g, ratio_10g, swing_10g_pct, ripple_pct, imbalance_pct,
       ripple_square_pct, imbalance_square_pct

``signoff/ecl.toml`` adds two rows of the project to the locked ones.
bias_current_range and latch_swing_range apply the limits of bias_current and
latch_swing at VCC = 3.135 V and 3.465 V and at 27 C and 125 C, in both
corners.

VCE
---

The vce bench measures every npn13G2 of the extracted netlist, including those
inside subcircuits, and fails when any npn13G2 gets no figure. vce_max_v is
the largest collector-emitter voltage of any of them from 0.2 ns to the end of
one transient per signed point, taken with a largest step of 2 ps.

Every input pair is driven the way a neighbouring slice drives it, so that its
levels follow the models and the temperature. A replica current switch, made
of the cell's own load resistors, a pair at the data Nx and a tail at the tail
Nx with its emitter resistor, is switched by ideal sources 0.4 V apart with
20 ps edges. The cell's own level-A followers take the replica's collectors to
level A, and for a clock input the cell's own level-B stages follow them. The
replica is fed from an fd_bias_mirror of its own, so the cell under test keeps
its VB load. The replica of fd_ef_shift takes its switch from the parameter
set of fd_ecl_latch, because the shifter has none. The replica of
fd_ecl_chain4 is built from the parameter set of its last slice,
fd_ecl_div2, whose outputs are the array's Q. Pass-through pairs reach no
device and are held at a fixed level.

.. list-table::
   :header-rows: 1

   * - cell
     - stimulus
   * - fd_ecl_latch
     - Clock at 10, 8, 6, 5, 4, 3 and 2 GHz, eight cycles at each rate. The
       data toggles once per cycle, and its edge moves an eighth of the period
       earlier each cycle, so that four edges at each rate fall in the
       transparent phase and four in the hold phase.
   * - fd_ecl_div2
     - clock stepped as for fd_ecl_latch
   * - fd_ef_shift
     - input stepped as the clock of fd_ecl_latch
   * - fd_ecl_chain4
     - 20 input cycles at 10 GHz, then four at 2 GHz, a 2 ns hold, one more
       input cycle at 2 GHz and a second 2 ns hold
   * - fd_bias_mirror
     - supply ramp from 0 to VCC in 0.1 ns, VB loaded by vb_loads tails

The rates fall from 10 GHz to 2 GHz, so that a divider that misses edges at
the high rates ends in a resolved state. At 125 C the 10 GHz burst leaves the
dividers of fd_ecl_chain4 near their metastable point, and the four slow
cycles resolve them.

Every run except that of fd_bias_mirror ends with its clock, data or input
held high for 2 ns. The hold was 1.2 ns until the speed study's sizes, whose
0.15 mA followers left the extracted fd_ecl_chain4 at ss, 125 C and 3.135 V
still moving by 2.3 mV in the level window. With 2 ns it settles, and every
vce row gave the same figures as with 1.2 ns (``signoff sim`` of each vce
bench). The high levels of the data pair and of the cell's own
output pair are their averages over the last 0.3 ns, where no edge is left to
overshoot, and a level that moves by more than 2 mV there fails the bench. The
bench prints the data pair's high level as data_high_v, the output pair's as
q_high_v and their difference as level_error_v, and it fails when the
difference exceeds 10 mV. The data pair is D and DN in fd_ecl_latch and SP and
SN in fd_ecl_chain4. The burst leaves the last divider of fd_ecl_chain4 in
either phase of its clock, and its slave's Q high is 6 to 7 mV lower while it
holds, because Q then carries the base current of the conducting hold device.
The extra input cycle flips that phase, the levels are read at the end of
both holds, and the window in which the last slave is transparent (X3_QB under
X3_QBN) is judged, because neither the replica's output nor the Q of
fd_ecl_latch at the end of its run carries a hold pair. The bench prints the
Q high of the other window as q_high_holding_v. A run in which the slave is
transparent in both windows or in neither fails. In fd_ecl_div2 the master's data pair is fed from Q and
QN, so the slave's data pair, fed from the master's outputs MQ and MQN, is
compared with Q. ``signoff sim signoff/ecl.toml vce_div2 -j 6`` gave a level
error of at most 4.6 mV (ss, 125 C, 3.135 V) over the eight signed points,
with the same vce figures as before. fd_ef_shift and fd_bias_mirror have no
data pair.

The 2 ps step was checked on the decks that ``signoff sim`` wrote for
fd_ecl_latch and fd_ecl_chain4 at ss, 3.465 V and 27 C, run again with ngspice
at 1 ps and 4 ps. fd_ecl_latch gave 1.56259 V at 1 ps, 1.56256 V at 2 ps and
1.56232 V at 4 ps, and fd_ecl_chain4 gave 1.58387 V, 1.58386 V and 1.58375 V.

Start states
------------

A divider near its limit can divide from one start state and not from
another, and each latch of the loop can power up at 0 or at 1. Every count
and ripple run of a divider is therefore made from each of four start states,
which an ``.ic`` line sets. A latch in state 0 has its true output at
vdd - vbe - 0.125 (half the swing low) and its complement at vdd - vbe, and a
latch in state 1 the reverse. The states are m0s0, m0s1, m1s0 and m1s1, with
the master (m) and the slave (s) at 0 or 1. The master's outputs are nets
inside the cell (v(xdut.mq)). In the extracted fd_ecl_chain4 they carry the
flat names of the instance (x3_mq), and in its schematic netlist they are
reached through the instance (x3.mq).

The slave follows the master while the clock is low, and the master follows
the slave's complement while it is high. The input therefore starts low in
m0s0 and m1s1 and high in m0s1 and m1s0, and the sine of the ripple run starts
at its low or high peak, so that no latch starts against its own input. An
``.ic`` that holds a transparent latch against its input heats one side of it
in the operating point. A run of fd_ecl_div2 at tt and 1 GHz from m0s1 with
the input starting low showed its output's offset drifting back over about
20 ns (the thermal time constant of an npn13G2 is near 5 ns). The second
divider of fd_ecl_chain4 is clocked by the first one's slave, so its holding
latch takes the start state and its transparent latch follows its input.
From m0s0, m0s1, m1s0 and m1s1 its master and slave start at 00, 01, 11 and
01, and each of its latches starts at 0 in one run and at 1 in another.

A rate counts only when the divider divides by exactly its ratio from every
start state and each of those runs keeps an output swing of at least half of
its swing at 1 GHz, at the same corner and on the same netlist, because a
smaller output cannot clock the next stage. Exactly one half passes. The
output swing of a run is the smallest peak-to-peak of QB - QBN between two
adjacent half cycles of its count window, so that a slow drift of the offset
does not read as lost swing, and the swing at 1 GHz is the largest over the
four start states. The count rows of the div2 and chain4 benches and the
maximum toggle rate of the characterisation follow this rule.

The ripple and imbalance figures of the div2 bench and of the
characterisation are each the largest over the four start states, taken
figure by figure. itotal_ma is the mean of the four runs.

Divide ratio
------------

The input is a square wave with 20 ps edges between the level-B drive levels
for fd_ecl_div2 and the level-A drive levels for fd_ecl_chain4. Crossings of
the differential input and output are counted with 30 mV of hysteresis. The
ratio is counted as input crossings per output crossing over whole output
periods, so that an output whose duty cycle is not 50 % reads true. It is
also taken as the mean output period over the mean input period, and the two
must agree within 1 %.

.. list-table::
   :header-rows: 1

   * - run
     - input
     - settling
     - measured
     - largest step
   * - 1g
     - 1 GHz
     - 3 ns
     - 20 input periods
     - 2 ps
   * - 10g
     - 10 GHz
     - 2 ns
     - 40 input periods
     - 1 ps

Each run prints the ratio, the period ratio and the output swing of every
start state (ratio_10g_m0s1, ratio_period_10g_m0s1, swing_10g_m0s1). The 1g
runs give the reference swing (swing_reference_v). A rate that counts prints
ratio_1g or ratio_10g with the smallest swing over the start states
(swing_10g_v) and its share of the reference (swing_10g_pct). A rate that
does not count prints no ratio, so only its count row fails, and the bench
names the start states that failed and why on stderr. The runs of a rate stop
at the first start state that fails. A run whose output gives fewer than
three crossings in the window prints output_crossings_10g_m0s1 in place of
its ratio. A run whose edge count and period disagree by more than 1 %, an
output that skips or doubles edges, prints both (ratio_10g_m0s1 and
ratio_period_10g_m0s1) and gives its rate no ratio.

Supply ripple
-------------

fd_ecl_div2 is clocked with a 2 GHz sine of 0.15 V amplitude on each side,
centred between the level-B drive levels. QB and QBN drive the clock pair of a
further fd_ecl_div2, as the first divider of fd_ecl_chain4 drives the second.
The further divider has its own fd_bias_mirror and its own supply, and it
starts in the state that the slave clocks into it, as the second divider of
fd_ecl_chain4 does in the count runs. fd_bias_mirror of the divider under test
also runs from a supply of its own, so that I(VCC) is the divider's alone.
After 2 ns of settling, 16
clock periods are measured from the first clock crossing, with a largest step
of 0.5 ps. A clock half period more than 5 % from the mean fails the bench.

ripple_pct is the peak-to-peak of I(VCC) over its mean. imbalance_pct is the
peak-to-peak of I(VCC) averaged over each half clock period, over the mean.
The averages are taken twice, with the windows starting at the clock crossings
and a quarter period later, and the larger spread is reported. A window that
starts at a crossing splits each clock-edge pulse in half, so unequal pulses
would cancel. ``tests/test_measure.py`` holds unequal pulses centred on the
crossings, which only the shifted windows see, and unequal pulses between
them, which only the aligned windows see. The bench also prints both spreads
(imbalance_aligned_pct and imbalance_shifted_pct). The rz bench must take its
imbalance the same way.

The same run with a square clock of 25 ps edges prints ripple_square_pct and
imbalance_square_pct, which no row judges.

Both runs are made from each start state, and each prints its own
ripple_pct_m0s1 and imbalance_pct_m0s1 (ripple_square_pct_m0s1 and
imbalance_square_pct_m0s1) beside the largest.

The 0.5 ps step was checked on one extracted netlist of fd_ecl_div2 at tt, from
an early single-row layout of the same topology. ``benches/divider.py
fd_ecl_div2 --ripple-only --ripple-step 0.25e-12``, run on a copy of signoff's
tt files, gave ripple_pct 14.6000 % against 14.6012 % at 0.5 ps.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - must fail
   * - cut_follower_feedback
     - The base of QH1 is tied to its own emitter in every latch, so the
       divider holds no state.
     - spec:div2_count_1g
   * - resistor_past_lvs
     - The layout writer draws RL1 of fd_ecl_latch at the first 5 nm grid
       point past 1 % longer than the schematic, in the device list that it
       reads, so contacts and routes follow the longer body.
     - lvs:fd_ecl_latch

On the schematic, the divider with cut_follower_feedback stopped dividing at
every frequency. resistor_past_lvs was run once on a faulted copy of the tree
(the patch applied, ``make build``, then ``signoff run signoff/ecl.toml --only
drc,lvs,spec -v``). LVS failed with ``XRL1 is rppd W=1 L=1.675 in the schematic
and W=1 L=1.695 in the layout``, DRC passed for all five cells, and spec
reported the same rows as the clean tree.

Results
-------

The last whole run (``signoff run signoff/ecl.toml -v`` on commit ad0dc7d, the
sizes of the speed study, eight cores shared with an abutment DRC, 4.4
minutes, 3.0 of them in spec) passed lock, original, lef, rebuilt (43 items),
pex, lvs, drc, logic (30 items) and faults (2 of 2), and left spec open on
rows of signoff/pending. Its rows for the built cells are listed below, with
the worst value over the corners and points that each row runs, and for the
vce rows the device that reached it. The last whole run of the four-row
layout at the sizes before the speed study (commit ed29597) gave the figures
in the fourth column where they differ.

.. list-table::
   :header-rows: 1

   * - row
     - result
     - figure
     - before the speed study
   * - vce_latch
     - pass
     - 1.5763 V at ss, 3.465 V, 27 C (QD1)
     - 1.5963 V (QD1)
   * - vce_div2
     - pass
     - 1.5672 V at ss, 3.465 V, 27 C (QD2 of the slave)
     - 1.5798 V (QD2 of the slave)
   * - vce_chain4
     - pass
     - 1.5677 V at ss, 3.465 V, 27 C (QD1 of the first divider's master)
     - 1.5853 V, no figure at 125 C and 3.135 V at either corner
   * - vce_shift
     - pass
     - 1.3746 V at ss, 3.465 V, 125 C (QSG2)
     - 1.3284 V
   * - vce_bias
     - pass
     - 0.7938 V at ss, 3.465 V, 27 C (QR)
     - 0.7825 V
   * - bias_current, bias_current_range
     - pass
     - -12.37 % at ss, 27 C, 3.135 V (bias_current_range)
     - -12.64 % at ss
   * - latch_swing, latch_swing_range
     - pass
     - 11.4 % at tt, 27 C, 3.465 V (latch_swing_range)
     - 13.5 %
   * - div2_count_1g, chain4_count_1g
     - pass
     -
     -
   * - div2_ripple
     - pass
     - 10.96 % at ss, 10.23 % at tt
     - 5.69 % at tt and ss
   * - div2_imbalance
     - pass
     - 0.217 % at ss
     - 0.17 % at tt
   * - div2_count_10g
     - open
     - 2.71 at tt, no output at ss
     - 2 at tt, no output at ss
   * - chain4_count_10g
     - open
     - 6.25 at tt, no output at ss
     - 4 at tt, no output at ss
   * - div2_ripple_tight (stretch)
     - missed
     - 10.96 % at ss, 10.23 % at tt
     - 5.69 %, met
   * - vce_div2_cold (stretch)
     - missed
     - 1.7041 V at ss, -40 C (QD2 of the slave)
     - 1.7113 V
   * - bias_current_tight (stretch)
     - missed
     - -11.7 % at ss
     - -12.64 % at ss

The speed study's sizes draw 44 % less supply current for the same ripple
current (Speed study, "Extracted"), so the ripple as a share of the mean
nearly doubles, passes div2_ripple and misses the 10 % stretch row. The
worst transient VCE of fd_ecl_latch falls by 20 mV to 1.5763 V.

The 10 GHz counts no longer divide at tt either: from the bench's single
start state of that run the dividers toggled up to 9.50 GHz (fd_ecl_div2) and
8.75 GHz (fd_ecl_chain4) at tt and 5.75 GHz and 5.00 GHz at ss. No size of the
speed study that keeps the VCE gate and its swing at ss divided at 10 GHz at
ss on the schematic. vce_div2_cold lies below the signed temperature range,
where the headroom plan already puts the off level-1 pair past 1.6 V
(Headroom, section "Below the signed range").

In the run of commit ad0dc7d vce_chain4 had no figure at ss, 125 C and
3.135 V, because its bench's level check found v(q) still moving by 2.3 mV in
its level window after the 1.2 ns hold. With the 2 ns hold of the vce bench
(section "VCE") ``signoff sim signoff/ecl.toml vce_chain4`` passes at all
eight points: 1.5677 V at worst, and a level error of at most 9.1 mV (ss,
125 C, 3.135 V) against the 10 mV bound. The row has left
``signoff/pending``. Before the speed study the check failed at 125 C and
3.135 V at both corners, with the data pair's high base 13.1 mV (tt) and
16.0 mV (ss) above the array's own Q high.

With the bent resistors the burst ended the last divider in its other phase,
and the level check failed again at 125 C and 3.135 V (14.0 mV at tt), because
it compared the replica with the holding slave's Q. With the level read in
both phases, ``signoff sim signoff/ecl.toml vce_chain4`` at commit e9ca253
plus this change passes at all eight points: 1.5702 V at worst, and a level
error of at most 9.1 mV (ss, 125 C, 3.135 V) against the transparent slave's
Q. Against the holding slave's Q (q_high_holding_v) the same points read 14.0
mV (tt) and 16.5 mV (ss).

With the start states and the swing rule (section "Start states"),
``signoff sim signoff/ecl.toml div2`` and ``signoff sim signoff/ecl.toml
chain4`` on the extracted netlists of the speed study's sizes gave the rows
below. The 10 GHz rows stop at m0s0, which already fails, and print no ratio,
so they stay open on ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss
   * - div2_count_1g
     - 2, smallest swing 99.98 % of the reference
     - 2, 99.98 %
   * - div2_count_10g
     - no ratio, m0s0 divides by 2.75
     - no ratio, m0s0 gives no output
   * - div2_ripple
     - 10.23 % (m0s1), 10.22 % at least
     - 10.96 % (m0s1), 10.95 % at least
   * - div2_imbalance
     - 0.153 % (m1s1), 0.130 % from m0s1
     - 0.245 % (m1s1), 0.221 % from m0s1
   * - chain4_count_1g
     - 4, 99.99 %
     - 4, 99.94 %
   * - chain4_count_10g
     - no ratio, m0s0 divides by 6.2
     - no ratio, m0s0 gives no output

Supply filter results
---------------------

The measured tables of commit 7462861 (``make char`` on eight cores) give the
filtered slices beside the tables of commit e9ca253, the same layout before
the filter was drawn. Each figure of fd_ecl_div2 and fd_ecl_chain4 follows the
rules of section "Start states".

.. list-table::
   :header-rows: 1

   * - figure
     - before, tt
     - before, ss
     - filtered, tt
     - filtered, ss
   * - fd_ecl_div2 ripple_pct
     - 10.20 %
     - 10.91 %
     - 2.09 %
     - 2.16 %
   * - fd_ecl_div2 ripple_ua
     - 151.4 uA
     - 138.4 uA
     - 31.0 uA
     - 27.3 uA
   * - fd_ecl_div2 imbalance_pct
     - 0.176 %
     - 0.283 %
     - 0.303 %
     - 0.372 %
   * - fd_ecl_div2 ripple_mim_low_pct (tt only)
     -
     -
     - 2.28 %
     -
   * - fd_ecl_div2 toggle_max_ghz
     - 9.25 GHz
     - 5.50 GHz
     - 9.25 GHz
     - 5.50 GHz
   * - fd_ecl_chain4 toggle_max_ghz
     - 8.75 GHz
     - 5.25 GHz
     - 8.50 GHz
     - 5.00 GHz

The filter met the div2_ripple_tight stretch row at both corners, and the
imbalance, then measured with QB and QBN open, stayed under its 0.5 % row,
although it rose. ``signoff run signoff/ecl.toml`` on commit 42de23f ended
SIGNOFF OPEN, with lock, lef, original, rebuilt (43), pex, lvs, drc, logic
(30) and faults (2 of 2) passed and spec open only on rows of signoff/pending.
Its vce rows gave 1.5753 V (vce_latch), 1.5680 V (vce_div2), 1.5676 V
(vce_chain4), 1.3142 V (vce_shift) and 0.7938 V (vce_bias), div2_ripple
2.1552 % and div2_imbalance 0.3724 % at ss, and vce_div2_cold, a stretch row,
1.7017 V at ss and -40 C. fd_ecl_div2 kept its toggle rates, and
fd_ecl_chain4 lost one search step at each corner. With the plate, the
largest signal net of fd_ecl_div2 was QN at 26.65 fF and that of
fd_ecl_chain4 the junction net X3_QBN at 29.37 fF, 0.63 fF under the 30 fF
limit. That margin came only after the VEE strap was narrowed to 6.5 um and
the router was made to score its neighbours (section "Slice template"),
because the clock pair that the plate pushed out of the middle channel ran
under the 18 um strap at first and reached 34.4 fF in the array. Section
"Reservoir results" gives the figures of the layout with the slave's
reservoir.

The filter's attenuation of the 4 GHz line of the pin current, twice the
2 GHz sine clock, was compared with a first-order low-pass of the drawn RFIL
(33.92 ohm at tt) and CFIL (4.350 pF from the kit's area and edge terms).
``python3 tools/filter_attenuation.py`` on the extracted fd_ecl_div2 of commit
7462861 at tt, start state m0s0, gave a line of 11.25 uA with CFIL and
51.93 uA on a copy without it, an attenuation of 0.2167 against 0.2604 for
the first-order low-pass, 16.8 % lower. This misses the 10 % bound of the
comparison and is a listed miss. The extracted wiring on VCCF (115.8 fF)
moves the first-order figure only to 0.254, and the cause of the rest has not
been found. The filtered divider attenuates more than its drawn R and C
predict, so the ripple rows are not overstated by it. On commit f0bd686, with
the slave's reservoir and QB and QBN clocking a further divider, the same
tool gave 12.07 uA with CFIL (3.850 pF) and 48.42 uA without it, 0.2493
against 0.2915, 14.5 % lower, so the miss stands.

The datasheet's wiring table gives each net with the plate only, so the
wiring table before and after the plate that the filter's issue asks for is
not built, and it is a listed miss. Before the filter, ``signoff extract`` of
commit 6c838c2 gave fd_ecl_div2 QN 22.48 fF and Q 19.69 fF, and an extraction
of commit 7bb8ce8 gave CKN 12.34 fF, against 26.65, 23.59 and 15.00 fF now.

Reservoir results
-----------------

The slave's reservoir (section "fd_ecl_div2") was measured on the div2 bench
with QB and QBN clocking a further fd_ecl_div2 (section "Supply ripple").
``signoff sim signoff/ecl.toml div2`` gave the loaded figures without the
reservoir on commit e9a6e0a and with it on commit 1763475. The toggle rates
without it are those of the committed tables of commit b87577a, and ``make
char`` on eight cores at commit 5342db4 gave those with it and the largest
nets. Every figure is the worst over the four start states.

.. list-table::
   :header-rows: 1

   * - figure
     - without, tt
     - without, ss
     - with, tt
     - with, ss
   * - fd_ecl_div2 imbalance_pct
     - 0.7245 %
     - 0.8851 %
     - 0.3267 %
     - 0.3589 %
   * - fd_ecl_div2 ripple_pct
     - 2.7568 %
     - 2.6560 %
     - 2.2696 %
     - 2.2666 %
   * - fd_ecl_div2 ripple_mim_low_pct (tt only)
     -
     -
     - 2.49 %
     -
   * - fd_ecl_div2 toggle_max_ghz
     - 9.25 GHz
     - 5.50 GHz
     - 9.25 GHz
     - 5.50 GHz
   * - fd_ecl_chain4 toggle_max_ghz
     - 8.50 GHz
     - 5.00 GHz
     - 9.00 GHz
     - 5.25 GHz
   * - fd_ecl_chain4 toggle_schematic_ghz
     - 10.75 GHz
     - 6.25 GHz
     - 11.25 GHz
     - 6.50 GHz

The schematic of fd_ecl_div2 keeps its toggle rates (11.25 and 6.50 GHz). In
fd_ecl_chain4 the extracted rate is 80 % of the schematic's at tt and 81 % at
ss, under the 85 % goal of the placement. SCKC takes 17.5 um of the MIM band, so CFIL falls from 4.35 pF to 3.85 pF.
With the reservoir the largest signal net of fd_ecl_div2 is QN at 28.51 fF, and
the junction net X3_QBN of fd_ecl_chain4 is 29.81 fF, 0.19 fF under the 30 fF
limit. Both couple to the Metal4 track of SKC, QN by 5.4 fF and QBN by
1.7 fF. The vce rows of ``signoff run signoff/ecl.toml`` at 1763475 gave
1.5753 V (vce_latch), 1.5683 V (vce_div2) and 1.5675 V (vce_chain4) at worst
over the signed points.

Characterisation
================

Every current-mode cell has a measured table (``cells/CELL/CELL.csv``) and a
datasheet (``cells/CELL/CELL.rst``). ``make char`` runs ``signoff extract
signoff/ecl.toml``, then ``flint-divider char``, which measures every cell on
build/extracted/CELL.spice at the tt and ss corners of the locked limits
file, and ``flint-divider datasheet``. The runs are spread over one worker per
core, each ngspice run has its own folder under build/char and one thread,
and every search has a fixed count of steps. A failed run, a missing measure,
a transient short of its stop time or a waveform line that cannot be read
fails the characterisation, and no table is written. Signoff's rebuilt check
compares the committed tables and datasheets with the ones that CI has just
made. ``taskset -c 0,1 make char`` on the four-row layout took 4.1 minutes
(extraction 8 s, char 229 s, datasheets 8 s), and ``make char`` on eight
cores at the speed study's sizes took 2.2 minutes (extraction 10 s, char
112 s, datasheets 8 s).

The start states make every rate that divides cost four runs. To stay within
the 10 minutes of the characterisation, a run counts 8 output cycles (4 for
fd_ecl_chain4) in place of 16 (8), the foot of the window counts 8 ns, a rate
stops at its first start state that fails, and the start state that failed
last is run first. On the shared eight-core machine ``taskset -c 0,1
flint-divider char --jobs 2`` then took 426 s (818 s of processor time), and
``flint-divider char --jobs 3`` took 295 s (857 s). The single-start run
before them took 594 s of processor time with ``--jobs 3``.

Before any run, ``flint-divider char`` reads the wiring of every signal net of
every cell that it characterises from build/extracted/CELL.spice. It fails
when a net carries more than 30 fF (WIRING_LIMIT in
flint_divider/characterise.py), and the message names every such net with its
cell and wiring, each cell's worst net first. The single-row layout before
this change failed the check, with nets of up to 161 fF in fd_ecl_div2. On
the four-row layout at the sizes before the speed study the largest nets
carried 20.6 fF in fd_ecl_div2 and 14.7 fF in fd_ecl_latch. At the speed
study's sizes they carry 27.8 fF (QN) in fd_ecl_div2, 19.8 fF in
fd_ecl_latch, 9.5 fF in fd_ef_shift and 3.7 fF in fd_bias_mirror, and the
largest of fd_ecl_chain4 is the QN of each divider, 27.8 fF. The sizes that the
speed study's rule picked first, followers of Nx 10, gave fd_ecl_div2 33.4 fF
on QN and were not committed (Speed study, "Chosen point").

Each slice's own VCCF, which the extraction of an array names after the
slice's instance (x3_vccf), is a supply and not a signal net. With the supply
filter drawn, ``signoff extract signoff/ecl.toml`` gave the largest nets 26.5
fF (QN) in fd_ecl_div2, 21.4 fF in fd_ecl_latch and 12.2 fF in fd_ef_shift,
against 22.5, 14.6 and 9.3 fF on the same slices drawn without the filter.
The clock pair of fd_ecl_div2 runs in the lowest channel. Under an 18 um VEE
strap it gained 4 to 7 fF, and in fd_ecl_chain4 the nets where a divider's
clock pair meets its driver carried up to 34.4 fF (x3_qbn), over the limit.
With the 6.5 um VEE strap, the narrow plate feet and the long nets of a
filtered slice kept from between two others, the same command gave 26.7 fF
(QN) in fd_ecl_div2 with 14.0 and 15.0 fF on CK and CKN, 21.4 fF in
fd_ecl_latch, 12.2 fF in fd_ef_shift, and at most 29.4 fF (x3_qbn) in
fd_ecl_chain4, with x3_qb 26.8 fF and x2_bn 26.8 fF.

Each divider's maximum toggle rate is also searched on its committed
schematic netlists, into build/char_schematic, and the table gives it as
toggle_schematic_ghz beside the extracted toggle_max_ghz. Only the search is
run there. Every transient runs with ngspice's KLU solver, which ran the
extracted count run of fd_ecl_chain4 at 5 GHz (tt) on the single-row layout in
8.3 s against 21.5 s with the default solver, on the same time points and
within 10 pV, and the tables were the same to the last digit. The goal of the
placement is an extracted toggle rate of at least 85 % of the schematic's
(TOGGLE_GOAL), which the datasheet states beside the ratio.

.. list-table::
   :header-rows: 1

   * - figure
     - run
   * - swing, tail current, delay, supply current
     - fd_ecl_latch and fd_ef_shift: six cycles of a 1 GHz clock (data
       changes in each hold phase) or input. fd_ecl_div2 and fd_ecl_chain4:
       the count run at 1 GHz from m0s0, the foot of the toggle-rate search.
       The swing is the settled level of the differential output in the
       200 ps before the input crossing that moves it, and the delay is the
       median from that input crossing to the output crossing. That crossing
       is the rising clock of fd_ecl_latch, the falling input of a divider
       and either edge of fd_ef_shift, and a delay within 10 % of the
       spacing of those edges fails the run, because the edge that moved the
       output could not be told. The tail current is V(NT) over the extracted tail
       emitter resistor at the corner.
   * - maximum toggle rate
     - the highest rate that counts by the rule of section "Start states",
       found by bisection from 1 GHz to 33 GHz in 7 steps (0.25 GHz). The
       input is a square wave with 20 ps edges (a quarter period above
       12.5 GHz). Each run counts 8 output cycles after 2 ns (4 for
       fd_ecl_chain4), or 8 ns at 1 GHz, and must give exactly the ratio by
       edge count with the period within 1 %. A rate stops at its first start
       state that fails, and the start state that failed last is run first at
       the next rate. Both ends of the window are run, and the search fails
       when the bottom does not divide or the top does. toggle_swing_v is the
       smallest output swing over the start states at the found rate and
       toggle_swing_pct its share of the swing at 1 GHz. The same search on
       the schematic netlists gives toggle_schematic_ghz and
       toggle_schematic_swing_v.
   * - ripple and imbalance
     - the sine run of the div2 bench (section "Supply ripple"), the
       largest over the start states.
   * - VB and reference current
     - the operating point of the bias bench, VB loaded by vb_loads tails.
   * - wiring
     - the capacitors that signoff's extraction writes into
       build/extracted/CELL.spice. Each capacitor counts on both of its nets,
       and the signal nets are those that reach a device, less VCC, VEE and
       VB. The datasheet lists the five largest, and for a divider
       ``flint-divider char`` writes them to cells/CELL/CELL_wiring.csv.

Second looks
------------

Each kind of measured figure was compared once with a hand calculation or a
second simulation.

.. list-table::
   :header-rows: 1

   * - figure
     - comparison
     - result
   * - swing
     - ``tests/test_characterise.py`` (test_swing_against_tail_current_times_load)
       on the committed tables of fd_ecl_latch and fd_ecl_div2. The swing must
       lie between the level that a hold pair fed from its own outputs keeps,
       x = I R tanh(x / 2 VT), less 10 %, and the full 2 I R plus 10 %, with I
       the measured tail current and R the load at the corner.
     - At the speed study's sizes fd_ecl_latch reads 0.2745 V at tt against
       2 I R = 0.2639 V. Before them it read 0.2796 V against 0.269 V, the
       load current 2 % above the tail current and the followers adding the
       rest. fd_ecl_div2 reads 0.2513 V at tt and 0.2049 V at ss from m0s0,
       below 2 I R (0.2633 V and 0.2478 V), because each latch of the loop is
       driven by the other's own swing. At ss that is 1.6 % under the band's
       lower end (0.2082 V): the output reaches the held level and then sags
       through the hold phase (0.2066 V against 0.2100 V before the speed
       study). The test holds that case as a listed miss.
   * - tail current
     - the same test file (test_tail_current_against_mirror_equation): the
       measured tail current of fd_bias_mirror against VB = VBE(I / Nx) +
       I (1 + 1 / beta) RT, solved with the VBE table at the measured VB.
     - within 2 % at tt and ss.
   * - delay
     - test_delay_against_ngspice_measure: the clocked fd_ecl_latch run on the
       schematic netlists, its median delay from the waveform against
       ngspice's own trig and targ measures on the same deck.
     - within 0.5 ps.
   * - wiring
     - test_wiring_table_against_a_hand_sum: the wiring table of a small
       netlist against the sum of the Cw capacitors on its net IN.
     - 13 fF, the sum of 2 fF, 10 fF and 1 fF, against 13.00 in the table.
   * - schematic toggle rate
     - ``flint-divider char fd_ecl_div2 --schematic``, the full measurement
       on the schematic netlists, against toggle_schematic_ghz of
       ``make char``, before the speed study. At its sizes,
       ``flint-divider char fd_ecl_div2 --schematic --confirm``: runs on the
       schematic netlists at toggle_schematic_ghz and one step above it.
     - 12.75 GHz at tt and 8.00 GHz at ss from both, before the speed study.
       At its sizes the schematic divides at 11.75 GHz at tt (12.00 GHz
       gives a ratio of 2.67) and at 7.00 GHz at ss (7.25 GHz gives no
       output), the rates of the speed study's table. By the rule of
       section "Start states" it counts up to 11.25 GHz at tt and 6.50 GHz
       at ss, because at 11.50 GHz and 6.75 GHz its swing (0.1275 V and
       0.1071 V) falls under half of that at 1 GHz (0.2694 V and 0.2252 V).
   * - maximum toggle rate
     - ``flint-divider char fd_ecl_div2 fd_ecl_chain4 --confirm``: the rule
       of section "Start states" at the committed rate and one step above
       it, each run with 16 output cycles (8 for fd_ecl_chain4) after 4 ns,
       against its own reference runs at 1 GHz.
     - see the table below.
   * - supply filter attenuation
     - ``python3 tools/filter_attenuation.py``: the 4 GHz line of I(VCC) of
       the extracted fd_ecl_div2 with and without CFIL, against a
       first-order low-pass of the drawn RFIL and CFIL.
     - 0.2167 against 0.2604, 16.8 % apart, past the 10 % bound: a listed
       miss (section "Supply filter results").

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - at the committed rate
     - one step above
   * - fd_ecl_div2
     - tt
     - 9.25 GHz, ratio 2 from every start state, swing 0.1479 V at least,
       55.7 % of 0.2657 V
     - 9.50 GHz, m0s0 ratio 2, swing 0.1305 V, 49.1 %
   * - fd_ecl_div2
     - ss
     - 5.50 GHz, ratio 2, 0.1275 V, 56.6 % of 0.2253 V
     - 5.75 GHz, m0s0 ratio 2, 0.0984 V, 43.7 %
   * - fd_ecl_chain4
     - tt
     - 8.75 GHz, ratio 4, 0.2378 V, 88.8 % of 0.2677 V
     - 9.00 GHz, m0s0 ratio 5
   * - fd_ecl_chain4
     - ss
     - 5.25 GHz, ratio 4, 0.1100 V, 52.9 % of 0.2079 V
     - 5.50 GHz, m0s0 gives no clean ratio

The table comes from the committed tables of the bent resistors with the
start states (commit e9ca253), before the supply filter, and the confirm run
was not made again on the filtered layout. Every committed rate counts in the longer runs and no rate one step
above does. fd_ecl_div2 is held by its swing at both corners, and at the
step above it still divides by 2 from m0s0. From one start state, before the
start states and the swing rule, the longer run of fd_ecl_chain4 at ss
divided at 5.25 GHz, one step above the 5.00 GHz that the search had found
(commit ad0dc7d). The output of fd_ecl_chain4 sags in each hold phase of its
second divider (0.168 V settled swing at ss against 0.205 V for
fd_ecl_div2). At 125 C the hold pair, driven by the latch's own outputs,
keeps only part of that swing.

Schematic bound
---------------

The schematic netlists carry no wiring, so their figures are an upper bound
on the drawn cells. The measured table of each divider gives its schematic
toggle rate beside the extracted one, and ``flint-divider char CELL
--schematic`` runs every other measurement on the committed xschem netlists,
into build/schematic. The table below sets the single-row layout (the
committed tables of commit 273aab8, made by ``make char``) beside the
four-row layout at the sizes before the speed study (the committed tables of
commit 8703686). The schematic delays come from ``flint-divider char
fd_ecl_div2 fd_ecl_latch --schematic`` on commit 273aab8, whose schematics
are those of commit 8703686. The speed study's sizes have their own table
(Speed study, "Extracted").

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - schematic
     - single row
     - four rows
   * - fd_ecl_div2 maximum toggle rate (GHz)
     - tt
     - 12.75
     - 5.00
     - 10.75
   * - fd_ecl_div2 maximum toggle rate (GHz)
     - ss
     - 8.00
     - 3.50
     - 6.75
   * - fd_ecl_chain4 maximum toggle rate (GHz)
     - tt
     - 12.25
     - 4.50
     - 10.25
   * - fd_ecl_chain4 maximum toggle rate (GHz)
     - ss
     - 6.75
     - 1.75
     - 6.00
   * - fd_ecl_div2 delay (ps)
     - tt
     - 43.8
     - 121.7
     - 53.8
   * - fd_ecl_div2 delay (ps)
     - ss
     - 65.9
     - 161.7
     - 79.3
   * - fd_ecl_latch delay (ps)
     - tt
     - 38.5
     - 102.0
     - 46.6
   * - fd_ecl_latch delay (ps)
     - ss
     - 55.2
     - 134.9
     - 65.7
   * - fd_ecl_div2 imbalance (%)
     - tt
     - 0.017
     - 0.360
     - 0.169
   * - fd_ecl_div2 largest net wiring (fF)
     -
     -
     - 160.8 (QN)
     - 20.6 (Q)
   * - fd_ecl_div2 width (um)
     -
     -
     - 510.24
     - 154.56

At the speed study's sizes and with the start states (section "Start
states"), fd_ecl_div2 reaches 82.2 % of its schematic's toggle rate at tt
(9.25 of 11.25 GHz) and 84.6 % at ss (5.50 of 6.50 GHz), two search steps
short of the goal at tt and one at ss, and
test_extracted_divider_reaches_the_toggle_goal holds that miss. From the
bench's single start state it read 80.9 % (9.50 of 11.75 GHz) and 82.1 %
(5.75 of 7.00 GHz). Before the speed study the four-row fd_ecl_div2 reached
84.3 % of its schematic's toggle rate at tt and 84.4 % at ss, one search step
short of the placement's goal of 85 % at both corners (11.00 GHz at tt and
7.00 GHz at ss would meet it). The shortfall
stays on signoff/pending in the reason of div2_count_10g, and
test_extracted_divider_reaches_the_toggle_goal holds it as a listed miss. Runs
on copies of an earlier extracted netlist of the four-row layout (before
the wires went from 0.24 to 0.2 um and the edge pairs took equal spans, at
the same toggle rates), with the wiring capacitors of some nets scaled,
showed where the rest lies. One count run at the next step (11.00 GHz
at tt, 7.00 GHz at ss) divided at both corners with the collector nets
(XP/XN) at half their wiring, with the emitter nets (ED/EH) at half, or with
the level-A nets (Q, QN, MQ, MQN) at 70 %, and did not with the clock or the
level-B nets at half. A good part of the wiring of these nets lies in the
devices' own collector and base bars and emitter strips, which an Nx 6
npn13G2 brings with it. fd_ecl_chain4 reaches 81.4 % at tt (8.75 of
10.75 GHz) and 91.3 % at ss (5.25 of 5.75 GHz).
