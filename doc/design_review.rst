===========================================================
design_review.rst: each finding and the test of its fix
===========================================================

Four reviews of Jolt-Replica, each finding with the test or run that shows its fix and where that
stands. R1 to R10 are the review of the plan (shared design review), F1 to F16 the review of the
first transistor loop, cases 1 to 4 the second review of the plan, G1 to G20 the review of the
built design. No limit was eased for any of them.

Tests are named as they stand in the project: a row of ``signoff/jolt.toml`` (the project's own
``[[spec]]`` rows, beside the locked rows of ``signoff/jolt.limits.toml``), a figure that a bench
prints, a pytest test under ``tests/`` (run first by ``make test``), or a scenario of the logic
bench (``logic``). States read:

- **built, met at RUN**: the test exists and its last run met it, with the figures of that run;
- **built, not met at RUN**: the test exists and its last run missed it (its row is on
  ``signoff/pending``);
- **built, not run yet**: the test exists and has not run on the present design;
- **not built yet**: the test does not exist yet (on ``signoff/pending`` with its reason).
- **open**: the fix and its test are being built; the test is named when it lands.

Runs. *dac697e* is ``signoff run signoff/jolt.toml`` on a clean clone at commit dac697e (five
corners, schematics with wire loads, before the junction areas of F16). *logic 62e60eb* is
``signoff sim signoff/jolt.toml logic --corner tt`` at commit 62e60eb (the logic bench around
real-number block models on hand-written typical parameters; its scenarios are listed in
rtl/jolt_ctrl.md): failures 0, 19 scenarios, ``range_fail_flagged`` 1, lock 7.501 us. The
junction areas on every MOS came after dac697e (F16). A *design run* is one
bench at one corner after the areas (``signoff sim``, or a block's own script), named by bench,
corner and commit; it is not a sign-off figure, and "met" after it says only that this run met the
limit. *bd3357e* is the sign-off run (``.ci/run`` on a clean clone) at commit bd3357e: SIGNOFF
OPEN, every row's figure at its corners, faults caught; *33786a4* is the latest such run (the
README's tables). Some design runs below name a commit that is not on main's history: they were
made on the work that commits 48685e2 to 0550449 hold, and those commits were not kept apart.
Such a figure records its run; the sign-off runs made every row's figure again, and where the
latest differs, it stands.

First review of the plan (R1 to R10)
====================================

.. list-table::
   :header-rows: 1
   :widths: 5 28 37 30

   * - id
     - finding
     - test or run that shows the fix
     - state
   * - R1
     - Kvco of a bare PMOS at vctrl is 4 to 13 times the plan and varies 3.5 times over the
       window; bandwidth 1.0 to 5.9 MHz
     - row ``r1_kvco_flat`` (bench vco: local Kvco at vlo, vmid, vhi of every band in use within
       15%); model rows ``bandwidth`` and ``peaking`` judged at vlo and vhi of every band in use
       (``tests/test_loopmodel.py`` checks the loop model's known answers)
     - ``r1_kvco_flat``: built, met at 33786a4: 4.15% tt to 11.31% ff_hot, with the
       oscillator's feed filter (5.9 to 12.5% at dac697e). ``bandwidth``, ``peaking``: built; at the
       pump's DC current met at 33786a4 (1.578 to 2.536 MHz); judged since c19d184 at the
       pump's gain at lock (G11): 3.64 to 4.38 MHz over the five corners, not met
       (``jolt:spec:bandwidth`` on ``signoff/pending``), peaking at most 1.01 dB, met. Planted
       fault ``circuit_c2_tenfold``: caught by row ``lpf_c2`` of bench lpf (16.0 pF against
       at most 1.95), in the sign-off run at 8c738f1 (bench blocks at c19d184).
       ``tests/test_loopmodel.py``: built, met (``make pytest`` on a clean clone at 62e60eb:
       368 passed)
   * - R2
     - window fixed against ground while the tuning PMOS works against VDD: Kvco near 0 at vhi,
       ss_cold
     - row ``r1_kvco_flat`` at ss_cold and ss_hot (Kvco at vhi within 15% of vlo and vmid); bench
       vco prints ``kvco_vhi_min``
     - built, met at dac697e: ``kvco_vhi_min`` 0.268 GHz/V (ss_cold), 0.246 GHz/V (ss_hot); the
       tuner is an lvt PMOS (doc/failures.md, section 3)
   * - R3
     - lock windows bounded by ref edges count fb edges on those edges: a drift step reads as a
       loss
     - logic bench scenario: 3 ns fb phase excursion with no loss; model rows ``drift_no_loss`` and
       ``drift_steps`` (the RTL on the drift ramp); ``crossings`` (fb Gray counter into ref_clk)
     - logic scenario ``phase_step`` (fb 3 ns late for 1 us at N = 18): built, met at logic
       62e60eb (no loss, phase peak 3.18 ns); the fault ``logic_rising_window`` (windows closed
       on the rising edge) is its planted bug (logic 62e60eb with the patch: failures 1,
       ``phase_step`` loses lock). Scenario ``drift``: built, met at logic 62e60eb
       (0 losses, peak 2.88 ns); ``drift_f11`` holds lock with the pump table in
       rtl/icp_table.mem (F11).
       ``drift_no_loss``: built, met at 33786a4 (every N from both temperature ends, 0 losses
       at five corners); ``drift_steps``: built, not met at 33786a4 (0 steps at ff_hot, 1 to 2
       elsewhere; on ``signoff/pending``). ``crossings``: the
       fb Gray count and the other crossings between fb and ref_clk are bounded by set_max_delay
       6.0 ns in flow/jolt_ctrl.sdc and timed by bench flow (setup 2.675 ns, hold 0.137 ns, worst
       of slow and fast; make flow at 62e60eb)
   * - R4
     - search judges range at vmid while coverage is promised at the window edges; code 0 never
       measured
     - rows ``r4_vmid_low`` (slowest band at vmid at most 0.76 GHz) and ``r4_vmid_high`` (fastest
       at least 1.05 GHz); logic bench: references at both range ends pass, out-of-range ones
       flag (``search_flags_range``)
     - ``r4_vmid_low``, ``r4_vmid_high``: built, met at 33786a4: 0.303 to 0.684 GHz; 1.104 GHz
       ss_cold to 1.952 GHz ff_hot. Logic scenarios
       ``range_30mhz``, ``range_70mhz`` (flag) and ``range_end_61mhz``, ``range_end_35mhz`` (pass
       at vfast, vslow): built, met at logic 62e60eb (``range_fail_flagged`` = 1)
   * - R5
     - hold cannot settle the filter from VDD before the first count
     - row ``r5_hold_settle`` (bench hold: vctrl within 10 mV of vmid, vfast and vslow after 16
       reference cycles, from VDD, every corner)
     - built, met at 33786a4: at most 5.90 mV (ss_cold)
   * - R6
     - no way out when the loop or reference misbehaves (divider past its fmax, no lock, lost
       reference)
     - row ``r6_clamp_count`` (bench divider: counts at 1.2 times the VCO at the clamp on code 0);
       row ``r6_clamp_level`` (bench pump: vctrl at or above 0.38 V under a sustained UP); logic
       bench scenarios: lost reference, stuck divider, no lock within the 128-cycle timeout
     - ``r6_clamp_count``: built, met at N = 17, 19 and 20 at five corners (bench divider,
       sign-off run at bd3357e, the rail started at the cells' measured load; fclamp 1.30 to
       2.15 GHz, fmax at N = 20 1.8 to 2.6 GHz). ``r6_clamp_level``: built, not met at 33786a4 (dips to 0.287 to
       0.322 V; F5). ``r6_clamp_response``: built, not met (3.68 to 10.09 ns against 5 ns).
       Logic scenarios ``ref_lost``, ``stuck_div``, ``stuck_latch``, ``no_lock``: built, met at
       logic 62e60eb
   * - R7
     - at a fixed replica current the divider delay goes as vrep; 10 mV of regulator headroom
     - rows ``r7_vrep`` (0.94 to 1.27 V) and ``r7_headroom`` (at least 150 mV), bench divider at
       every corner
     - built, met at 33786a4: ``r7_vrep`` 1.022 to 1.236 V, ``r7_headroom`` at least 442.8 mV
       (ss_cold), ``r7_dropout`` 30.4 to 34.7 mV.
       At dac697e ``r7_vrep`` was not met (1.275 V at ss_cold; F14)
   * - R8
     - the jitter budget's VCO line does not follow from its own phase noise
     - model row ``jitter``; the model bench prints the noise budget by source (ISF transient and
       .noise) at each corner
     - noise budget by source (model/noise.py, tests/test_noise.py): built. ``jitter``: met at
       33786a4, 8.67 ps at tt against 12 (33.8 ps rms before the oscillator's feed filter,
       doc/attempts/jitter_vco_feed.md). The oscillator's phase noise, -91.7 dBc/Hz at 1 MHz,
       still misses the plan's -95 (signoff/pending ``vco_phase_noise``). ``supply_jitter``: not
       met at 33786a4, 117 to 171 ps pp against the stretch 20
   * - R9
     - a buffer cannot correct the duty cycle it is given
     - row ``r9_duty`` (bench loop: clk_out duty 45 to 55%, locked); bench vco prints the
       restorer's ``duty_pct``; row ``outbuf_duty`` (bench blocks)
     - ``r9_duty``: built, met at 33786a4: 49.96 to 50.54% at five corners, locked.
       ``outbuf_duty``: built, met at 33786a4: 49.73 to 51.22% (49.8 to 51.2% at dac697e);
       restorer 49.17 to 51.07% (bench vco at 33786a4)
   * - R10
     - the logic is clocked by the buffered reference, but the top had no such port
     - ``spice/jolt_pll.spice`` has ref_clk and fb as ports; the loop bench probes them; the logic
       bench uses them
     - parent netlist: built. Logic bench: built; its testbench (tb/jolt_tb.sv) clocks jolt_ctrl
       from ref_clk and fb, met at logic 62e60eb

Review of the first transistor loop (F1 to F16)
===============================================

.. list-table::
   :header-rows: 1
   :widths: 5 28 37 30

   * - id
     - finding
     - test or run that shows the fix
     - state
   * - F1
     - the transistor loop run (4.2 us, about 60 minutes a corner) is too long for CI
     - the loop bench's run time at each corner, printed in its log, under 25 minutes a corner
       after a timed pilot; CI's whole time on a clean clone (``.ci/run`` prints it in seconds and
       minutes)
     - preset start: built (band by the binary search on measured bands, filter at the
       band's interpolated lock voltage, a settling run with the pump off, then the 0.5 ns step;
       run time printed; bench limit 60 minutes). At 33786a4 (sign-off run, 1.8 us): the loop
       transient cost 8.5 to 9.5 core-minutes a corner (the README's loop table), under the
       25-minute limit at every corner (``.options klu``; checked at tt, vctrl within
       0.003 uV). The short benches' ngspice run at a lower CPU priority than the loop's, and
       the vco, startup, divider, pump and model benches cost 1.4 to 4 times less a corner than
       before. CI's whole time on a clean clone: 66.4 minutes on 8 cores against 60 in an
       earlier run (doc/failures.md); the time of the final run is named at the
       merge
   * - F2
     - acquisition from vmid, not a phase error, is what the loop run spends its time on
     - loop row ``model_match`` at every corner, from the preset run (band, filter nodes at the
       band's lock voltage, 0.5 ns phase step)
     - built (the phase step against the model from the same preset). At 33786a4, model error
       against 20%: 8.8% tt, 9.0% ss_hot, 7.9% ss_cold, 6.5% ff_cold, 8.6% ff_hot: met; every
       corner locked (ref-to-fb spread 22.1 to 32.2 ps over the last 40 cycles)
   * - F3
     - Icp code 8 (40 uA) leaves ff_hot at vlo at 1.27 MHz, under the 1.3 MHz floor
     - model rows ``bandwidth`` and ``peaking`` at vlo and vhi of every band in use, every corner;
       one Icp table by band (``rtl/icp_table.mem``) read by the RTL and the model
     - table: built (rtl/icp_table.mem, read by rtl/jolt_ctrl.sv with $readmemh and by the model
       bench); generated by model/icp_table.py from bench model's runs at five corners (named in
       the file's header), after the oscillator's feed filter lowered Kvco 7 to 19% (the table
       before it left ss_hot at 1.209 MHz): codes 6 to 11, 30 uA on the fastest band to 55 uA
       on the slowest. Rows ``bandwidth``, ``peaking``: built, met at 33786a4: 1.578 to
       2.536 MHz, peaking at most 1.196 dB
   * - F4
     - the band choice of the loop bench ran on ideal elements (a held vctrl source, an ideal rail)
     - read of every deck behind a loop figure; the loop bench's log names the band's source (the
       model's block measurement or a search on the real hold driver and divider)
     - built: the band comes from the binary search on the measured bands and the
       filter starts at the band's lock voltage from its measured tuning curve, trimmed by the
       loop's own fb rate with the pump off; the log names the source. Read of the decks: not done
       by a reviewer yet
   * - F5
     - the clamp is too slow: vctrl dips to 0.14 to 0.19 V for 20 to 30 ns under a sustained UP
     - row ``r6_clamp_level`` (at least 0.38 V) at every corner, bench pump
     - built, not met at 33786a4: vctrl dips to 0.287 V (ff_hot) to 0.322 V (ss_cold); the
       slow path settles at 0.374 to 0.387 V (0.374 V at ss_hot is itself under 0.38 V). Row
       ``r6_clamp_response`` (own, 5 ns): 3.67 ns ff_cold to 10.09 ns ss_hot, met at ff_cold
       only. History: 0.143 to 0.190 V at dac697e; three fast
       stages alone settled at 0.352 V (tt; attempt 4 of doc/attempts/r6_clamp.md); the slow
       amplifier sets the level and the fast catch acts under it. Open: a clamp reference with less spread than vfast's 11 mV
       (doc/failures.md, section 2.1)
   * - F6
     - the clamp starts inside the window (vfast 0.409 V at ff_hot)
     - row ``pump_mismatch`` (at most 5% over 0.40 to 1.10 V) and ``r6_clamp_count``, every corner
     - ``pump_mismatch``: built, met at 33786a4 at every code of the band table: 2.44% tt to
       4.40% ff_hot (5.24% at ff_hot at dac697e). The catch's onset sits 30 mV under vfast, so it leaks nothing at 0.40 V. The
       clamp's level: not met (F5: 0.287 to 0.322 V). ``r6_clamp_count``: built; at 33786a4 met at
       four corners and missed at ff_cold with the drawn head (F12, on ``signoff/pending``)
   * - F7
     - the fb clock planned for the flow (100 MHz) is slower than fb can run (133 MHz at N = 16)
     - row ``flow_setup_slack`` at the slow corner with fb at 6.0 ns (167 MHz)
     - built, met: bench flow (flow/flow.py) with fb at 6.0 ns: setup slack 2.675 ns at the slow
       corner (ss -40 C 1.60 V), 5.043 ns at the fast one; hold 0.137 ns (make flow and signoff sim
       at 62e60eb). The first flow run missed setup by 3.57 ns at the slow corner (the window
       count's subtraction in ref_clk's 10 ns falling half cycle); mended in the RTL (window count
       registered on the falling edge) and with ABC's adders (doc/flow.md)
   * - F8
     - the project's measurement code has no tests
     - ``tests/test_lock.py`` (edges, pairing, spur, duty, lock rule), ``tests/test_vco_figures.py``
       (coverage, overlap, Kvco), ``tests/test_divider_count.py``, ``tests/test_loopmodel.py``;
       ``make test`` runs them before the sign-off, and CI runs ``make test``
     - built, met: ``make pytest`` on a clean clone at 62e60eb with an empty HOME, 368 passed, no
       listed misses (``tests/test_lock.py``, ``test_vco_figures.py``, ``test_divider_delay.py``,
       ``test_loopmodel.py``, ``test_pump_measure.py``, ``test_noise.py``, the logic bench's and
       the model bench's readers, ``test_rtl_reset.py``, ``test_results.py``). CI's ``make test``
       on a clean clone: not run yet
   * - F9
     - files spoke of how they were made and opened with summaries
     - read of the files: one ruled banner a file, reasons beside the devices, labels for the rest;
       ``git grep -nIiE`` for the words that name how a file was made
     - built, met by reading at 79d48dd: the ``git grep`` finds no file that names how it was
       made; documents, Makefile, CI, tests' plumbing, the deck runner and the leaf netlists open
       with one banner
   * - F10
     - the open list missed parts of the specification
     - CI's printed list (``signoff/pending``) against the specification: rows ``divider_direct``,
       ``mismatch``, ``crossings``, ``rtl_reset``, ``datasheet_port``, ``datasheet_area``,
       ``fault_logic``, ``fault_circuit_model``, ``fault_circuit_short``, ``fault_layout`` and the
       stretch rows with no figure
     - built (the rows are on signoff/pending; ``rtl_reset``, ``fault_logic`` and
       ``fault_circuit_model`` left it when their test and ``[[fault]]`` entries landed;
       ``divider_direct``, ``datasheet_port``, ``datasheet_area``, ``fault_layout`` (the
       replica's open contact, caught by LVS in CI at 2ffe894), ``div_head_drawn`` and
       ``replica_drawn`` left it with the drawn cells; ``flow`` with bench flow,
       ``fault_circuit_short`` with circuit_hold_levels_crossed, ``crossings`` with make crossings
       (its misses are rows crossing_*); ``mismatch`` stays for the window comparators, the pump,
       PFD and divider having rows mm_*). CI prints the list first (.ci/run)
   * - F11
     - band steps are 4 to 7% at the fast codes, so a drift step moves vctrl by up to 0.25 V
     - model rows ``drift_no_loss`` and ``drift_steps`` at every corner, the RTL on the drift ramp
       from the measured band tables
     - ``drift_no_loss``, ``drift_steps``: built; at 33786a4 the drift ramp at every N from
       both temperature ends on the five measured corner tables loses lock nowhere, and steps 2
       times at tt, once at ss_hot, ss_cold and ff_cold, never at ff_hot (``drift_steps`` on
       ``signoff/pending``). The hand-written F11 case (logic scenario
       ``drift_f11``, slow-cold table with 7.5 to 9% steps at codes 0 to 2) lost lock once at the
       earlier 25 uA fast-band current (peak 9.99 ns against the 10 ns count margin); with
       the present table (30 uA) it holds lock, peak 9.37 ns (logic 62e60eb: 1 step, 0 losses), and left
       tb/misses. The margin is 0.6 ns: moving vctrl with the band on a drift step stays open
   * - F12
     - the drawn head was to be judged at a fixed 1.5 GHz; the divider bench tested N = 20 only
     - row ``r6_clamp_count`` at N = 17, 19 and 20; locked row ``head_margin`` on the drawn head
       (``signoff/div_head.limits.toml``), every corner
     - ``r6_clamp_count`` at N = 17, 19 and 20 at vctrl 0.38 V: built; it first
       missed at four corners. Met at five corners with cell 1's flip-flops on vdd (at bd3357e,
       from the rail at the cells' measured load, fmax at
       N = 20 1.8 GHz ss_cold to 2.6 GHz ff). ``head_margin`` on the drawn head
       (layout/div_head.py, DRC clean in KLayout and Magic, LVS 72 devices, extracted; CI at
       2ffe894; implant enclosure clean by layout/implants.py in tests/test_layout_implants.py,
       its extracted netlist the same to the byte as that of e84e48e's head): 1.55 tt, 1.35
       ss_hot, 1.60 ss_cold, 1.10 ff_cold, 1.55 ff_hot, unmet at ff_cold
       and pending with that figure. With the drawn head ``r6_clamp_count`` misses at ff_cold too
       (design run). Both come from cell 2's modulus path through the level shifter, which the
       extracted wiring slowed; six attempts in doc/attempts/head_margin.md (shifter and driver
       resizing kept: 1.15 to 1.55 at ff_hot; the rest not kept)
   * - F13
     - one run gives both the step response and the static phase error, and each spoils the other
     - loop rows ``model_match`` (step response about its settled value) and ``phase_error``
       printed with the model's predicted tail removed, the tail beside it, every corner
     - built (model/lock.py: signed phase, step compared about its settled
       value, tests/test_lock.py). At 33786a4: phase error 91.6 ps tt, 120.4 ps ss_hot and
       105.7 ps ss_cold (over the stretch 100 ps), 58.8 ps ff_cold, 75.1 ps ff_hot, each with the
       model's tail of -22.0 to -32.8 ps beside it; model error 6.5 to 9.0%
   * - F14
     - the replica rail and the regulator's dropout are at their edges (1.275 V, 0.27 V at
       ss_cold)
     - rows ``r7_vrep`` and ``r7_headroom`` and a printed dropout at every corner (bench divider);
       locked row ``ring_vrep`` on the drawn ring (``signoff/replica.limits.toml``)
     - rail met at 33786a4: ``r7_vrep`` 1.022 to 1.236 V, ``r7_headroom`` at least 442.8 mV
       (ss_cold), ``r7_dropout`` at most 34.7 mV. Before the repair, with the areas in: vrep
       1.2754 V and headroom
       146.5 mV at ss_cold, both missed. Ring re-centred and pass device resized since.
       ``ring_vrep`` on the drawn ring (layout/replica.py, DRC clean in KLayout and Magic, LVS
       17 devices, implant enclosure clean by layout/implants.py in tests/test_layout_implants.py;
       extracted, fed by the bias block's schematic): 1.119 V tt, 1.111 ss_hot, 1.236
       ss_cold, 1.151 ff_cold, 1.022 ff_hot, met at five corners (``signoff run
       signoff/replica.toml`` in CI at 2ffe894, SIGNOFF PASS; its planted open contact caught by
       LVS). Drawing moved vrep by under 2 mV at tt (bench divider, 1.1195 V extracted against
       1.1207 V schematic, design runs)
   * - F15
     - the replica bias costs as much current as the four cells (overhead 75 uA)
     - the divider bench prints the cells' current and the overhead apart at every corner; the
       datasheet's section on the port from 1.2 V (``datasheet_port``, with ``divider_direct``)
     - cells and overhead apart: built (ring of two-device stacks at 8 uA from a
       2.5 uA diode, regulator at 10 uA); the rail alone drew 93 to 96 uA with 17.6 to 25.4 uA of
       overhead. Since cell 1's flip-flops moved to vdd the overhead includes them (about 60 uA the
       rail does not track). Both ways in CI at 0af7851
       (datasheet section 8), drawn cells extracted: on the rail cells 39 to 42 uA, overhead 104
       to 128 uA, total 146.6 to 167.6 uA (max/min 1.14), delay -21.0% to +21.9% of tt; the same
       cells on the direct supply (bench ``divider_direct``) 149.7 to 181.3 uA (max/min 1.21),
       delay -23.6% to +31.8%. The rail draws 3 to 14 uA less at every corner
   * - F16
     - the schematics were simulated with no junction capacitance (ad, as, pd, ps at 0)
     - every bench at five corners with the areas in; a read of spice/ shows no MOS without them
     - areas: built; 37 devices had them behind an inline ``$`` comment, which ngspice strips
       (moved ahead of the comments in cp, pfd and refbuf). A read of spice/ at c2c9d50, comments
       stripped, finds all four on every one of the 447 MOS and none behind a comment. Design
       runs with the areas this round: vco, divider, pump, hold, bias, startup and model at five
       corners; blocks at tt and ss_cold; loop at three corners locked. Every bench at five
       corners in a sign-off run: 33786a4 (the README's tables)

Second review of the plan (cases 1 to 4)
========================================

.. list-table::
   :header-rows: 1
   :widths: 5 28 37 30

   * - case
     - finding
     - test or run that shows the fix
     - state
   * - 1
     - the 1 us wait for bias and regulator was assumed, not measured
     - row ``c1_startup`` (bench model's start-up run, the deck and settling rule of
       benches/startup.py: bias levels, vrep and vdiv within 1% in at most 1 us, every corner; a
       bench of its own ran the same deck until the two were one run); the sequencer's wait and the model's ``cold_lock`` count at least the slowest
       measured settle time
     - ``c1_startup``: built, met at 33786a4: 0.286 us ff_cold to 0.564 us ss_cold (bench
       model's start-up run). Sequencer's wait: built, 50
       reference cycles (1 us) in rtl/jolt_ctrl.sv; cold starts at N = 16 to 20 lock in 6.86 to
       7.50 us at logic 62e60eb. ``cold_lock``: built, met at 33786a4: 7.50 us at five
       corners
   * - 2
     - the divider's spread was benched with an ideal replica current
     - bench divider feeds irep and the regulator's bias from the bias block at every corner; rows
       ``div_delay_*`` and ``div_current_*``, goals ``divider_delay_spread_pct`` and
       ``divider_current_ratio``
     - built, met at 33786a4 (drawn cells extracted): delay 122.8 to 189.7 ps, spread 21.9% of
       tt against 25%; current 146.7 to 167.6 uA, max/min 1.14 against 1.6 (at dac697e: 17.0%
       and 1.25)
   * - 3
     - the real logic never runs with corner parameters
     - the model bench runs the RTL with each corner's measured parameters for ``cold_lock``,
       ``drift_no_loss`` and ``drift_steps``, and reads the Icp table from ``rtl/icp_table.mem``
     - logic bench's parameter reader and model mode (``tb/logic.py --params FILE --model``):
       built. The model bench writes each corner's file and runs the RTL on it: built; at
       33786a4 ``cold_lock`` 7.50 us and ``drift_no_loss`` 0 at five corners (F11)
   * - 4
     - the drift ramp had no measured temperature dependence
     - the model bench measures the band table, Kvco, vlo and vhi at -40, 27 and 100 C at the
       corner's process and supply and interpolates along the ramp; rows ``drift_no_loss`` and
       ``drift_steps``
     - built: the model bench measures the drift tables at -40, 27 and 100 C (four bands over the
       reach, the rest by the capacitor law). At 33786a4 (every N from both ends): 0 losses at
       five corners; 0 steps at ff_hot, 1 or 2 elsewhere (``drift_steps`` pending)

Review of the built design (G1 to G20)
======================================

The review of the design as built (shared design review, "Review of the built design"): every
block on transistors with junction areas, the logic, the model and noise budget, the drawn cells
and the flow. G1, G2, G3, G8, G10, G14, G16 and G19 wait for the oscillator and divider
redesigns; the others are built, each with the run behind its state.

.. list-table::
   :header-rows: 1
   :widths: 5 28 37 30

   * - id
     - finding
     - test or run that shows the fix
     - state
   * - G1
     - the oscillator's range is about twice the plan's at the fast corners (code 0 at the clamp
       2.25 GHz at ff_cold), so cell 1's flip-flops run from vdd and the replica saves 3 to
       14 uA
     - bench vco: code 0's frequency at the clamp and its spread over the corners;
       ``head_margin`` and ``r6_clamp_count`` at every corner with cell 1 on vdiv; the divider's
       overhead at most a quarter of its cells' current
     - not built yet (oscillator and divider redesigns; ``head_margin`` and ``r6_clamp_count`` on
       ``signoff/pending``)
   * - G2
     - the ring's supply sensitivity (155 MHz/V at tt, 342 at ss_cold) comes from its current
       sources, with no headroom to cascode them
     - bench vco: supply sensitivity (MHz/V) at every corner as an own row; ``supply_jitter`` at
       every corner
     - not built yet (``stretch_supply_jitter`` on ``signoff/pending``)
   * - G3
     - the oscillator's flicker noise sets the jitter (-91.7 dBc/Hz at 1 MHz; 8.56 of 8.67 ps)
     - phase noise at 1 MHz at tt as an own row (plan: at most -95 dBc/Hz); the budget's lines
       by source
     - not built yet (``vco_phase_noise`` on ``signoff/pending``)
   * - G4
     - the lock flag cannot see a frequency error under about 1.6% (dead pump, heated band end)
     - logic bench scenarios ``dead_pump`` and ``band_end_hot`` (each flags the loss); planted fault
       ``logic_sum_per_window`` (the old rule, caught by ``dead_pump``)
     - built, met in design runs: bench logic at 3e1b64d (0 failures, 28 scenarios); the fault
       caught on a copy of 895b499 (2 failures)
   * - G5
     - the logic bench checks lock only when the flag rises
     - the logic bench's checks at every fb edge while locked (ref less fb edges within one, phase
       under 10 ns) and a locked window of all its fb edges counting exactly 32;
       ``tests/test_rtl_lock_checks.py``; scenario ``fb_jitter``
     - built, met in design runs: bench logic at 3e1b64d; ``logic_rising_window`` caught (26
       failures on a copy of 895b499)
   * - G6
     - the sequencer hangs when the reference returns while the divider is stopped
     - logic bench scenario ``ref_lost_stuck`` (relock after the reference returns with the
       divider stopped, then disable and enable); ``reset_search``, ``n_locked``, ``no_lock``
     - built, met in a design run: bench logic at 3e1b64d (relock 11.0 us after the reference returns)
   * - G7
     - the static phase error is the pump's charge during the reset pulse (-3.08 fC a cycle at
       tt, 68 ps of the loop's 91.6)
     - own row ``pump_net_charge`` (bench pump, five corners, 2.25 fC: 50 ps at 45 uA);
       ``phase_error`` (bench loop) and ``mm_phase_offset`` (30 samples);
       ``tests/test_pump_deck.py`` (``test_charge_*``)
     - built; ``phase_error`` met in design runs at five corners on the pump of 7f911b1 (-53.2 to
       -6.5 ps); ``mm_phase_offset`` met in the sign-off run at 07a05d7 (3 sigma -36.0 to 46.2 ps);
       ``pump_net_charge`` not met at ff_hot (the clamp's leak, ``signoff/pending``)
   * - G8
     - the clamp's onset follows vfast, which moves with skew and mismatch
     - ``r6_clamp_level``, ``r6_clamp_response``, ``pump_mismatch`` and ``mm_pump_mismatch`` at
       their corners and samples
     - not built yet (``r6_clamp_level``, ``r6_clamp_response`` and ``mm_pump_mismatch`` on
       ``signoff/pending``)
   * - G9
     - the pump deck accepts sweeps that did not converge (gminsteps=0)
     - ``model/runlog.py`` on every post script, the deck runner and every deck bench;
       ``tests/test_runlog.py`` (``test_sweep_with_gmin_stepping_off_fails`` and the rest);
       the pump deck steps gmin (``test_charge_section_is_in_the_deck``)
     - built; ``make pytest`` passes at 1b4e5de. The sign-off run at 07a05d7 failed on the check's
       first rule (a gmin chain mended by source stepping read as a failure: doc/failures.md)
   * - G10
     - the regulator rejects nothing at 10 MHz and dips 10% on a load step
     - a regulator bench at every corner: phase margin at 20 and 150 uA, vdiv over vdd at
       10 MHz, the load-step dip, as own rows
     - not built yet
   * - G11
     - ``model_match`` cannot see a wrong sign, a wrong step or a loop gain 1.4 times off
     - ``tests/test_loopmodel.py``: ``test_applied_step_flipped_sign_fails``,
       ``test_applied_step_doubled_fails``, ``test_loop_gain_off_fails_by_the_fitted_factor``,
       ``test_applied_step_right_answer_passes``; ``model_match`` with ``fit_gain`` and
       ``fit_bw_mhz`` printed by bench loop
     - built. In the sign-off runs at d609690 and ce82ad7 the loop ran faster than the model
       (k 1.11 to 1.26, 26.15% at ss_hot): the PFD and pump pass 1.5 to 2.1 times their DC
       current's charge a picosecond near zero offset. The model now pumps their measured
       charge curve (``test_linear_curve_is_the_linear_pump``,
       ``test_doubled_curve_is_twice_the_current``,
       ``test_curve_model_passes_its_own_step_and_the_linear_model_fails_it``,
       ``test_charge_curve_garbled_fails``): met in the clean-clone sign-off run at c19d184,
       1.75 to 4.64% at the five corners, k 0.954 to 0.989 (doc/attempts/model_match.md). Row
       ``bandwidth`` follows at the gain at lock and misses (R1)
   * - G12
     - the filter fit leaves out everything else on vctrl (C2 2.42 pF, not 1.61, at tt)
     - ``tests/test_blocks_model.py``: ``test_fit_vctrl_known_answer``,
       ``test_fit_vctrl_catches_factor_of_two``, ``test_fit_vctrl_garbled_fails``;
       ``tests/test_loopmodel.py``: ``test_shunt_filter_and_phase_margin``; bandwidth and peaking
       (bench model) and ``model_match`` (bench loop) from the fit on vctrl
     - built, met in design runs: bench model at five corners at 38da4aa (C2 on vctrl 2.23 to
       2.94 pF; bandwidth 1.625 to 2.661 MHz)
   * - G13
     - noise lines claim more than they compute
     - ``tests/test_noise.py``: ``test_budget_pump_at_the_loop_offset``,
       ``test_budget_reference_buffer_line``, ``test_no_plan_constants_left``; ``jitter`` (bench
       model, tt) with its lines by source
     - built, met in a design run: bench model at tt at 38da4aa (jitter 9.16 ps; the crystal line
       stays an assumption, so labelled)
   * - G14
     - drift tracking never steps at some corners (``drift_steps`` 0 at ff_hot)
     - ``drift_steps`` and ``drift_no_loss`` at every corner, with a ramp from each temperature
       end at every N
     - not built yet (narrower bands of G1; ``jolt:spec:drift_steps`` on ``signoff/pending``)
   * - G15
     - records cite runs that are not in the history, and some tests cannot fail; a machine
       path in the flow; the filter fault's hunk 4 lines off
     - ``tests/test_lock.py``: ``test_lock_rule_spread_bound`` and
       ``test_lock_rule_frequency_bound`` (both sides of 50 ps and 100 ppm);
       ``tests/test_results.py``: ``test_stretch_row_over_at_one_corner``,
       ``test_row_states_from_the_report``, ``test_table_states_by_row``;
       ``tests/test_flow.py``: ``test_kit_unset_fails_clearly``;
       ``tests/test_fault_patches.py``; ``git cat-file -e HASH^{commit}`` on every cited commit
     - built; tests pass at 1b4e5de; hashes absent from main's history remain only where a run
       cannot be repeated (failure notes, named as folded); the logic plots re-drawn at 9930861
   * - G16
     - narrower bands halve Kvco; the pump and filter were sized for the old gain
     - bandwidth and peaking at five corners; the loop bench's run time at each corner
     - not built yet
   * - G17
     - ``model_match`` still passes a loop gain 1.4 times the model's once the step is the
       applied one
     - ``tests/test_loopmodel.py``: ``test_loop_gain_off_fails_by_the_fitted_factor`` (1.4 and
       0.7 times), ``test_fitted_bandwidth_follows_the_factor``
     - built, met in the clean-clone sign-off run at c19d184 (as G11)
   * - G18
     - with 1.5 to 2.7% band steps the 32-cycle count cannot resolve a band, and lock detect
       refuses a loop that settles outside vlo..vhi
     - logic bench scenarios ``g18_bands_lo`` and ``g18_bands_hi`` on a table of 1.5 to 2.7% steps
       (96 targets); ``slow_ramp`` (no band chatter)
     - built, met in a design run: bench logic at 3e1b64d (96 targets, no search_fail)
   * - G19
     - a switched-capacitor ring current puts a 50 MHz ripple on the oscillator, and one pole
       cannot meet both the spur and the start wait
     - ``ref_spur`` in the loop run with that current in place; a start-up and reference-loss
       run
     - not built yet
   * - G20
     - the whole loop netlist does not start at every divide ratio
     - bench ``loop_start``, row ``loop_start``: the loop netlist's operating point and first
       3 ns at every N from 16 to 20 at every corner, on the band the search picks; cause and
       fix in doc/failures.md
     - built, met: bench loop_start at five corners, 25 of 25 start (design runs at 25a4576;
       clean-clone sign-off run at 8c738f1)
