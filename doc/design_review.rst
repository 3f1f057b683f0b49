Design review
=============

hv33 is a 3.3 V standard-cell library on the thick-oxide devices of IHP SG13G2, and the txfront block is its first user. Rows 1 to 16 are the findings of the Design review of the hv33 plan, numbered as there, rows S1 to S3 come from a second review of the plan, rows C1 to C5 are cases found when the first landing was tried as a new user would, rows R1 to R4 come from the review of the plan's changes after that landing, rows P1 to P8 are the cases of the review after the second landing, and rows R2.1 to R2.7 come from the review of the plan's changes after the second landing (numbered R1 to R7 there). A test that is not built yet is named with the key of its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 31 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Yosys cannot map the block onto a library with only an inverter, XOR2, MUX2 and flip-flops, because ABC fails on it.
     - high
     - ``synth -noabc``, dfflibmap and a techmap of ``$_NOT_``, ``$_XOR_``, ``$_XNOR_`` and ``$_MUX_`` onto hv33 cells. The script fails if an internal ``$_`` cell is left.
     - ``make synth`` in CI, ``synth_txfront_cells`` and ``synth_leftover_and_fails`` in ``tests/test_synth.tcl``, where an RTL case with an AND gate stops Yosys at the assertion.
   * - 2
     - The falling-edge retiming flip-flop needs about 1.7 ns at ss against half a period of 1.608 ns, so 622 Mbps fails at ss.
     - high
     - A latch transparent while CLK is low (hv33_dlxtn_1) holds the odd bit, so the path gets a whole period. The timing table uses the measured FO4.
     - PRBS bench at ss, rate search and OpenSTA on the routed block. Not built yet (``plan:bench:prbs``, ``plan:bench:rate``, ``plan:check:rate_cross_check``).
   * - 3
     - A 10 us retention transient cannot expose a cut feedback, because leakage of 8.7 to 21.8 pA/um takes about 3 ms to move a floating node to mid-rail.
     - high
     - The bench takes the DC operating point for each stored value with the clock held high and low, D opposite and ``.nodeset`` at the stored value. A cut node settles near 1.06 V and Q flips.
     - Specs dff_retention and dff_retention_cases through ``benches/retention.sp``: four cases of the flip-flop and two of the latch, each judged at the end of its own DC sweep (row P4), with no error at tt and ss. The fault ``tests/faults/dff_feedback_cut.patch`` removes MN10 and MP10 and is caught by dff_retention at tt and ss in ``signoff run signoff/hv33.toml``. The cut node C rests near the supply, so exactly the case of a stored 1 with the clock low fails.
   * - 4
     - For 90 % swing into 2 kOhm at ss the output driver needs about 40 um of PMOS a side, so it is about 32 um wide and wider than the tap pitch.
     - high
     - Tie columns at both ends and between the halves. The driver is placed as a fixed instance before taps are inserted.
     - Spec outdrv_swing at ss through ``benches/outdrv.sp``, and signoff drc and abutment of the driver, which is 128 sites wide with five tie columns, no active farther than 9.55 um from one (the row template note, section Output driver). The tap-pitch check ``block/tap_pitch.tcl``, which ``make block`` runs on the routed block, reads the tie columns of every cell from its GDS and has its cases in ``tests/test_tap_pitch.tcl``. In the driver's row the farthest point from a tie is 9.547 um (``make block``).
   * - 5
     - The planned block used no tie and no buffer, so the ``routed`` check fails.
     - medium
     - Clock and reset buffers, and the tie in the lock-up detector (row 8).
     - Signoff ``routed``, which passes on the block of the central cells with the clock and reset from the ports, and the check in ``block/pnr.tcl`` that every library row cell is instantiated (``pnr_unused_row_cell_fails`` in ``tests/test_pnr.tcl``). The buffers, tie and detector are not built yet (``plan:cell:hv33_buf_1``, ``plan:cell:hv33_buf_4``, ``plan:cell:hv33_tie``, ``plan:block:txfront``).
   * - 6
     - The plan's own estimates add up to about 107 minutes of CI on two cores, against a limit of 60 minutes.
     - medium
     - Stages run in parallel, each fault rebuilds only its own cell, and ``.ci/run`` prints each stage's time.
     - In part. ``.ci/run`` prints each stage's time in minutes. The measured two-core time of the whole ``.ci/run`` is in row P8, and the block benches are not in it yet (``plan:ci:two_core_budget``).
   * - 7
     - Bits sampled at fixed times from the clock read the previous bit at ss, where the clock-to-output delay of about 1.2 ns exceeds half a bit (0.804 ns).
     - high
     - Samples are placed from the first falling crossing of Y and YN after reset release (the start of bit 8 from the all-ones state) and compared strictly.
     - Bit-compare tests with output delays of 0.3, 0.8 and 1.5 bits and with one bit dropped after the marker. Not built yet (``plan:check:bit_compare``).
   * - 8
     - One upset, or a power-up without reset, can leave the generator in its lock-up state until the next reset.
     - medium
     - A registered lock-up detector (MUX2 gates with A0 tied low as the AND, registered in two levels as row R2 asks) reloads the start state through the registers' reset.
     - Specs lockup_recovery and lockup_bits from the lock-up state on the extracted block, and the same case on the RTL in Icarus. Not built yet (``plan:bench:lockup``, ``plan:config:txfront``, ``plan:block:txfront``).
   * - 9
     - Reset released at a fixed time can race a clock edge, and a rate search that keeps the highest pass can hide a failing lower rate.
     - medium
     - Reset is released at a falling clock edge. The highest rate is the highest at which it and every lower rate pass.
     - The Icarus testbench of the RTL releases reset at a falling edge (``make rtl-sim``). Rate-search test with pass, fail, pass in both orders, and a PRBS run with the clock held low during reset. Not built yet (``plan:check:rate_search``, ``plan:bench:prbs``).
   * - 10
     - A one-site (0.48 um) fill or tap checked alone breaks TGO.f (0.86 um) and NW.a (0.62 um).
     - low
     - The tap is two sites wide, and hv33_fill_1 is legal only between other cells.
     - ``signoff run signoff/hv33.toml``, checks drc and abutment, run on every cell (hv33_inv_1, hv33_tap two sites, hv33_fill_1, hv33_fill_2, hv33_endcap two sites) between taps and endcaps in CI.
   * - 11
     - A block schematic written from the routed database is derived from the layout, so a connection made by place and route would appear on both sides of LVS.
     - medium
     - Yosys writes the block schematic from the synthesised netlist. The OpenROAD script never buffers, resizes or rewires.
     - LVS of the txfront configuration against that schematic. Not built yet (``plan:config:txfront``, ``plan:block:txfront``).
   * - 12
     - Characterisation with 7 by 7 constraint tables and bisection to 1 ps takes 3,822 runs a corner for the flip-flop alone, 28 to 96 minutes as one serial job.
     - high
     - 3 by 3 constraint tables, each bisection inside one ngspice process starting from its neighbour's answer (8 steps), and table points spread over the cores.
     - ``.ci/run`` prints the stage "characterisation", and the characterisation note gives its measured time, 11.67 minutes on two cores at commit ae47b2c (section Run time, and row P8). Each constraint row is one ngspice process whose points are searched by bisection, the first in a 2.4 ns window of 12 steps and each later one from its neighbour's answer in a 200 ps window of 8 steps. ``tests/test_bisection.tcl`` covers a hand case, answers just past each window limit, a pass below a fail and a run with no operating point, and ``tests/test_constraint_sweep.tcl`` compares a setup time and a pulse width with a stepped-edge simulation. The two-core time of the whole ``.ci/run`` is in row P8, and the room it leaves for the block benches is still open (``plan:ci:two_core_budget``).
   * - 13
     - A row that ends in a logic cell leaves too little NWell and ThickGateOx beyond its last active for NW.c1 and TGO.a, and the top row's NWell passes the edge by only 0.31 um.
     - high
     - hv33_endcap, two sites, at both ends of every row. Every PMOS active lies at least 0.31 um below the VDD edge.
     - In part. ``signoff run signoff/hv33.toml`` checks drc and abutment of every cell between taps and endcaps in CI. Signoff ``routed`` runs the kit's DRC on the routed block, whose rows end in hv33_endcap and whose five rows leave the highest row's VDD edge and the lowest row's VSS edge open (row P5).
   * - 14
     - With a high level of 0.92 VDD the nominal crossing is 46 %, so a rise 11 ps late at ss, or a fall more than 28 % faster than the rise, breaks the 40 % crossing row while the skew row still allows 50 ps.
     - medium
     - Y and YN within 10 ps on either edge, and a pull-down sized for a fall about 1.3 times slower than the rise.
     - Specs outdrv_cross_low and outdrv_cross_high at tt and ss through ``benches/outdrv.sp`` and ``benches/outdrv_post.tcl``, and ``outdrv_post_rise_late_crosses_low`` in ``tests/test_outdrv_post.tcl``, where a rise 15 ps late at ss gives a crossing of 39.1 %. With the input inverter and the couplings of a third (the row template note, section Output driver), Y and YN are 7.9 ps apart at tt and 5.0 ps at ss, and the crossing lies at 48.9 to 49.8 % at tt and 45.0 to 45.4 % at ss (``signoff sim signoff/hv33.toml outdrv`` at each corner). Over the 30 mismatch samples of that run the skew reaches 10.8 ps at tt and 8.4 ps at ss, so the 10 ps aim holds for the nominal driver only.
   * - 15
     - The plan's highest rates were 1.6 times too high, because it read the retiming path of 1.0 and 1.5 ns as allowing 1.6 and 1.07 Gbps, where the bound of one bit time gives 1.0 Gbps and 667 Mbps.
     - medium
     - The timing table was redone with the latch and the measured FO4. The rate list is 622, 700, 800, 900, 1000, 1100 and 1244 Mbps (row R3), and 1244 Mbps needs a shorter state loop and a 4:1 serialiser.
     - Rate search and its OpenSTA cross-check. The rate search is not built yet (``plan:bench:rate``). ``make timing`` gives the OpenSTA figure of the routed block, 1704.5 Mbps at tt and 1146.7 Mbps at ss, limited by the even bit (doc/txfront_timing.txt). The cross-check with the rate search waits for it (``plan:check:rate_cross_check``).
   * - 16
     - A 127-bit block run of about 220 ns takes 14 minutes at a 1 ps step, and the rate list at three corners about 264 CPU minutes.
     - medium
     - A maximum step of 10 ps, bits read by ``.meas`` at fixed sample times, rate runs in parallel and the measured time per corner recorded.
     - Stage times of the block benches in ``.ci/run``. Not built yet (``plan:bench:prbs``, ``plan:bench:rate``, ``plan:ci:two_core_budget``).
   * - S1
     - The generator advances two steps a clock and 127 is odd, so the output repeats only after 254 bits. A 127-bit compare from the all-ones start visits every other generator state, and a slow path or detector pulse met only in the others goes unseen.
     - medium
     - Compare 254 consecutive bits with the RTL model at 622 Mbps and at the highest rate, at every corner.
     - PRBS bench. Not built yet (``plan:bench:prbs``).
   * - S2
     - A static AND-OR multiplexer can dip for 150 to 225 ps when S switches with A0 = A1 = 1. The driver passes the dip on as a false pulse between equal bits, which centre sampling does not see.
     - medium
     - hv33_mux2_1 must hold Y when S switches with A0 equal to A1. The PRBS bench counts exactly as many Y and YN crossings after the marker as the model has transitions.
     - ``make mux-hold``, which switches S of the extracted hv33_mux2_1 with A0 and A1 both high and both low at tt and ss and holds the excursion of Y from its rail to the limit in ``benches/mux_hold_check.tcl``, and the crossing count of the PRBS bench. The PRBS bench is not built yet (``plan:bench:prbs``).
   * - S3
     - Swing, edge, skew and crossing are specified only on the hv33_outdrv cell at tt and ss. In the block an x1 MUX2 drives it with slower, unequal edges through Metal1 rails with supply resistance, which leaves the crossing and the 90 % swing almost no margin by the plan's own figures, and ff is never measured.
     - high
     - Measure the same figures on Y and YN of the extracted txfront with the stated loads and supply resistance, at tt, ss and ff, against the same limits.
     - Output bench of the extracted txfront. Not built yet (``plan:bench:txfront_outputs``).
   * - C1
     - In a checkout whose path holds a capital letter, ``make fo4`` and the FO4 waveform test stop with "Could not find include file", because ngspice lower-cases a ``sourcepath`` given with ``set`` in ``.spiceinit``. The Makefile and the test also wrote the ngspice set-up twice, and the copies differed.
     - high
     - ``tech/spice.tcl`` writes the set-up once for every bench and the characteriser: the model sections, seed, temperature and supply of signoff's own decks, the same OSDI models, no ``sourcepath``, and every include an absolute, quoted path.
     - ``tests/test_capital_path.tcl`` runs ``make fo4`` in a copy of the project under ``build/tests/Capital_Path/Hv33Copy``. ``tests/test_spice.tcl`` compares the set-up with decks that signoff wrote and with the kit's model files.
   * - C2
     - The rails' current budget was not written down. A 0.44 um Metal1 rail carries at most 0.44 mA, and the output driver draws about 2 mA.
     - medium
     - The budget and what it means for row cells and for the block's straps are in the row template note (section Rail current). The driver gets its own Metal2 straps when it is built.
     - The driver's straps and plates are drawn for its current (the row template note, section Output driver). The current-density check on the driver and the routed block is not built yet (``plan:check:current_density``).
   * - C3
     - The row height was frozen at 5.04 um without the measured decision on 4.62 um that the plan asked for once the first cells passed.
     - medium
     - Measured, then moved. With Wn 0.87 and Wp 1.91 the inverter's fanout-of-four delay moves by at most 0.3 % on the schematic at tt and ss, and the flip-flop placement still fits 25 sites with both decks clean, so the template and the five cells moved to 4.62 um, which cuts every cell's area by 8.3 %. The row template note gives the figures (section Row height).
     - ``make fo4`` in CI, the placement study's last run (the row template note, section How the numbers were checked), and checks drc, abutment, lvs, pex, lef and original of ``signoff run signoff/hv33.toml`` on the moved cells.
   * - C4
     - The LEF rails lacked ``SHAPE ABUTMENT``, which the kit's rail pins carry.
     - low
     - ``tech/lef_pins.tcl`` adds it to every power and ground pin.
     - ``lef_pins_rails_abut`` in ``tests/test_lef_pins.tcl``, and the ``rebuilt`` check of the committed LEF.
   * - C5
     - The cell list was kept in the Makefile, ``signoff/hv33.toml`` and the README, so cells could drift apart as the library grows.
     - low
     - The list stands only in ``cells`` of ``[library]`` in ``signoff/hv33.toml``. The Makefile reads it through ``tech/cells.tcl``, and the README points to it.
     - ``tests/test_cells.tcl``, which also checks that the Makefile builds exactly the listed cells.
   * - R1
     - 254 bits at 622 Mbps in two reset variants, the whole rate list at 254 bits and the lock-up run come to about 15,500 ns of simulated block at tt, ss and ff, 63 to 74 minutes on two cores before anything else runs.
     - high
     - 254 bits only at 622 Mbps and at the highest rate reached. The rate list runs at 127 bits in rising order and stops at its first failure, and the clock-held-low run has 30 bits, about 5,400 ns in all.
     - Stage times of the block benches in ``.ci/run`` and the two-core budget. Not built yet (``plan:bench:prbs``, ``plan:bench:rate``, ``plan:ci:two_core_budget``).
   * - R2
     - A lock-up AND of seven registers from MUX2 gates is three levels deep, about 12 FO4 with clock to Q and setup (3.4 ns at ss against a 3.215 ns period). A pulse from two registers switching in opposite directions can be captured and restart the generator mid-pattern.
     - high
     - The AND is registered in two levels: four and three registers into two flip-flops, then their AND into the detector flip-flop, each path about 10 FO4.
     - OpenSTA on the routed block at ss, the 254-bit PRBS bench and the lock-up bench. Not built yet (``plan:check:rate_cross_check``, ``plan:bench:prbs``, ``plan:bench:lockup``).
   * - R3
     - A rate list of 550, 600, 650 Mbps and up reports 600 Mbps for a block that passes 622 and fails 650, which fails max_rate (at least 622 Mbps).
     - medium
     - 622 Mbps is on the list: 622, 700, 800, 900, 1000, 1100 and 1244 Mbps.
     - A rate-search test with a failure just above 622 Mbps. Not built yet (``plan:check:rate_search``).
   * - R4
     - Y carries about 1.5 mA while high, and a default 0.20 um Metal2 route with one Via1 allows 0.40 mA, so a routed block fails the current-density check.
     - medium
     - The driver sits at the block's edge beside its ports. Y, YN and the driver's supply are routed on a non-default rule with Metal2 at least 0.9 um wide and at least five vias at every change of layer.
     - ``block/pnr.tcl`` draws the exits of Y, YN and the driver's supply on Metal2 0.9 to 1.9 um wide with no change of layer, because the router narrowed a non-default rule to 0.20 um near the pins (the txfront note, section Output wires). The current-density check on the routed block, with a wire just past the kit's limit as its test, is not built yet (``plan:check:current_density``, ``plan:block:txfront``).
   * - P4
     - The retention bench printed a fixed count of six cases, so its cases row could not fail. With one case taken out of its loop and the feedback cut, it printed no error at ss. All cases shared one operating point, and one floating node sent ngspice to source stepping, which dropped the nodesets of every instance.
     - high
     - Each case has its own DC sweep, which starts with one storage node forced to the stored value through 1 mS and lowers the conductance to zero. No nodesets are used. A case is counted only if its own sweep ran, and each prints its own verdict.
     - Specs dff_retention and dff_retention_cases at tt and ss, and the fault ``tests/faults/dff_feedback_cut.patch``, caught by dff_retention at tt and ss (``signoff run signoff/hv33.toml``). With the fault, only the case of a stored 1 with the clock low reports an error at either corner.
   * - P5
     - The project ran the kit's DRC decks itself on three rows of cells in a CI stage, a check that signoff makes.
     - medium
     - The runner, its tests, the placement script and the stage are removed. The row template note keeps the study's figures and names the commit of its last run. The study's rows had an open VDD edge at the top, which the four-row block did not have, so the block now has five rows.
     - Signoff ``drc`` and ``abutment`` of every cell, and ``routed`` on txfront, whose highest row's VDD edge and lowest row's VSS edge are open.
   * - P6
     - The tap-pitch check had no case with the right row end just past 10 um and no row with unequal gaps in both orders, so a copy without the right end and a copy that kept only the first gap passed all its cases. The driver bench's swing was tested with Y's low level raised only, a crossing whose sample lies exactly on the level was never met, and a time outside the waveform was extrapolated.
     - medium
     - Cases of the right end at 10.00 and 10.48 um, and of rows whose larger gap of 20.00 or 20.48 um comes first or second. Cases of YN's low level raised, of a sample exactly on the crossing level, and of a resting level asked before the first sample, which now fails. The change of ``$i < $count`` to ``$i <= $count`` in ``value_at`` cannot be told apart by any input, because the extra pass reads an empty sample and falls to the same error.
     - ``tests/test_tap_pitch.tcl`` (``tap_pitch_end_right_10_48``, ``tap_pitch_gaps_larger_first_20_48``, ``tap_pitch_gaps_larger_second_20_48`` and their passing pairs) and ``tests/test_outdrv_post.tcl`` (``outdrv_post_swing_yn_low_higher``, ``outdrv_post_sample_on_level``, ``outdrv_post_no_sample_at_rest``).
   * - P7
     - The block's tap placement put ceil(stretch / 20 um) taps in a free stretch and rounded each down a site, and hv33_endcap carries no tie, so a row of 277 sites had a point 10.345 um from a tie.
     - medium
     - ``block/taps.tcl`` places the fewest taps that keep every point of a stretch and of the endcap beyond it within 10 um of a tie column, with the tap's and the driver's columns read from their GDS and the rounding towards the covering side.
     - ``tests/test_taps.tcl``, which judges the placement with ``block/tap_pitch.tcl`` on rows of 277 and 305 sites, on rows with the driver, and over every length from 10 to 400 sites, and shows the old rule failing at 10.345 um on 277 sites. ``make block`` on txfront, where the farthest point is 9.547 um in the driver's row and 7.945 um in the others.
   * - P8
     - Characterisation took 33 to 37 minutes of a 46.05-minute two-core ``.ci/run``, which left no room for the block benches.
     - high
     - Every load of a table row gets a window of its own, as long as its own output needs to settle, so the tenth of a short ramp is held only that long. Nothing is coarser and no tolerance is looser. ``make lib`` prints the processor time of each corner's decks by cell and kind.
     - The two-core ``.ci/run`` at commit ae47b2c, 19.03 minutes with 11.67 for the characterisation and signoff hv33 passing, whose ``rebuilt`` check compares the committed Liberty with the rebuilt one (the characterisation note, section Run time). ``tests/test_run_time.tcl``. The block benches do not fit it yet (``plan:ci:two_core_budget``).
   * - R2.7
     - Relaxing the driver's step outside the ramp would coarsen its output edge, which comes several hundred ps after a short ramp.
     - low
     - The step is not relaxed anywhere. Each load's window ends once its output has settled. A guard that held the tenth only for 2 ns after the ramp was tried and dropped, because it moved the internal energy of the small cells by up to 11.6 % and ran slower.
     - ``char/lib_compare.tcl`` on the Liberty of commit 9c66736 against the committed files, whose largest change is 0.28 % (rise_power at ss), 0.16 % for slews and 0.06 % for delays (the characterisation note, section Comparison with the committed Liberty), and ``tests/test_lib_compare.tcl``.
   * - P1
     - The driver's pin A reached an always-on transmission gate into a node that full-strength cross-coupled inverters held, so the x1 MUX2 in front had to overpower a latch, and single bits vanished in the block at ss well under OpenSTA's rate.
     - high
     - An input inverter (MP1/MN1) drives the complementary split, and each coupling that aligns the halves is at most a third of the stage it holds: MP4 on XN at 0.17 of the PMOS that XN rises through, and the middle latch at 0.21 (PMOS) and 0.25 (NMOS) of the middle inverters. A's capacitance fell from 50.7 to 10.6 fF at ss. The row template note, section Output driver, gives every device.
     - ``make input-load`` at ss in CI, where the x1 MUX2's 20 to 80 % edges into the new driver are 122.9 and 123.4 ps against 126.0 and 127.5 ps into A's Liberty capacitance (ratios 0.975 and 0.968). On the old driver with the same MUX2 they were 809.7 and 682.5 ps against 444.9 and 393.7 ps (ratios 1.820 and 1.734), which fails. The rate search and its OpenSTA cross-check are not built yet (``plan:bench:rate``, ``plan:check:rate_cross_check``).
   * - P2
     - The MUX2's data inverters were lengthened to match the select arcs, which cost a site and slowed the A0 path that limits the block, while every bit boundary is a select edge.
     - medium
     - Data inverters at minimum length and the widest the channel allows (0.72/0.45 and 1.55/0.40 um), and the cell back to 12 sites. The select-against-data balance check is replaced by ``benches/mux_select_check.tcl``, which holds the difference between the delays from a rising and from a falling S, for each Y edge, to less than 50 ps (doc/hv33_mux2_1.rst).
     - ``make mux-select`` in CI, with the largest difference 26.0 ps at tt (Y falling) and 33.0 ps at ss (Y rising), and ``tests/test_mux_select.tcl``. ``make mux-hold`` still passes, and signoff hv33 checks the 12-site layout.
   * - R2.4
     - The rule that every input drives gates only is broken by D of the signed-off flip-flop and latch, which pass through clocked transmission gates with no fight.
     - low
     - The rule names inputs that reach a node held by another driver, which only the old driver's A did.
     - ``make input-load`` on the driver, as row P1.
   * - R2.6
     - The input-load test case sat on the 15 % limit rather than past it.
     - low
     - At most 15 %, with cases at 14.5 and 15.5 %, the slower edge in the rise and then in the fall.
     - ``tests/test_outdrv_load.tcl`` (``outdrv_load_rise_under_limit``, ``outdrv_load_rise_past_limit``, ``outdrv_load_fall_under_limit``, ``outdrv_load_fall_past_limit``, ``outdrv_load_at_limit``), and ``outdrv_load_bench_against_capacitor_and_liberty``, which runs the bench with the driver replaced by a capacitor and compares its edges with the MUX2's Liberty.
