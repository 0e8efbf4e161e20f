Speed study
===========

The toggle rate of fd_ecl_div2 is set by the collector node of each latch,
where the load resistor charges the data and hold pairs and the base of the
follower. Of the sizes studied, the Nx of the data and hold pairs moves it
most: at 0.15 mA of follower current, a swing of 0.2 V and followers of
Nx 10, pairs of Nx 2, 4 and 6 toggle at 21.00, 14.50 and 11.25 GHz at tt and
10.00, 7.25 and 5.75 GHz at ss. A larger follower adds its own load to that
node: beside the same pairs of Nx 4 or Nx 6, follower Nx 10 is slower than
follower Nx 6 at ss on every such pair of rows, and at tt on all but one. The
follower current trades speed at ss for power: 0.25 mA followers are 1.00 to
1.75 GHz faster at ss than 0.15 mA ones beside the same pairs and swing, for
41 % more supply current.

The supply current is set by the tail and follower currents through the
emitter resistors, not by any Nx. Every point at a tail current of 0.25 mA
draws 1.484 mA with 0.15 mA followers and 2.099 mA with 0.25 mA followers.
These figures are of fd_ecl_div2 without the master's level-B stage (see
"fd_ecl_div2" in the Specification).

VCE limits the sizes from below. The largest VCE of the static level plan is
that of the off data device QD1 in the transparent phase with Q low, at ss,
27 C and VCC 3.465 V. Its emitter sits one VBE of the on device below the data
base. A smaller pair, a larger tail current or a smaller follower raises a
VBE and with it the VCE of the off device. The generator refuses a set whose
static plan plus the switching overshoot of the committed table (below) for
its swing and pair Nx exceeds the 1.6 V limit, so the refusal and the gate are
one number. On every built point the worst transient VCE of the divider is
found at ss, 27 C and VCC 3.465 V, 9 to 27 mV above the largest VCE of the
static plan, and stays under 1.575 V. The overshoot of the table comes from
the latch's bench, whose data edges step through both clock phases, and is 34
to 58 mV at these points, so the refusal binds before the divider's transient
reaches 1.6 V.

Two built points fail the search at the bottom of its window, 1 GHz, at ss:
pairs of Nx 2 with followers of Nx 6 at 0.15 mA, and the tail of 0.5 mA with
pairs of Nx 6 and followers of Nx 10. Their ss toggle rates read "none" and
neither point is a candidate. Read from the waveforms of their 1 GHz runs,
both divide by 2 once they have locked: their outputs cross every 1 ns from
3.5 ns on, but cross twice more between 2.3 and 2.6 ns, inside the count,
which starts 2 ns after the first edge, so the search sees a wrong ratio. The
search's fixed settling time is too short for these two points at ss. Both
have a swing of 0.2 V and would fail the swing condition below as well. A run
of the study before the master lost its level-B stage also failed the search
at 1 GHz at ss for pairs of Nx 4 with followers of Nx 6 at 0.15 mA, which now
passes. The waveform of that run was not read.

A swing of 0.2 V does not hold at ss. The settled output swing of the divider
at ss (125 C, 3.135 V, at 1 GHz) is 0.119 to 0.132 V on every built point of
0.2 V, 60 to 66 % of the set's swing, against 0.205 to 0.209 V (82 to 83 %)
on every point of 0.25 V. A hold pair fed from its own outputs keeps a level x
with x = I R tanh(x / 2 VT), and at 125 C a swing of 0.2 V leaves it little
gain. The sizes first chosen by the rule below, without the swing condition,
were those of 0.2 V and pairs of Nx 2: built into the library, fd_ecl_div2
divided, but fd_ecl_chain4, whose second divider is clocked from the first
one's level-B outputs, did not divide at 1 GHz at ss on the schematic or on
the extracted layout (make char on that tree). The rule therefore also asks
that the settled swing at ss be at least 80 % of the set's swing, the swing
band of the headroom check.

These are schematic figures, without wiring. The extracted layout is slower
(see "Extracted" below).

Figures
-------

Each point is a parameter set of the committed fd_ecl_div2 with the sizes of
its row changed and every other key kept. The clock and tail devices take
Nx 3 at 0.25 mA of tail current and Nx 6 at 0.5 mA, and the sinks Nx 3 at
0.25 mA and Nx 2 at 0.15 mA of follower current, so that the current density
of each stays near that of the committed sizes. The set is drawn and
netlisted by xschem and checked by the headroom check of the generator. A
refused set is listed with its static plan and is not simulated. VB comes
from the committed fd_bias_mirror in every testbench.

