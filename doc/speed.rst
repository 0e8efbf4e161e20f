Speed study
===========

The toggle rate of fd_ecl_div2 is set by the collector node of each latch,
where the load resistor charges the data and hold pairs and the base of the
follower. Of the sizes studied, the Nx of the data and hold pairs moves it
most. Pairs of Nx 4 toggle at 15.00 GHz at tt and 9.00 GHz at ss, against 12.75 GHz and
8.00 GHz for the committed Nx 6. A larger follower adds its own load to that
node, and follower Nx 10 beside pairs of Nx 6 is slower than follower Nx 6 at
both corners. The swing trades the two corners. A swing of
0.25 V is 0.25 to 1.25 GHz slower at tt than 0.20 V, and 0.50 GHz faster at
ss, on every pair of rows that differ only in swing.

The supply current is set by the tail and follower currents through the
emitter resistors, not by any Nx. Every point at a tail current of 0.25 mA
draws 2.67 mA (8.82 mW at 3.3 V), so among these points the rule below picks
the highest ss toggle rate.

VCE limits the sizes from below. The largest VCE of the static level plan is
that of the off data device QD1 in the transparent phase with Q low, at ss,
27 C and VCC 3.465 V. Its emitter sits one VBE of the on device below the data
base. A smaller pair, a larger tail current or a smaller follower raises a
VBE and with it the VCE of the off device. The generator refuses a set
whose plan exceeds 1.55 V (the 1.6 V limit less 50 mV for switching
overshoot). This refuses pair Nx 2, pair Nx 4 with follower Nx 6, and every
point at a tail current of 0.5 mA. On every built point the worst transient
VCE is found at ss, 27 C and VCC 3.465 V, 11 to 25 mV above the largest VCE
of the static plan, and stays under 1.57 V. The static margin binds before the
1.6 V limit on the transient does.

