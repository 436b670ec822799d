Design review
=============

The plan of fagsteer_idac was reviewed before any circuit was designed, by reading the specification and the plan and working concrete cases by hand. No simulation was run in the review itself. R1 to R13 come from the first reading, R14 to R17 from a second one, R18 to R27 from a third reading of the circuit as built, and R28 to R35 from a fourth reading of the repaired circuit and the drawn array. Each fix is part of the plan, and the last two columns give the run that must show it and what that run has shown so far. Figures are from the schematic with estimated wire loads unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Status
   * - R1
     - A replica followed by one common-source stage on VBP is positive feedback, and three high-impedance nodes with 30 pF on VBP are hard to compensate.
     - fatal
     - Replica and two common-source stages, so the loop has three inversions. VBP, with the gate line and its MIM decoupling, is the dominant pole and the middle stage the second.
     - ``bias_loop`` at every corner, ``startup``
     - Run. ``bias_loop``: 76.1, 71.0 and 80.0 deg at tt, slow_cold and fast_hot. ``startup``: 3.4 to 3.6 us in both supply orders. Met.
   * - R2
     - A low-rail follower with its well at AVDD sits 1.3 V above VLOB at slow_cold and leaves 0.5 to 0.7 V for the source and cascode, which need 0.9 V.
     - fatal
     - The follower sits in its own n-well tied to VLO, and VLOB comes from a switch-and-cascode replica so that VLO follows the stack.
     - ``dnl`` (margins at code 1023), ``step`` and ``sine`` at slow_cold
     - Partly run. At code 1023 (``dnl``) every source, cascode, switch and buffer keeps at least 0.11 V beyond Vdsat at every corner, and the unit source at least 0.55 V of VDS. The follower is a thin-oxide device above its rating at fast_hot (open, ``low_rail_rating``). ``step`` at slow_cold settles in 5.87 ns; ``sine`` has been run at tt alone.
   * - R3
     - Level shifters that return to VLO have at most 0.33 V of gate drive at slow_cold and never switch.
     - fatal
     - Shifters swing from 0 to AVDD with hv NMOS pull-downs to AVSS, and the latch takes gate inputs.
     - ``benches/blocks/shifter_delay.sp`` at slow_cold, ``function`` at slow_cold
     - Run. The shifter takes 0.71 ns at slow_cold with VDD at 1.08 V and 0.37 V of pull-down overdrive. ``function`` at slow_cold converts every code within 0.28 LSB.
   * - R4
     - The series buffer can never be in triode, so the node behind an opened switch drains through a buffer that is turning off and leaves a 1 LSB tail 4.5 to 6.5 ns after a step.
     - fatal
     - A keep-alive unit source on each side of every cell, equal at every code, so the node between switch and buffer never floats.
     - ``step`` (``settle_ns``) at every corner
     - Run. ``step`` in CI: 5.97, 5.91 and 6.06 ns at tt, slow_cold and fast_hot. ``cell_path`` with the clock tree as built: 1.90, 2.02 and 1.96 ns for one cell, to 1 % of its 64 uA. Met.
   * - R5
     - Every falling switch gate dumps charge into VLO, so the output error depends on how many cells switched (1 to 2 LSB after a full-scale step, a third harmonic near -63 dBc).
     - serious
     - Each driver toggles a matched dummy load when its cell holds, and VLO's decoupling and follower are sized for 0.1 LSB of error 4 ns after any update.
     - ``step`` (``vlo_kick_mv``), ``sine``, ``benches/blocks/cell_path.sp``
     - Run, open. With the clock tree as built (``cell_path``), the driver draws 69.4 fC on a switching update and 69.6 fC on a hold at tt, 0.3 % apart (4.0 % at slow_cold and 1.8 % at fast_hot), and the latch 67 against 29 fC, so the cell as a whole is 38 to 43 % apart. VLO kicks by 51.9, 46.1 and 54.0 mV at tt, slow_cold and fast_hot, and the output is 0.330, 0.351 and 0.285 LSB off 4 ns after an update that holds its code (``step`` in CI). Project row ``vlo_kick``, open.
   * - R6
     - A gate crossing far above VLO cuts the source off on every transition.
     - serious
     - The gates cross at most 0.3 V above VLO at every corner.
     - ``benches/blocks/cell_path.sp`` (``crossing_above_vlo_v``), ``step`` and ``glitch``
     - Run. With the clock tree as built (``cell_path``), the gates cross 44, 31 and 59 mV above VLO at tt, slow_cold and fast_hot. SRC rises by 47, 39 and 54 mV during a switch, and the cascode keeps 0.156, 0.104 and 0.155 V beyond Vdsat through it. Met.
   * - R7
     - The stdcell Verilog has zero delay and the flow does not time the enables into the latches, so a late enable goes unseen.
     - serious
     - CLKD trails CLKA at the latches by at least 0.5 ns at fast_hot with no logic delay. Setup adds the Liberty clock-to-enable delay. Hold and setup margins are project rows at every corner.
     - ``function`` (``hold_margin_ns``, ``setup_margin_ns``)
     - Run. ``function`` in CI: hold 0.747, 1.012 and 0.543 ns from the later latch edge (R25) and setup 3.94, 3.52 and 4.05 ns at tt, slow_cold and fast_hot, with the Liberty clock-to-enable delay of the corner's logic supply. Met.
   * - R8
     - The settling budget left out the clock path and came to 7.1 to 7.5 ns from the CLK edge.
     - serious
     - Settling is taken from the start of the output transition, and the latency from the CLK edge is printed beside it.
     - ``step`` (``settle_ns``, ``latency_ns``)
     - Run. ``step`` in CI: settling 5.97, 5.91 and 6.06 ns from the start of the transition and latency 1.77, 2.11 and 1.68 ns from the CLK edge at tt, slow_cold and fast_hot. Met.
   * - R9
     - Rounding the 13-in-128 sine to 10 bits leaves a spur at -70.0 dBc, so the 66 dBc stretch leaves 4 dB for dynamic errors.
     - serious
     - Dynamic spurs budgeted at -72 dBc at tt, unary-to-binary skew at most 10 ps, binary drivers carry the unary switch's gate load.
     - ``sine`` at every corner, ``glitch`` at tt
     - Run. ``sine`` in CI: 71.52, 71.61 and 71.53 dBc at tt, slow_cold and fast_hot. ``glitch`` at tt: 6.04 pV*s against the 1 pV*s stretch goal.
   * - R10
     - The run as planned needs about 195 CPU-minutes.
     - serious
     - The whole run is budgeted at 120 CPU-minutes. DC benches drive cell_driver from the bench, ``predict`` uses one .dc sweep, and faults aim at short benches.
     - CI wall time, recorded for each bench in the README
     - Measured, open. A whole-DAC record costs about 3 to 4 s of CPU for each simulated nanosecond at every corner with KLU. slow_cold had looked three times slower because SPARSE never ended its first Newton pass of the operating point there (``doc/notes/whole_dac_run_time.md``). The function bench takes 48 to 55 minutes a corner, CI took 50 minutes on 8 cores, and the sine, dnl and predict benches run outside CI. Superseded by R18, under which every row runs in CI.
   * - R11
     - A failed operating point silently becomes a transient one, and a missed measure keeps an old value.
     - serious
     - Every transient bench starts the latches with .ic and RST_N low, and fails when VBP or the output current at t = 0 differs from the end of the record. Commands exit non-zero on a missed measure.
     - ``tests/test_measure.py`` (``load_whole``), every whole-DAC bench
     - Run. The tests of ``load_whole`` fail a record whose current drifts and pass a supply drop that moves AVDD and VBP together. Every whole-DAC record at tt passed the check with under 0.01 mV and 0.04 %. The first start set each latch's low node to 1.0 V as well as its high node to AVDD. That pulled VLO to 1.0 V in the operating point at slow_cold and fast_hot, and at fast_hot the first readings were taken while VLO recovered, which the check does not read (``doc/notes/bench_start_vlo.md``). The start now sets only the high nodes.
   * - R12
     - With TEST_EN and TEST_CLK through separate synchronisers, the test sequence can start on either of two tester edges.
     - serious
     - Step 0 starts on the first CLKD cycle after the synchronised TEST_EN edge, TEST_BUSY marks it, and step k follows the k-th synchronised TEST_CLK edge after that.
     - logic bench sweeping the TEST_EN to TEST_CLK offset
     - Run in the logic bench: 0 errors in 54,458 compared cycles of the RTL and the netlist together, with the offset swept from 0 to 40 ns. No whole-circuit run reads the cells through the sequencer yet.
   * - R13
     - The power row missed the logic, which draws from no source in d_cosim, and the level shifters.
     - minor
     - ``power_mw`` adds the logic's OpenSTA estimate from the d_cosim record and the typical Liberty, printed apart as ``logic_power_mw``.
     - ``sine`` at tt, ``tests/test_logic_power.py``
     - Run at tt. ``sine`` (``make demo``): 12.44 mW, of which 0.24 mW is the logic estimate, printed apart as ``logic_power_mw``. ``tests/test_logic_power.py`` tests the estimate, and ``tests/test_measure.py`` the command line the sine post gives it; the first sine post called it without its netlist and Liberty and failed.
   * - R14
     - CODE registered on the rising edge of CLKD races a CODE launched from the rising edge of CLK, so 511 to 512 can be captured as 1023 or 0.
     - fatal
     - The input register samples CODE on the falling edge of CLKD, half a period from every CODE change. Setup and hold are referred to the CLK pin.
     - ``function`` with CODE launched 0.6 ns after CLK through 50 ohm
     - Run. The input register captures on the falling edge of CLKD. ``function``, with CODE launched 0.6 ns after CLK, converts every code within 0.28, 0.28 and 0.35 LSB at tt, slow_cold and fast_hot. The 0.76 LSB once read at fast_hot came from the bench's start (``doc/notes/bench_start_vlo.md``). The flow checks CODE against the falling edge with CLK-referred input delays and gives 4.6 ns of setup and 2.3 ns of hold slack on it.
   * - R15
     - A diode load on the replica drain draws 0.9 to 3.3 uA, which the loop adds to IREF, so full scale is 4 to 17 % high and every linearity figure is blind to it.
     - serious
     - No DC load on the replica drain other than IREF, or one whose current a matched copy cancels. A project row holds full scale at 2.046 mA within 2 %.
     - ``dnl`` (``full_scale_ma``) at every corner, ``benches/blocks/bias_cell.sp``
     - Run. The replica current is within 0.08 % of IREF at every corner (``bias_cell``). Full scale is 2.042 mA at tt, slow_cold and fast_hot (``dnl``, run outside CI for its run time).
   * - R16
     - Capacitance-only extraction hides the AVDD drop, and 1.6 ohm of unshared unary feed gives about -0.5 LSB at every major carry.
     - serious
     - One AVDD star point for the replica and both arrays, unshared feeds below 0.2 ohm, and the feed resistances in the DC linearity runs.
     - ``dnl`` and ``predict`` with the 0.2 ohm feeds of ``idac_analog``
     - Partly run. The 0.2 ohm feeds are in every run of ``idac_array``, ``dnl`` included. The drawn unary array has one TopMetal2 star point, and its worst strap path to a quarter is 0.113 ohm (``make layout``, from the strap geometry at the kit's nominal sheet resistance). ``layout/unary_array_feed.sp`` lists every quarter's feed, and no DC bench includes it yet.
   * - R17
     - A level-sensitive start re-enters step 0 while TEST_EN is still high, and the output stays at negative full scale.
     - serious
     - A sequence starts only on a synchronised rising edge of TEST_EN, and normal mode holds until TEST_EN has gone low.
     - logic bench with TEST_EN left high past the end of a sequence
     - Run. The logic bench leaves TEST_EN high past step 36 and checks that normal mode holds. A planted level-sensitive start gives 5,640 errors.

R14 to R17 are the four cases of the second reading. Each held on checking against the plan, so each is fixed in the plan and in the design as the table says.

Third reading
-------------

R18 to R27 come from a review of the whole circuit once it converted at every corner. The reviewers read the netlists and benches and ran the DC benches with the fixed seeds. The fixes below are in the design, and the last column gives what the runs show. "CI" is the run of ``bash .ci/run`` on a clean clone of commit 6a6a389, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Status
   * - R18
     - A whole-DAC transient costs 3.5 to 4.4 s of CPU for each simulated ns and every DC point falls back to gmin stepping, so sine, dnl, predict and full scale run outside CI.
     - fatal
     - The cell driver has 24 devices instead of 38 (2,734 in the whole DAC instead of 3,238). The whole-DAC decks put trtol back to 7, which halves their Newton iterations. The function bench keeps its end points, walking ones, mid-scale and four carries (22 codes instead of 76). The DC benches move the gates gently between codes and start from nodesets on the SRC nodes.
     - CI, every bench's CPU time in the README
     - Run, met but for the wall time. Every row runs in ``signoff run``. In CI on bdca0e1, with the extracted array, a whole-DAC transient cost 1.03 to 1.79 s for each simulated ns, dnl took 9 to 28 s and predict 112 to 124 s at tt (115 s at slow_cold run alone), and the whole CI took 203 CPU-minutes and 54.5 minutes of wall time on eight cores (``doc/notes/run_time.md``). The wall time is still above the specification's 30 minutes (``ci_time`` in ``signoff/pending``). Before, CI on 6a6a389 took 92.5 minutes at 2.5 to 3.3 s for each ns.
   * - R19
     - The whole-DAC decks run at reltol 1e-3 and no run shows that this leaves SFDR where a tighter setting puts it.
     - serious
     - One sine at reltol 1e-4 beside the CI setting.
     - ``sine`` at tt, twice
     - Run. On commit 6676f80 the sine at tt gave 71.518 dBc at reltol 1e-3 and 71.551 dBc at reltol 1e-4 (period means), and 70.100 dBc on the settled levels at both. The runs took 3,238 and 6,190 s of ngspice analysis CPU (``signoff sim signoff/idac.toml sine --corner tt --samples 0``, the second with the reltol of ``benches/include/whole.sp`` set to 1e-4). For trtol the step bench at tt moved settle_ns by 5 ps between 1 and 7 (``doc/notes/whole_dac_run_time.md``).
   * - R20
     - The thin-oxide follower of the low rail sees 1.36 to 1.46 V from source to drain at fast_hot.
     - serious
     - A second lv PMOS (MC) in the follower's drain, with its gate one hv NMOS gate-source voltage below VLOB, shares VLO with the follower.
     - ``step`` (``lv_stress_max_v``) at every corner, ``low_rail_kick``
     - Run. At most 0.824 V across any lv terminal pair at fast_hot in ``low_rail_kick``, and 0.61, 0.59 and 0.77 V at tt, slow_cold and fast_hot in ``step`` in CI. Project row ``lv_rating``, met.
   * - R21
     - With the seeds at slow_cold the least margin beyond Vdsat at code 1023 falls to 0.070 V, and VBUF's trend over the corners runs the wrong way.
     - serious
     - VBUF comes from a switch and buffer replica. The dnl bench reads every cell with VLO at its clocked level.
     - ``dnl`` with its 10 seeds at every corner, project row ``stack_margin``
     - Run, not met. Switches and buffers keep at least 0.15 V. A cascode of sample 10 keeps 0.085, 0.070 and 0.052 V at tt, slow_cold and fast_hot in CI, which VBUF cannot move (``doc/notes/stack_clocked_vlo.md``).
   * - R22
     - VLO kicks by about 54 mV at each update and drifts by 11 mV over a sine record.
     - serious
     - The output error 4 ns after an update and VLO's drift over the record are printed and held by project rows.
     - ``step`` (``kick_error_lsb``), ``sine`` (``vlo_drift_mv``)
     - Run, not met. 0.330, 0.351 and 0.285 LSB 4 ns after an update at tt, slow_cold and fast_hot, and VLO drifts by 4.13, 4.85 and 1.42 mV over the sine record (CI). Three attempts on the low rail are recorded in ``doc/notes/low_rail_follower.md``.
   * - R23
     - The planted circuit fault ran only at a release.
     - serious
     - The function bench is short enough to run twice in CI, and the swapped enables fault runs on it.
     - the fault in CI
     - Run in CI: the patched copy fails ``function_typical``.
   * - R24
     - The whole netlist lacks the wire loads of the switch gates, CLKA, CLKAB, T and TB, and AVSS and VSS are ideal.
     - serious
     - 10 fF on each of the 72 gate nets, 360 fF on each clock and toggle line, and 0.2 ohm in each return.
     - every whole-DAC bench
     - Run in every whole-DAC bench.
   * - R25
     - Hold was taken from CLKA alone, while CLKAB closes the latch up to 0.4 ns later.
     - serious
     - Hold from the later of CLKA rising and CLKAB falling, setup from the earlier opening edge.
     - ``function`` at every corner
     - Run. Hold 0.747, 1.012 and 0.543 ns and setup 3.94, 3.52 and 4.05 ns at tt, slow_cold and fast_hot (``function`` in CI). Met.
   * - R26
     - The whole-DAC operating point is not the reset state.
     - serious
     - The toggle stage is set with ``.ic``, every node has a 1e12 ohm shunt, and the bias and SRC nodes get nodesets. The bridges start at 0 V. The bench prints how far VLO and the supply power move before the first clock edge.
     - every whole-DAC bench, project row ``reset_state``
     - Run. 0.004, 0.003 and 0.004 mV of VLO movement at tt, slow_cold and fast_hot (``step`` in CI), against 42 to 54 mV before (``doc/notes/reset_operating_point.md``). Met.
   * - R27
     - The block benches behind R4 to R6 returned the clock tree to VLO.
     - serious
     - cell_path, clock_path and low_rail_kick use the tree as built.
     - ``cell_path``, ``clock_path``, ``low_rail_kick``
     - Run. R4 to R6 and R20 above are restated from the reruns. CLK to CLKA took 1.028 ns at slow_cold against the 1.0 ns budget, and 0.942 ns since the clock shifter was resized (``doc/notes/clock_shifter_speed.md``). clock_path runs in CI as project row ``clock_path_delay``.

Fourth reading
--------------

R28 to R35 come from a reading of the repaired circuit and the drawn array. Figures are from the schematic, from ``signoff sim signoff/idac.toml BENCH --corner C`` on the merged design, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Status
   * - R28
     - ``kick_error_lsb`` compared the output 4 ns after a hold update with the same period's end, which still holds most of VLO's slow recovery, so it read about half the error.
     - serious
     - The step bench stops its clock after the last update and runs 80 ns on. The error is read against the held code's static level, and the offset of the period's end and the settling against that level are printed beside it (``doc/notes/kick_static_level.md``).
     - ``step`` at every corner
     - Run, not met. 0.506, 0.531 and 0.458 LSB at tt, slow_cold and fast_hot with the latches on their own low rail (CI on bdca0e1, extracted array), against 0.652, 0.681 and 0.590 LSB on the schematic before it. The period's end sits 0.25, 0.27 and 0.23 LSB from the static level. settle_ns is 5.08, 3.43 and 5.52 ns against the period's end, and 5.67, 5.26 and 5.72 ns against the static level (``vlo_kick`` in ``signoff/pending``).
   * - R29
     - The stack margin was read at DC with VLO below its clocked level, and the cascode kept 0.065 V at the full-scale step.
     - serious
     - The step bench prints the least margin of every ON source, cascode, switch and buffer over its record (row ``stack_margin_clocked``). The dnl bench sets VLO at its clocked peak. RT in bias_gen went to 64 um and the low-rail follower to 1360 um (``doc/notes/stack_clocked_margin.md``).
     - ``step`` at every corner, ``dnl`` with its 10 seeds
     - Run, partly met. A third attempt gave the VLOB replica's MT 30 fingers and MX 16 um, so that a sink error moves VLO less. With the seeds at DC the least margin is now 0.164, 0.151 and 0.111 V at tt, slow_cold and fast_hot (``stack_margin`` met, extracted array, ``signoff sim signoff/idac.toml dnl --corner C --samples 10``), against 0.116, 0.098 and 0.088 V. Over the step record, with the latch rail of ``vlo_settled`` in, it is 0.144, 0.140 and 0.069 V, the last the switch of binary cell 2 at fast_hot (``stack_margin_clocked`` in ``signoff/pending``).
   * - R30
     - Every binary cell used the unary switch pair, so binary cell 0's SRC node recovered in 1.8 ns and made most of a 6.0 pV*s mid-scale glitch.
     - serious
     - Each binary cell has its own switch pair and buffer at the unary current density (``binary_switch0`` to ``binary_switch4``), with a dummy gate that keeps its gate crossing within 1 ps of a unary cell's. The glitch bench also prints the area of a full-scale hold (``doc/notes/binary_switch_glitch.md``).
     - ``glitch`` at tt
     - Run. 1.014 pV*s at tt against 6.09 before, so the stretch goal of 1 pV*s is missed by 0.014. The full-scale hold gives 8.52 pV*s, which is the VLO kick that every update shares (R28).
   * - R31
     - The latch output floated between CLKA rising and CLKAB falling and rose to 3.79 V with AVDD at 3.60 V at fast_hot. No row read the hv devices' stress.
     - serious
     - The latch's write NMOS and keeper PMOS take a local inverter of CLKA, and the write clock PMOS is narrower. The step bench prints a bound on every hv device's terminal voltage, and three project rows hold it within the corner's AVDD. Hold is read from both latch inputs.
     - ``step`` at every corner, ``cell_path`` at fast_hot
     - Run, partly met. The latch output now rises 89 mV above AVDD in ``cell_path`` at fast_hot, against 192 mV. The step bench reads every terminal pair of every hv device, generated from the netlists by ``tools/hv_stress.py``. It read 3.82, 3.64 and 3.93 V at tt, slow_cold and fast_hot, set by floating stack nodes in the toggle latch of ``clock_tree`` and by the cross-coupled PMOS of ``clock_shifter``. A pass-gate toggle flip-flop, keepers in the shifter and the cell latch's keeper clock device at AVDD took it to 3.44, 3.25 and 3.80 V (``doc/notes/hv_rating.md``). The three rows stay in ``signoff/pending`` and carry their three records as ``out_of_reach`` in ``signoff/idac.toml``, because every rail-to-rail stage overshoots its rail at its input's edge.
   * - R32
     - The d_cosim bridges ran at 1.2 V at every corner, because the subcircuit's default won over the corner's parameter.
     - serious
     - ``idac_top`` passes ``vdd_logic`` to ``xlogic``.
     - ``function`` at every corner
     - Run. function at slow_cold gave 0.133 LSB, hold 1.029 ns and setup 3.52 ns, against 0.132, 1.012 and 3.52 before.
   * - R33
     - Magic's flat extraction of the array names each finger apart and costs up to 25 times the schematic's CPU.
     - serious
     - A merged netlist with the schematic's names and Magic's capacitance.
     - ``step`` and ``dnl`` on the extracted array
     - Built: ``make extracted`` writes the merged netlist (155 devices, 923 capacitors, 132 AVDD strap resistors), and both configurations simulate it. ``step`` at tt (``signoff sim signoff/idac.toml step --corner tt``, with the CI run on the same machine) took 209 s of ngspice analysis time against 205 s for the schematic beside it, 1.02 times, and read kick_error_lsb 0.684 against 0.652, settle_ns 5.76 against 5.75; that netlist had not yet the strap resistors or the longer Metal3 tracks. The 10 fF output routes moved to ``spice/idac_array.sp``. The unary array's own dnl row runs on it (0.257 LSB worst at slow_cold, 10 seeds, ``signoff sim signoff/unary_array.toml dnl --corner slow_cold --samples 10``). In CI on bdca0e1 every row of idac simulated it at every corner and seed, and unary_array passed, with its DNL at 0.329 LSB worst (slow_cold, seed 3).
   * - R34
     - Nothing checks the common centroid of the drawn array.
     - serious
     - Compute each quarter's place once and assert every centroid in the script.
     - ``make layout``
     - Built: the places are computed once, and the script stops before the GDS unless every cell's centroid is the grid's centre within 5 nm. The planted ``tests/faults/centroid_off_by_one.patch`` is caught (all 31 cells 2.2 um off) in ``tests/test_layout.py``.
   * - R35
     - The binary cells lie outside the drawn array.
     - moderate
     - Place them in the spare site, or record why not.
     - layout note
     - Recorded why not in ``doc/notes/unary_array_layout.md`` (another cell's devices and five drains in the spare sites), with the carry error bound 31 g D LSB for a gradient g over a distance D; the binary array's place is not drawn. The Metal3 drain tracks now all run to the top row, so every quarter lies under the same 16 tracks.

Changes after the review
------------------------

Two changes were made to the plan during design. Each was checked against the failing cases above before it was made.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Cases it touches
   * - The clock tree returns to AVSS, so CLKA, CLKAB and the toggle pair swing from 0 to AVDD.
     - The tree put 5 pC a cycle into VLO half a period after each update, inside the settling window. The latch's clocked NMOS, with sources at VLO, are turned off harder by a gate at 0 V.
     - R5 (less charge into VLO), R7 (CLKA edges move, so the margins were rerun at tt), R8 (settling went from 33.6 to 6.0 ns at tt).
   * - The DC benches drive the switch gates at the levels of DB and D, and leave the drivers out.
     - 36 drivers in the operating point made every DC point a long Newton search, and the plan's DC benches could not finish. A driver draws no DC current and holds its gates at AVDD or VLO.
     - R10 (run time), R15 and R16 (full scale and feeds are read the same way).
