==============
Kit comparison
==============

Design
======

The reference for the prescaler cells is a divide-by-2 built from the
standard cells of the PDK. It is one sg13g2_dfrbp_1 with Q_N fed back to D and
RESET_B held at VDD. Its Q drives the CLK input of a second sg13g2_dfrbp_1,
wired the same way, which stands for the next stage of a chain. The second
flip-flop is fed from a separate supply, so I(VDD) is the current of the
divider alone.

The testbench ``benches/kit_div2.py`` simulates the standard-cell netlist of
the PDK (``libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``) with the PSP
models of ``cornerMOSlv.lib``. That netlist holds no wiring parasitics, while
the fd_ecl_div2 supply figures below come from the extracted netlist that
``signoff extract`` writes.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS model section
     - temperature
     - VDD
   * - tt
     - mos_tt
     - 27 C
     - 1.2 V
   * - ss
     - mos_ss
     - 125 C
     - 1.08 V

The bench reads these corners from the TSPC configuration's locked limits,
so they are the signed corners of the library's CMOS cells. VDD is 1.2 V at
tt. At ss it is the low end of the signed VDD range, 1.08 V, as fd_ecl_div2
runs at the low end of VCC, 3.135 V, in the same corner.

Measurements
============

Toggle rate
-----------

The clock is a square wave from 0 V to VDD with 20 ps edges. A rate divides
when the output, over 16 output cycles after a 2 ns settle, gives a ratio of
exactly 2 by edge count and a period ratio within 1 % of it. Crossings are
taken at VDD/2 and counted once the signal is 10 % of VDD past that level.
The largest time step is a hundredth of the clock period, and at most 20 ps.

The maximum toggle rate is found by bisection over the window from 1 GHz to
33 GHz in 7 steps, which resolves 0.25 GHz. The characteriser searches
fd_ecl_div2 over the same window (Specification, section
"Characterisation"). Both ends are run first, and
the bench fails when the bottom does not divide or the top does. A 20 ps edge
does not fit into half a period above 25 GHz, so there the edges take half a
period and the clock is a triangle. In the runs below only the top of the
window lies above 25 GHz. The table gives the last rate that divided, and the
rate one step above it failed.

Supply current and ripple
-------------------------

The supply figures follow the div2 bench of the flint-divider architecture
(section "Verification"), with a rail-to-rail clock in place of the ECL
drive. The clock is a 2 GHz sine around VDD/2 with an amplitude of VDD/2. The
bench skips 2 ns and takes, over the next 16 input cycles with a 0.5 ps largest
time step, the peak-to-peak and the mean of I(VDD) (ripple_pct, ripple_ua,
itotal_ma) and the peak-to-peak of I(VDD) averaged over each half input
period (imbalance_pct), with the same code as the ECL bench. The same run must divide
by exactly 2, or the bench fails.

Power is the mean supply current of this run times the supply voltage of the
corner. The toggle rate per mW divides the maximum toggle rate by that power.
The power of the CMOS divider grows with the clock rate, so the figure holds
for a 2 GHz clock only.

Area
----

The area is the SIZE of the LEF macro, width times height. For the kit divider
the bench reads ``libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef``. The
second flip-flop is the next stage and is not counted.

Results
=======

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - sg13g2_dfrbp_1 divide-by-2
     - fd_ecl_div2
   * - maximum toggle rate
     - tt
     - 3.5 GHz
     - 9.50 GHz
   * - maximum toggle rate
     - ss
     - 2.25 GHz
     - 5.75 GHz
   * - supply current (itotal_ma)
     - tt
     - 0.0844 mA
     - 1.484 mA
   * - supply current (itotal_ma)
     - ss
     - 0.0738 mA
     - 1.268 mA
   * - power
     - tt
     - 0.101 mW
     - 4.90 mW
   * - power
     - ss
     - 0.0798 mW
     - 3.98 mW
   * - toggle rate per mW
     - tt
     - 34.6 GHz/mW
     - 1.94 GHz/mW
   * - toggle rate per mW
     - ss
     - 28.2 GHz/mW
     - 1.44 GHz/mW
   * - ripple_pct
     - tt
     - 290.8 %
     - 10.23 %
   * - ripple_pct
     - ss
     - 223.4 %
     - 10.96 %
   * - ripple_ua
     - tt
     - 245.4 uA
     - 151.8 uA
   * - ripple_ua
     - ss
     - 164.9 uA
     - 139.1 uA
   * - imbalance_pct
     - tt
     - 85.05 %
     - 0.132 %
   * - imbalance_pct
     - ss
     - 65.65 %
     - 0.217 %
   * - area
     -
     - 52.62 um\ :sup:`2` (13.92 um by 3.78 um)
     - 9 522 um\ :sup:`2` (157.44 um by 60.48 um)

The kit divider runs from VDD and fd_ecl_div2 from VCC (3.3 V at tt, 3.135 V
at ss). The fd_ecl_div2 current excludes fd_bias_mirror, which its bench feeds
from a separate supply, and its outputs drive no load in that bench.

The kit divider toggles up to 3.5 GHz at tt and 2.25 GHz at ss, and the
extracted fd_ecl_div2 of the speed study's sizes (Speed study, "Chosen point")
up to 9.50 GHz and 5.75 GHz, 2.7 and 2.6 times as fast, at about 49 times the
power. The four-row placement at the sizes before the speed study reached
10.75 GHz and 6.75 GHz at 8.82 mW at tt, and the single-row layout before it
5.00 GHz and 3.50 GHz. The schematic of the committed divider reaches
11.75 GHz at tt and 7.00 GHz at ss with the same search. The fd_ecl_div2
figures are those of cells/fd_ecl_div2/fd_ecl_div2.csv, from ``make char`` on
the commit that added the speed study.

For the kit divider, the flint-divider architecture (section "Speed") had
estimated about 3 GHz and 2 GHz from the Liberty of the PDK. Its Q and Q_N
switch after the rising clock edge only, so its two half periods draw unequal
charge, which shows in its imbalance.

Commands
========

Every figure was made by one of the commands below, run from the repository
root with PDK_ROOT=/opt/pdk.

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - every sg13g2_dfrbp_1 figure (printed as toggle_ghz_tt, itotal_ma_ss,
       area_um2 and so on)
     - ``python3 benches/kit_div2.py``
   * - fd_ecl_div2 at tt: itotal_ma, ripple_pct, ripple_ua, imbalance_pct
     - ``signoff sim signoff/ecl.toml div2 --corner tt``
   * - fd_ecl_div2 at ss: the same figures
     - ``signoff sim signoff/ecl.toml div2 --corner ss``
   * - fd_ecl_div2 maximum toggle rate
     - ``flint-divider char fd_ecl_div2`` (``make char``), the committed
       cells/fd_ecl_div2/fd_ecl_div2.csv
   * - fd_ecl_div2 power and toggle rate per mW
     - itotal_ma of the two signoff runs times VCC of the corner, which the
       characteriser's table gives as power_mw
   * - fd_ecl_div2 area
     - ``grep SIZE cells/fd_ecl_div2/fd_ecl_div2.lef``

The signoff runs need ``make build`` and ``signoff extract signoff/ecl.toml``
first. Both ended with a non-zero status because the div2_count_10g row was
missed (ratio_10g of 6 at tt and 8.75 at ss). Their supply figures come from
the sine ripple run of the same bench, which completed. ``benches/kit_div2.py``
runs both corners in about 5 minutes on one ngspice thread, and
``--corner tt`` runs one.