These are schematic figures, without wiring. The extracted layout is slower.
The committed fd_ecl_div2 reaches 10.75 GHz at tt and 6.75 GHz at ss
extracted, against 12.75 GHz and 8.00 GHz on its schematic (see "Schematic
bound" in the specification). No point of this study has been laid out.

Figures
-------

Each point is a parameter set of the committed fd_ecl_div2 with the sizes of
its row changed and every other key kept. The clock and tail devices keep
Nx 3 at 0.25 mA and take Nx 6 at 0.5 mA, so that their current density is
kept. The set is drawn and netlisted by xschem and checked by the headroom
check of the generator. A refused set is listed with its static plan and is
not simulated. VB comes from the committed fd_bias_mirror in every testbench.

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
       (0.25 GHz)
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

Device names are those of the schematic netlist (xmqh1 is QH1 of the master
latch, xsqh1 that of the slave).

=========  =============  =========  =======  ===========  ==========  =======  ======================  ========  ========  ===========  =============  =============
tail (mA)  follower (mA)  swing (V)  pair Nx  follower Nx  static (V)  VCE (V)  worst at                tt (GHz)  ss (GHz)  supply (mA)  tt power (mW)  ss GHz per mW
=========  =============  =========  =======  ===========  ==========  =======  ======================  ========  ========  ===========  =============  =============
0.25       0.25           0.20       2        6            1.579       refused
0.25       0.25           0.20       2        10           1.565       refused
0.25       0.25           0.20       4        6            1.558       refused
0.25       0.25           0.20       4        10           1.544       1.5556   ss 27 C 3.465 V, xsqh1  15.25     8.50      2.673        8.82           0.9637
0.25       0.25           0.20       6        6            1.547       1.5622   ss 27 C 3.465 V, xsqh1  14.00     7.50      2.672        8.82           0.8503
0.25       0.25           0.20       6        10           1.533       1.5479   ss 27 C 3.465 V, xmqh2  12.50     6.75      2.673        8.82           0.7653
0.25       0.25           0.25       2        6            1.579       refused
0.25       0.25           0.25       2        10           1.565       refused
0.25       0.25           0.25       4        6            1.558       refused
0.25       0.25           0.25       4        10           1.544       1.5610   ss 27 C 3.465 V, xmqh1  15.00     9.00      2.673        8.82           1.0204
0.25       0.25           0.25       6        6            1.547       1.5681   ss 27 C 3.465 V, xsqh1  12.75     8.00      2.672        8.82           0.9070
0.25       0.25           0.25       6        10           1.533       1.5581   ss 27 C 3.465 V, xsqd1  11.50     7.25      2.673        8.82           0.8220
0.50       0.25           0.20       4        6            1.580       refused
0.50       0.25           0.20       4        10           1.565       refused
0.50       0.25           0.20       6        6            1.567       refused
0.50       0.25           0.20       6        10           1.553       refused
0.50       0.25           0.25       4        6            1.580       refused
0.50       0.25           0.25       4        10           1.565       refused
0.50       0.25           0.25       6        6            1.567       refused
0.50       0.25           0.25       6        10           1.553       refused
=========  =============  =========  =======  ===========  ==========  =======  ======================  ========  ========  ===========  =============  =============

Every refused row was refused because the VCE of QD1 at ss, 27 C, VCC 3.465 V
(transparent, Q=0) exceeds 1.55 V, by the static figure of its row. The
committed fd_ecl_div2 is the row at swing 0.25 V, pair Nx 6 and follower
Nx 6, and its toggle rates match the schematic figures of the specification.

Chosen point
------------

The chosen point has the highest ss toggle rate per milliwatt among the built
points whose worst transient VCE is 1.6 V or less at every signed point. Equal
rates per milliwatt go to the higher ss toggle rate and then to the smaller
sizes.

.. list-table::
   :header-rows: 1

   * - key
     - value
   * - tail_current
     - 0.25 mA
   * - follower_current
     - 0.25 mA
   * - swing
     - 0.25 V
   * - nx (data, hold)
     - 4
   * - nx (follower)
     - 10
   * - nx (clock, tail, sink)
     - 3

It toggles at 15.00 GHz at tt and 9.00 GHz at ss on the schematic, for
8.82 mW at tt (1.0204 GHz per mW at ss). Its worst transient VCE is 1.5610 V
(xmqh1 at ss, 27 C, VCC 3.465 V), and its static plan of 1.544 V lies 6 mV
under the refusal ceiling of the generator.

Run
---

The table was made by ``python3 tools/speed_study.py`` on commit 314a8fc,
with PDK_ROOT=/opt/pdk and four ngspice runs at a time, one thread each. The
run took 367 s on a shared machine. Each ngspice run has its own folder under
build/speed_study. The tool fails when any run fails or a built point lacks a
figure, and ``tests/test_speed_study.py`` covers its choice of the point
without simulating.

Overshoot table
---------------

``flint_divider/data/overshoot.csv`` holds the switching overshoot of the
level-1 pairs: the worst transient VCE of the schematic vce bench at ss, 27 C
and VCC 3.465 V less the largest VCE of the static plan, over swing 0.20,
0.25 and 0.30 V and pair Nx 2, 4, 6, 8 and 10, for fd_ecl_latch and
fd_ecl_div2, the larger of the two at each point (the latch at every point).
``python3 tools/overshoot_table.py`` made it on commit 0ec295a in 170 s, three
runs at a time, and made it again unchanged on commit 314a8fc.
``flint_divider/overshoot.py`` reads it, and a set between grid points takes
the larger neighbour.

=========  =====  =====  =====  =====  =====
swing (V)  Nx 2   Nx 4   Nx 6   Nx 8   Nx 10
=========  =====  =====  =====  =====  =====
0.20       36.3   41.9   44.1   44.6   45.9
0.25       56.7   58.7   60.9   62.4   62.3
0.30       74.2   77.5   77.3   79.7   73.1
=========  =====  =====  =====  =====  =====

The figures are in mV. The latch's bench steps its data edges through both
clock phases, and the self-clocked divider's overshoot was smaller at every
point, 11 to 47 mV. For the committed latch (swing 0.25 V, pairs Nx 6) the
bench reads 1.6079 V on the schematic, 1.547 V of static plan and 60.9 mV of
overshoot, and ``signoff sim signoff/ecl.toml vce_latch --schematic`` gives
the same figure. The vce_latch row, which runs on the extracted layout, reads
1.5963 V. A refusal rule of static plan plus table overshoot above 1.6 V
therefore refuses the committed fd_ecl_latch and fd_ecl_div2, so the generator
still refuses by the fixed 1.55 V ceiling, and the rule is not switched on.
On the schematic, only a swing of 0.20 V with pairs of Nx 6 or more stays
under 1.6 V.

The table was compared once with a hand estimate of the emitter-node dip at a
data crossing in the transparent phase: 0.25 mA over half the 20 ps edge
(2.5 fC) into the 38.7 fF of the zero-bias wcs capacitances of the emitter
node gives 65 mV, against a dip of 53.6 mV in the bench and the 60.9 mV of the
table. Taking half the edge is an assumption of the estimate.
