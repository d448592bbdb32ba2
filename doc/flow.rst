Controller through the stock flow
=================================

The controller (``rtl/dromu_ctrl.sv``) is taken as it is through the stock
OpenROAD-flow-scripts installed at ``$FLOW_HOME``, platform sky130hd with the
sky130_fd_sc_hd cells. It maps to 50 registers, all of them clocked on the
falling edge of ``clk``, and is placed and routed in a block of 97.4 x 97.4 um.

.. image:: dromu_ctrl.png
   :width: 400

The picture is drawn by ``flow/picture.py`` from the routed GDS of the run
below (nwell rows, li1 and met1 to met5).

Running the flow
----------------

``make flow`` runs ``flow/run.sh`` in ``build/flow`` and redraws the picture.
The same script is the command bench ``flow`` of ``signoff/dromu.toml``, so
``signoff sim signoff/dromu.toml flow --corner tt`` prints its figures, and
``signoff run`` judges them with the other benches. It has no corners of its
own, because the flow picks its Liberty corners itself.

The script does the following:

- It empties its folder and runs the flow up to ``finish`` on one core, from
  ``flow/config.mk``. The flow repairs with the slow and fast libraries
  (``CORNERS = slow fast``) and a hold margin of 0.1 ns.
- It times the routed block once for each corner, each in its own OpenROAD
  session (``flow/corner.tcl``). The parasitics are extracted by OpenRCX, with
  the maximum RC rules at the slow corner and the minimum ones at the fast
  corner. The clock is propagated, recovery and removal are checked, and
  ``check_setup`` must find nothing (no unconstrained endpoint, no loop).
- ``tools/flow_figures.py`` reads the route and placement metrics and the two
  corner reports, and prints the figures.

The script exits non-zero, and prints no figure, when any step fails or a
report is missing, truncated or garbled.

The corners are the kit's sign-off pair for sky130_fd_sc_hd:

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty
     - RC rules
   * - slow
     - ss_100C_1v60
     - max
   * - fast
     - ff_n40C_1v95
     - min

Note that the kit has no sky130_fd_sc_hd Liberty at 125 C or at 1.98 V, so the
slow corner is 25 C short of the hot end of the coder's range and the fast one
30 mV short of its highest supply.

Constraints
-----------

The clock is 128 kHz on ``clk``. Every port delay refers to the rising edge,
on which the comparator is strobed, and the registers launch on the falling
edge half a clock earlier. A 5 % derate is applied to every cell and net,
early and late, with 0.2 ns of setup and 0.05 ns of hold uncertainty.

.. list-table::
   :header-rows: 1

   * - ports
     - max
     - min
     - reason
   * - ``cmp``
     - 10 ns input
     - 0
     - the comparator decides within 10 ns of the strobe
   * - ``rst_n``, ``ovr_*``, ``trim_ld``, ``trim_in``
     - 1000 ns input
     - 0
     - the host's lines change within 1 us of a rising edge
   * - array selects, ``trk_*``, ``arm``, ``trim``, ``half_lsb``
     - 3600 ns output
     - 0
     - a move settles to 20 uV in 10.3 time constants of 0.35 us
   * - ``code``, ``valid``, ``ready``
     - 1000 ns output
     - 0
     - the host reads them from 1 us before a rising edge

Every input drives through an inv_2, and every output carries 10 fF.

The rest-level exception
------------------------

While the array tracks, ``cmp`` reaches the selects ``sel_vref``,
``sel_vss_n`` and ``tap_sel_n`` through logic with no register, so that the
rest level follows each tracking decision as soon as the latch has it. The
default check would give that path the whole clock up to the next strobe.
That is too loose after the last tracking strobe (R7), because the sampling
switch opens about 0.6 us after R7 and was sized for a rest move that starts
20 ns after the strobe. The constraints therefore replace the default check by
``set_max_delay`` from ``cmp`` to those selects. OpenSTA counts the input and
output delays inside such a bound, so its value is the 3600 ns output delay
plus 20 ns. The logic is then left 10 ns after the comparator's 10 ns.
Every other path keeps its clock check, and the hold check of this path
stands as well.

Figures
-------

The figures below come from the routed layout with OpenRCX extraction, from
``make flow`` of 2026-12-21 on commit f7d54fe, 06:55 to 07:01 UTC, which took
6.0 minutes on one core. Of that, pin access before global routing and
detailed routing took 85 s and 172 s. An earlier run of
``signoff sim signoff/dromu.toml flow --corner tt``, on the same RTL and
constraints, printed the same figures in 6.7 minutes and met the five locked
rows.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
     - worst path
   * - ``route_violations``
     - 0
     - 0
     -
   * - ``setup_slack_slow_ns``
     - at least 0
     - 6.109
     - ``cmp`` to ``tap_sel_n[3]``, the rest-level bound
   * - ``hold_slack_slow_ns``
     - at least 0
     - 0.308
     - removal at a state register, released by the reset synchronizer
   * - ``setup_slack_fast_ns``
     - at least 0
     - 8.585
     - ``cmp`` to ``tap_sel_n[1]``
   * - ``hold_slack_fast_ns``
     - at least 0
     - 0.123
     - between the two stages of the reset synchronizer
   * - ``area_um2``
     - printed
     - 9488
     - the placed block's outline, 97.4 x 97.4 um

The cells cover 4706 um2 of the block (54 %), of which 1267 um2 are the
registers and 846 um2 the buffers that the flow added at the ports and for
timing repair. The ports are placed by the flow and not yet matched to the
analog blocks.