.. list-table::
   :header-rows: 1

   * - column
     - source
   * - static (V)
     - largest VCE of any device in the static level plan, over the eight
       signed points
   * - VCE (V)
     - largest VCE of any device in ``benches/vce.py`` (the fd_ecl_div2
       stimulus on the variant's set), over the eight signed points
   * - worst at
     - signed point and device of that VCE
   * - tt, ss (GHz)
     - highest input rate at which the divider divides by two, by the
       bisection of the characteriser from 1 to 33 GHz in seven steps
       (0.25 GHz); "none" where it does not divide at 1 GHz
   * - ss swing (V)
     - settled differential swing of Q - QN (high less low) in the ss run at
       1 GHz, the foot of the window
   * - supply (mA)
     - mean I(VCC) of the divider alone over whole output cycles of the
       count run at 1 GHz, at tt (the bias mirror has its own supply)
   * - tt power (mW)
     - the supply current at 3.3 V
   * - ss GHz per mW
     - the ss toggle rate over the tt power

The eight signed points are those of the vce_div2 row in
``signoff/ecl.limits.toml``: the tt and ss corners, at 27 C and 125 C, and at
VCC 3.135 V and 3.465 V. The toggle rates are taken at the signed corners
themselves (tt at 3.3 V and 27 C, ss at 3.135 V and 125 C).

Results
-------

Device names are those of the schematic netlist (xmqd1 is QD1 of the master
latch, xsqh1 QH1 of the slave).

=========  =============  =========  =======  ===========  ==========  =======  ======================  ========  ========  ============  ===========  =============  =============
tail (mA)  follower (mA)  swing (V)  pair Nx  follower Nx  static (V)  VCE (V)  worst at                tt (GHz)  ss (GHz)  ss swing (V)  supply (mA)  tt power (mW)  ss GHz per mW
=========  =============  =========  =======  ===========  ==========  =======  ======================  ========  ========  ============  ===========  =============  =============
0.25       0.15           0.20       2        6            1.565       1.5744   ss 27 C 3.465 V, xmqd1  25.50     none      -             1.484        4.90           -
0.25       0.15           0.20       2        10           1.551       1.5600   ss 27 C 3.465 V, xmqd1  21.00     10.00     0.1192        1.484        4.90           2.0408
0.25       0.15           0.20       4        6            1.544       1.5574   ss 27 C 3.465 V, xsqh2  16.50     8.25      0.1323        1.484        4.90           1.6837
0.25       0.15           0.20       4        10           1.531       1.5435   ss 27 C 3.465 V, xsqh1  14.50     7.25      0.1313        1.484        4.90           1.4796
0.25       0.15           0.20       6        6            1.533       1.5510   ss 27 C 3.465 V, xmqh2  10.75     6.25      0.1320        1.484        4.90           1.2755
0.25       0.15           0.20       6        10           1.519       1.5325   ss 27 C 3.465 V, xsqh1  11.25     5.75      0.1323        1.484        4.90           1.1735
0.25       0.15           0.25       2        6            1.565       refused
0.25       0.15           0.25       2        10           1.551       refused
0.25       0.15           0.25       4        6            1.544       refused
0.25       0.15           0.25       4        10           1.531       1.5498   ss 27 C 3.465 V, xsqh2  13.75     8.25      0.2085        1.484        4.90           1.6837
0.25       0.15           0.25       6        6            1.533       1.5599   ss 27 C 3.465 V, xmqd2  11.75     7.00      0.2066        1.484        4.90           1.4286
0.25       0.15           0.25       6        10           1.519       1.5441   ss 27 C 3.465 V, xmqd2  10.50     5.75      0.2067        1.484        4.90           1.1735
0.25       0.25           0.20       2        6            1.579       refused
0.25       0.25           0.20       2        10           1.565       1.5736   ss 27 C 3.465 V, xsqh2  22.25     11.75     0.1278        2.099        6.93           1.6955
0.25       0.25           0.20       4        6            1.558       1.5691   ss 27 C 3.465 V, xsqh2  18.50     9.75      0.1193        2.099        6.93           1.4069
0.25       0.25           0.20       4        10           1.544       1.5542   ss 27 C 3.465 V, xsqh1  16.50     8.50      0.1302        2.099        6.93           1.2266
0.25       0.25           0.20       6        6            1.547       1.5614   ss 27 C 3.465 V, xsqh1  14.00     7.50      0.1292        2.099        6.93           1.0823
0.25       0.25           0.20       6        10           1.533       1.5475   ss 27 C 3.465 V, xsqh2  12.50     6.75      0.1295        2.099        6.93           0.9740
0.25       0.25           0.25       2        6            1.579       refused
0.25       0.25           0.25       2        10           1.565       refused
0.25       0.25           0.25       4        6            1.558       refused
0.25       0.25           0.25       4        10           1.544       refused
0.25       0.25           0.25       6        6            1.547       refused
0.25       0.25           0.25       6        10           1.533       1.5558   ss 27 C 3.465 V, xmqd2  11.75     6.75      0.2049        2.099        6.93           0.9740
0.50       0.25           0.20       4        6            1.579       refused
0.50       0.25           0.20       4        10           1.565       refused
0.50       0.25           0.20       6        6            1.567       refused
0.50       0.25           0.20       6        10           1.553       1.5634   ss 27 C 3.465 V, xsqh2  20.00     none      -             2.619        8.64           -
0.50       0.25           0.25       4        6            1.579       refused
0.50       0.25           0.25       4        10           1.565       refused
0.50       0.25           0.25       6        6            1.567       refused
0.50       0.25           0.25       6        10           1.553       refused
=========  =============  =========  =======  ===========  ==========  =======  ======================  ========  ========  ============  ===========  =============  =============

Every refused row was refused because the VCE of QD1 at ss, 27 C, VCC 3.465 V
(transparent, Q=0) and the overshoot of its swing and pair Nx exceed 1.6 V.
The committed sizes before this study (0.25 mA followers, a swing of 0.25 V,
pairs and followers of Nx 6) are the row that reads 1.547 V and refused: 60.9
mV of overshoot in the table of that time, and 55.2 mV in the present one,
put them past the limit.

Chosen point
------------

The chosen point has the highest ss toggle rate per milliwatt among the built
points whose worst transient VCE is 1.6 V or less at every signed point and
whose settled swing at ss is at least 80 % of the set's swing. Equal rates per
milliwatt go to the higher ss toggle rate and then to the smaller sizes. The
tool prints that point: 0.15 mA followers, a swing of 0.25 V, pairs of Nx 4
and followers of Nx 10, 8.25 GHz at ss for 4.90 mW (1.6837 GHz per mW).

Its layout does not pass the placement's gates. Built as fd_ecl_latch and
fd_ecl_div2 and extracted with ``signoff extract``, fd_ecl_div2 was 172.32 um
wide, over the 170 um of test_width_limit, and its QN carried 33.4 fF of
wiring, over the characteriser's 30 fF limit. The emitter strips and base bars
of the Nx 10 followers lie on Q and QN. The committed sizes are therefore the
next point by the same order that passes them, followers of Nx 6 beside pairs
of Nx 6:

.. list-table::
   :header-rows: 1

   * - key
     - value
   * - tail_current
     - 0.25 mA
   * - follower_current
     - 0.15 mA
   * - swing
     - 0.25 V
   * - nx (data, hold)
     - 6
   * - nx (follower)
     - 6
   * - nx (clock, tail)
     - 3
   * - nx (sink)
     - 2

On the schematic it toggles at 11.75 GHz at tt and 7.00 GHz at ss for
4.90 mW at tt (1.4286 GHz per mW at ss), against 12.75 GHz, 8.00 GHz and
8.82 mW (0.9070 GHz per mW) for the sizes committed before, and settles at
0.2066 V at ss. Its worst transient VCE is 1.5599 V (xmqd2 at ss, 27 C, VCC
3.465 V). Its static plan of 1.533 V and the table's 55.2 mV give 1.588 V,
12 mV under the limit. Built, fd_ecl_div2 is 157.44 um wide and its largest
net, QN, carries 27.8 fF. fd_ecl_latch, fd_ecl_div2 and fd_ef_shift take these
sizes, and fd_bias_mirror keeps its reference of Nx 3 (the tail's) and takes
vb_loads 12 (Specification, "fd_bias_mirror"). Against the sizes committed
before, the gain is in power, not in speed: the ss toggle rate on the
schematic is one step of the grid slower.

The fastest points at ss, 0.2 V with pairs of Nx 2 (10.00 GHz with 0.15 mA
followers, 11.75 GHz with 0.25 mA ones), settle at 60 and 64 % of their swing
at ss and are not candidates. No candidate reaches 10 GHz at ss on the
schematic, so the 10 GHz count rows cannot pass at ss on the extracted layout
of these sizes.

Extracted
---------

The committed fd_ecl_div2 of these sizes, measured on its extracted layout by
``make char`` on the tree of the commit that added this study, beside the
sizes committed before (the tables of commit 8703686). The ss toggle rate per
milliwatt is the extracted ss toggle rate over the tt power.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - before
     - now
   * - toggle rate, extracted (GHz)
     - tt
     - 10.75
     - 9.50
   * - toggle rate, extracted (GHz)
     - ss
     - 6.75
     - 5.75
   * - toggle rate, schematic (GHz)
     - tt
     - 12.75
     - 11.75
   * - toggle rate, schematic (GHz)
     - ss
     - 8.00
     - 7.00
   * - power (mW)
     - tt
     - 8.82
     - 4.90
   * - ss toggle rate per mW, extracted (GHz per mW)
     -
     - 0.765
     - 1.173
   * - ripple (uA peak to peak)
     - tt
     - 152.2
     - 151.8
   * - ripple (uA peak to peak)
     - ss
     - 129.4
     - 139.1
   * - ripple (% of mean)
     - tt
     - 5.69
     - 10.23
   * - ripple (% of mean)
     - ss
     - 5.69
     - 10.96
   * - width (um)
     -
     - 154.56
     - 157.44
   * - largest net wiring (fF)
     -
     - 20.6 (Q)
     - 27.8 (QN)

The new sizes keep the ripple current and draw 44 % less supply current, so
the ripple as a share of the mean nearly doubles and the div2_ripple_tight
stretch row (10 %) is missed at both corners, while the div2_ripple row (20 %)
passes. The extracted layout reaches 81 % of the schematic's toggle rate at
tt and 82 % at ss. fd_ecl_div2 no longer divides at 10 GHz at tt, and the
10 GHz count rows stay on signoff/pending.

Second look
-----------

The toggle rates of the committed point were confirmed once by direct
transients: ``flint-divider char fd_ecl_div2 --schematic --confirm`` runs the
committed schematic netlists at toggle_schematic_ghz and one search step
above, with 32 output cycles after 4 ns. It divides by 2 at 11.75 GHz at tt
and at 7.00 GHz at ss, and gives a ratio of 2.67 at 12.00 GHz (tt) and no
output at 7.25 GHz (ss), as the study's bisection found.

Run
---

The table was made by ``python3 tools/speed_study.py --jobs 4`` on the tree
of the commit that added it, with PDK_ROOT=/opt/pdk and four ngspice runs at a
time, one thread each, on a machine shared with a signoff run. The run took
952 s. Each ngspice run has its own folder
under build/speed_study. The tool fails when any run fails or a built point
lacks a figure. A point that does not divide at the bottom of the window is
listed and is not a candidate. ``tests/test_speed_study.py`` covers its
choice of the point without simulating.

Overshoot table
---------------

``flint_divider/data/overshoot.csv`` holds the switching overshoot of the
level-1 pairs: the worst transient VCE of the schematic vce bench at ss, 27 C
and VCC 3.465 V less the largest VCE of the static plan, over swing 0.20,
0.25 and 0.30 V and pair Nx 2, 4, 6, 8 and 10, for fd_ecl_latch and
fd_ecl_div2, the larger of the two at each point (the latch at every point).
Every other key is that of the committed set, so the table was made again
each time the committed followers or sinks changed. ``python3
tools/overshoot_table.py --jobs 3`` made the committed table in 171 s on the
tree of the commit that added this study, with the committed sizes.
``flint_divider/overshoot.py`` reads it, and a set between grid points takes
the larger neighbour. The headroom module refuses a set whose static plan plus
this overshoot exceeds 1.6 V, and a set outside the grid.

=========  =====  =====  =====  =====  =====
swing (V)  Nx 2   Nx 4   Nx 6   Nx 8   Nx 10
=========  =====  =====  =====  =====  =====
0.20       33.9   38.8   39.1   38.6   38.2
0.25       54.6   57.9   55.2   56.1   48.8
0.30       72.6   76.0   72.1   71.6   65.0
=========  =====  =====  =====  =====  =====

The figures are in mV. The latch's bench steps its data edges through both
clock phases, and the self-clocked divider's overshoot was smaller at every
point, 9.3 to 49.7 mV. For the committed latch (swing 0.25 V, pairs Nx 6) the
bench reads 1.5882 V on the schematic, 1.5330 V of static plan and 55.2 mV of
overshoot.

The table was compared once with a hand estimate of the emitter-node dip at a
data crossing in the transparent phase, on its first version (commit 67a16fa,
committed sizes of that time, swing 0.25 V and pairs of Nx 6, 60.9 mV):
0.25 mA over half the 20 ps edge (2.5 fC) into the 38.7 fF of the zero-bias
wcs capacitances of the emitter node gives 65 mV, against a dip of 53.6 mV in
the bench and the 60.9 mV of the table. Taking half the edge is an assumption
of the estimate. The present table reads 55.2 mV at the same swing and pair
Nx, with 0.15 mA followers and sinks of Nx 2. The estimate was not repeated
for it.
