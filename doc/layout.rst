Layout of the logic
===================

``flow/run_flow.sh`` takes ``rtl/`` through the stock asap7 platform of OpenROAD-flow-scripts (``$FLOW_HOME``) with
``flow/config.mk`` and ``flow/constraints.sdc``, in a work folder of its caller. Synthesis maps at the slow corner
(``CORNER = WC``) with ABC's area script, and the repairs see the slow and fast corners (``CORNERS = slow fast`` with
the WC and BC NLDM lists), with 15 ps of hold margin. The SDC is in ps and fF. The 1.5 GHz ``clk_half`` is the primary
clock at 666 ps, and the word clock is generated from it, divided by two, on the output of a kit buffer after the
divider register in ``rx_word``. The RTL keeps a plain assignment there, and the flow defines ``ASAP7_CELLS`` to get the
buffer. A 5% early and late derate and 20 ps of setup uncertainty apply to every path, and every port has its delay
against the clock that the analog side or the host uses.

Most of the flow's time is detailed routing, so the settings are chosen to shorten it. Every cell has a free site on
each side, which makes pin access cheap, and the detailed router reuses the access points found before global
routing instead of searching again. Global routing sees only a tenth of the M2 tracks (``flow/fastroute.tcl``), so
M2 is left to the pin connections and the detailed router starts from fewer violations. The final report skips
the IR drop analysis, which the bench does not read. ``NUM_CORES`` sets the flow's threads (2 unless you set it).

Bench ``flow`` first checks the generated clocks against the RTL. An Icarus run of ``rx_logic``
(``benches/word_clock_division.sv``) counts the ``clk_half`` cycles in one word clock cycle, the flow runs up to
synthesis, and an OpenROAD session times the synthesised netlist with the SDC and reports both clock periods. If
the word clock period is not that division times the ``clk_half`` period, the bench prints both periods, says why it
stopped and ends without placing or routing, so the rows of the routed design get no figure. Otherwise the flow goes on from synthesis, and the bench
times the routed design with its extracted parasitics in one OpenROAD session for each corner, each with only that
corner's libraries loaded. Every figure that the bench prints then comes from the routed design. The routed
database and GDS stay in the run folder, and ``make flow`` draws ``doc/plots/routed_logic.png`` from them.

Routed figures
--------------

Bench ``flow`` in the same CI run (routed layout, the flow's extracted parasitics), with the 31 thermometer lines of
``ctle_therm`` among the logic's outputs. The release run's flow of commit 2279e86, before the settings for run time,
gave 119.7 and 380.0 ps of setup slack, 12.8 and 17.0 ps of hold slack and 7,890 cells of 1,002 um2 in a core of
2,640 um2.

.. list-table::
   :header-rows: 1

   * - figure
     - slow corner
     - fast corner
   * - worst setup slack
     - 92.5 ps
     - 419.2 ps
   * - worst hold slack
     - 9.0 ps
     - 16.3 ps
   * - router violations
     - 0
     - 
   * - derate, early and late
     - 5 %
     - 5 %
   * - word clock and clk_half periods held
     - 1,332 ps, 666 ps
     - 1,332 ps, 666 ps
   * - cells, cell area, core
     - 7,690 cells, 933.2 um2 in 2,367.2 um2
     - 

The lint-clean RTL of commit a254060, which keeps ``use_preset17`` inside ``rx_regs`` and maps to 6,053 generic cells in the Yosys synthesis of ``make rtl`` against 6,026 before (Yosys proves the two netlists equivalent), gave 94.6 ps of setup and 14.9 ps of hold slack at the slow corner and 420.6 and 19.6 ps at the fast corner, with no router violation (``signoff sim`` of bench ``flow`` on that commit, routed layout). The two-core CI run of commit 1b697c9 gave the same slack.

The RTL of commit 92ad514 adds the short assembly's preset register, the ``CABLE`` register and the ``cable_unknown`` status bit, and retires CONTROL bit 3. In the two-core CI run of commit 2fdf562 it routed to 7,835 cells of 951.5 um2 in a core of 2,422.7 um2, with 93.1 ps of setup and 15.9 ps of hold slack at the slow corner, 420.6 and 20.1 ps at the fast corner and no router violation (bench ``flow``, routed layout).

The slow corner closes only with SLVT cells beside RVT and without the kit's full-adder mapping, which left the
clock loop's update a ripple chain of full adders (design failures, layout of the logic). ABC's area script, chosen
for the flow's run time, maps fewer cells and leaves the slow corner with less setup slack than the release run. The routed logic in
``doc/plots/routed_logic.png`` (``scripts/plot_routed_logic.py``) is drawn from the GDS of the release run of commit 2279e86.
