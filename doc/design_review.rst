Design review
=============

The table holds each design-review finding with its failing case, its
severity, the fix taken or the reason for none, the test or run that covers
it, and its status. Figures are from schematic runs unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 27 18 16

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - DR1
     - Ron·Cout of the nfet_g5v0d10v5 cascode is 1.4 to 2.3 ps, not the
       0.8 ps of the first budget, so the stack loses more than planned.
     - critical
     - Ron·W and Cout/W measured first at three gate drives and three
       corners. The cascode also saturates near 0.13 A for 1500 um at
       1.7 V of gate drive, so it was widened, first to 2970 um with R
       raised to 16 ohm (see Design failures), then to 3300 um with the
       common-node coil and R lowered to 13.5 ohm (DR33).
     - ``make tables`` (sizing/tables/switch_*.csv); search bench pout and
       drain_efficiency at ss_hot
     - measured; ss_hot figures in the README
   * - DR2
     - The infinite-Q R overstates power by 0.94 dB at Q = 3, and a
       separate L-match coil loses 18 to 20%.
     - critical
     - sizing/classe.py gives the finite-Q R and C1. The match's series
       reactance is carried by the L2-C2 branch, so there is no LM coil.
     - tests/test_classe.py; search bench at ss_hot
     - fixed
   * - DR3
     - With the load network fixed, load power rises as shunt C falls, so
       the search ends at code 0.
     - critical
     - C2 was swept from 0.7 to 1.5 times its design value. Load power
       falls with shunt C at every C2, because the stack's own drain
       capacitance is already above the optimum. No interior maximum
       exists on these transistors.
     - ``make sweep`` (doc/sweep_tt.csv, doc/sweep_ss_hot.csv,
       doc/sweep_ff_cold.csv, doc/sweep.png)
     - open, listed in signoff/pending
   * - DR4
     - A negative net comparator threshold lets every small downhill step
       win, and the search walks past the optimum.
     - critical
     - pa_cmp has a built-in positive threshold; both StrongARM outputs
       carry equal loads.
     - compare bench prints threshold_mv at six common modes at every
       corner and over 10 mismatch samples (cmp_threshold_mismatch); pick
       bench flat table (pick_flat); the logic bench's tables with steps
       inside a threshold of -6 mV, whose walk the machine follows exactly
       (logic_bench); the model bench's flat peak with each sample's own
       comparator (model_cal_error)
     - covered; the threshold stays at 4.5 to 8.3 mV over the samples
   * - DR5
     - The spread of calibrated power has a floor above 4 dB from the
       drain rail and the coil's metal loss.
     - critical
     - The coil's loss is split 83% metal and 17% substrate from its
       geometry (models/coil.sp). The spread is measured by the search
       bench at three corners and no other row is traded for it.
     - search bench at tt, ss_hot and ff_cold; the spread goal
     - measured, above the limit; listed
   * - DR6
     - With the final driver on vdd, \|vdg\| of the thin switch reaches
       1.98 V at ff_cold.
     - critical
     - The final driver in pa_core runs from its own rail through 8 ohm of poly with a
       damped 40 pF decoupling MIM.
     - vdg_switch at ff_cold in the search bench
     - see the README's table
   * - DR7
     - A registered clear stays high in cycle 0 and ties vdet to ground
       through the S/H.
     - major
     - load replaces clear: code 0 is applied and the S/H tracks while
       rst_n is low; the search steps codes 1 to 15 in 16 cycles.
     - tests/test_cal_logic.py; search bench cal_error and search_cycles
     - fixed
   * - DR8
     - H2 at the load is about -22 dBc without a trap.
     - major
     - No trap was needed: the sweep gives -28 dBc or less over every code
       at tt, ss_hot and ff_cold on the extracted core.
     - h2 row of the search bench; ``make sweep``
     - met at tt
   * - DR9
     - A model bench that ran the whole search in each mismatch sample
       needs hours of CPU.
     - major
     - The model bench runs the transistor search only in its three plain
       corner runs (CPU time per bench in the README). A sample runs the block
       benches, the compare and sample benches at its seed and two model
       searches, 1.5 to 2 minutes of wall time a sample in CI. The fault that moves a model
       figure aims at model_pout_tt_ff_cold (DR36).
     - model bench at three corners and over 10 samples (model_agreement);
       CI's duration in the README
     - taken
   * - DR10
     - Slot and final windows of different lengths give cal_error of
       either sign, and a final window at done carries the RFC's settling.
     - minor
     - Every slot is 24 RF periods from 2.5 ns after its clock edge; the
       final window is 24 periods from 15 ns after done.
     - tests/test_search_post.py
     - fixed
   * - C1
     - Nothing says what must be settled before rst_n rises, so a search
       can run with no RF and keep code 0.
     - major
     - The README states that rst_n may rise only 100 ns after vdd, vpa and
       the RF drive are within range. The search bench releases rst_n at
       exactly that minimum.
     - search bench
     - fixed
   * - C2
     - The wiring between pa_drv_final, pa_switch and pa_bank is never
       drawn, checked or extracted, and its estimated loads vanish once the
       blocks are drawn.
     - major
     - pa_core holds the final driver, the cascoded switch and the bank as
       one drawn leaf, with the gate wire and the drain strap, and its own
       analog configuration.
     - core bench (core_pout), DRC and LVS in signoff/pa_core.toml; every
       whole-circuit run uses the extracted core
     - see the README
   * - DR11
     - Load power falls with every code at every corner, so the search always
       keeps code 0; the cascode's off-state capacitance is about 1.2
       C1 at any R.
     - critical
     - A drain tuning coil was tried and costs more than it gains (DR28), so
       there is none. The bank costs as little as possible at code 0
       (20 um switches a unit, no fixed MIM), code 0's drain
       capacitance is written down by part, and the calibration gain
       is reported as measured.
     - ``make sweep`` at tt, ss_hot and ff_cold; search bench
       cal_gain_over_reset_db; Design failures
     - open: no interior maximum on these transistors; listed
   * - DR12
     - No whole-circuit run has seen a code win, so a dead detector or a
       stuck comparator gives the same cal_error.
     - critical
     - The pick bench drives rf_out from a source whose amplitude follows the
       code from known tables (interior peak, peak at code 15, flat).
       The search bench saves vdet, vhold, track, better and load and
       prints how many codes won.
     - pick bench at every corner and over 10 mismatch samples; the
       comparator fault aims at it
     - see the README's table
   * - DR13
     - The cascode gate sags 0.17 V and ripples 0.56 V peak to peak behind a
       5 pF bypass.
     - critical
     - 60 pF of MIM beside the cascode, about 35 times its coupling
       capacitance.
     - search bench prints the gate's ripple and its mean during conduction
     - fixed; figures in the README
   * - DR14
     - The core rail has no on-chip decoupling and ripples 0.22 V; the sample
       and compare benches had a 10 pF die decap the IP does not
       contain.
     - major
     - 200 pF in classe_pa, half of it damped by 1 ohm; the detection benches
       lost their own decap.
     - search bench prints the vdd pin's ripple
     - fixed; figures in the README
   * - DR15
     - sh_settling could not fail: its band was centred on the hold's own end
       value, and the bench ran at 10 dBm at every corner.
     - major
     - Settling is measured from the code edge to within 1 mV of the settled
       detector reading and must come before the S/H opens, at the
       corner's own load power; no figure when it never settles.
     - sample bench; stand-in cases of a slow and a dead hold in
       tests/test_bench_measures.py
     - see the README's table
   * - DR16
     - The compare bench read a failed measurement as 'did not fire', and its
       common modes missed the detector's output at ss_hot and
       ff_cold.
     - major
     - An explicit decided flag and no figure when undecided; common modes
       from 0.45 to 1.6 V.
     - compare bench; a stand-in case with a shortened trial in
       tests/test_bench_measures.py
     - see the README's table
   * - DR17
     - The bank's off nodes floated below ground, pumped charge at each code
       change, and carried 25 fF of off capacitance.
     - major
     - Each switched node is biased from the drain through res_high_po (about
       5 ns at every bit).
     - search bench stress and slot figures; the sweep
     - fixed: lowest off node 0.34 V at ff_cold
   * - DR18
     - The startup bench's band was referenced to the run's end value, so a
       slow drift passed.
     - major
     - Settled only when the running mean also drifts by less than a fraction
       of the band over the last 50 ns.
     - startup bench; a stand-in drift case that must fail in
       tests/test_bench_measures.py
     - see the README's table
   * - DR19
     - Slots started 2.5 ns after the code edge and read settling tails.
     - major
     - Slots start 5 ns after the edge, and the two halves of every slot must
       agree within 0.01 dB or the measurement stops.
     - tests/test_search_post.py and tests/test_search_standin.py, with a
       settling tail that must stop the measurement
     - fixed
   * - DR20
     - The RF output and the drain pin had no pad or bond wire in the search
       bench.
     - minor
     - 150 fF of pad and a 1 nH bond wire at rf_out and at the drain pin in
       every bench of the power stage; the match is designed with them in
       place (13.5 ohm at the drain since DR33).
     - search, sample and core benches
     - fixed
   * - DR21
     - The search deck's own vectors had no known-answer test, cycles printed
       99 when done never rose, tests rebuilt expected values, and
       paths were hard-coded.
     - minor
     - A stand-in classe_pa with known currents and voltages runs through the
       committed deck; no figure when nothing was measured; typed-in
       expected values. The paths were not all fixed when this row was
       first marked (DR41): the kit and the tools now come from the
       environment (sizing/kit.py), benches/model.py stops with "PDK_ROOT
       is not set", and .ci/run checks every tool and variable before it
       builds.
     - tests/test_search_standin.py; tests/test_search_post.py;
       tests/test_kit.py runs sizing/tables.py with PDK_ROOT unset, checks
       the message and scans the tracked files for machine paths;
       tests/test_model.py; tests/test_ci_run.py
     - fixed; the paths only with DR41
   * - DR22
     - The detector's departure from a plain rectifier was not written down,
       the crossings were neither run nor listed, and several comments
       disagreed with simulation.
     - minor
     - The README states the departure and its reason; ``make crossings``
       runs each block's shortest bench at the crossings
       (see Crossings); comments were corrected from the runs.
     - reading; ``make crossings``; tests/test_crossings.py
     - see Crossings
   * - DR23
     - A tuning coil's maximum falls at or below code 0 again once code 0's
       own capacitance is counted.
     - critical
     - Code 0's capacitance was written down by part and measured first; the
       coil was then dropped (DR28).
     - Design failures; ``make sweep``
     - closed with DR28
   * - DR24
     - At a coil-shifted maximum the drain's 2f0 susceptance nearly resonates
       with the L2-C2 branch and H2 rises to about -8 dBc.
     - critical
     - No tuning coil; H2 and H3 of every code come from the transient with
       the finite-Q network.
     - h2 row of the search bench; H2 of every code and corner in
       ``make sweep``
     - closed with DR28; H2 met
   * - DR25
     - The maximum moves about 2 LSB per 1% of duty, and a bank switch biased
       at vdd sees up to 5.3 V at ff_cold.
     - major
     - Switched nodes biased from the drain; the search bench prints the
       switch gate's on-time and the highest Vds and Vdg of every 5 V
       device over the whole search.
     - search bench at every corner
     - fixed for stress; duty printed
   * - DR26
     - A 20 pF cascode gate bypass still ripples about 0.17 V.
     - major
     - 60 pF in a short loop beside the cascode.
     - search bench cascode gate ripple and mean
     - fixed
   * - DR27
     - The spread floor is about 5.5 to 6 dB, and ss_hot is within 0.6 dB of
       its limit at 14 dBm at tt.
     - major
     - Three recorded attempts at the spread with their measured terms
       (Design failures); load power at tt raised to 13.8 dBm within
       the 100 mW total.
     - search bench: the spread goal and pout at ss_hot
     - open: spread and ss_hot listed with their best figures
   * - DR28
     - The drain tuning coil costs more than it gains: flat to 0.03 dB at tt,
       drain efficiency at ss_hot from 24.1% to 14.4%.
     - critical
     - No tuning coil; the bank sized for least capacitance at code 0; the
       calibration gain reported as measured; the loop shown on a
       known table.
     - ``make sweep`` at three corners; pick bench
     - taken
   * - DR29
     - ss_hot is held back by the stack: the cascode saturates at its 68 mA
       current peak.
     - critical
     - Switch 1000 um, cascode 2970 um, final driver 200/540 um, input trip
       offset lowered so the on-time at ss_hot is 48%. Three attempts
       are recorded in Design failures; ss_hot reaches 9.6 to 9.8 dBm
       and 24.2 to 24.5%, and 24.1% under an ideal drive. The cascode is
       3300 um since DR33.
     - pout and drain_efficiency at ss_hot; the search bench's cascode Vds
       and Vgs - Vth at its current peak
     - open: listed with the best figures
   * - DR30
     - The three plain fixes work (bypass, decoupling, biased bank).
     - note
     - Kept.
     - search bench figures of DR13, DR14 and DR17
     - taken
   * - DR31
     - With the optimum below the bank, the bank spans only 0.31 dB of
       load power at tt (0.14 dB on the model), so cal_error,
       cal_error_mismatch and model_cal_error stay under 0.5 dB whatever
       code the loop keeps: a comparator stuck high keeps code 15 and
       still passes.
     - major
     - No fix within the topology (DR11, DR28). The loop's choice is held
       by the pick bench's tables, whose best and worst codes lie 1.15
       and 1.3 dB apart, at every corner and over 10 samples; the model bench adds a
       flat peak inside the bank in each sample.
     - pick bench; model bench
     - open, listed under bank_interior_maximum
   * - DR32
     - The bank cannot pay at an efficient excess reactance: the load-power
       maximum lies at or below C1 unless the excess reactance is near
       zero or the on-time short, where the stage loses about a fifth of
       its efficiency. Code 0 alone carries several times C1 at the drain.
     - critical
     - No fix within the topology. The premise, that the optimum lies
       below the bank, is written in the datasheet; the bank stays
       minimal, and the loop is proven on tables.
     - pick bench rows pick_interior, pick_top and pick_flat;
       ``make sweep``
     - open, listed in signoff/pending as bank_interior_maximum
   * - DR33
     - On the landed stage ss_hot falls short of its pout row. A coil from
       the switches' common node to ground raises it and cools the
       cascode, but too small a coil lifts the thin switch's Vds over its
       limit at ff_cold, and no variant gives an interior maximum.
     - critical
     - cells/pa_mid.sp: Lm 1.16 nH at Q 10.0 (met5 spiral, 2 turns,
       250 um outer, 85% of its loss in the metal) with a fixed 40 pF Cb.
       R at the drain lowered to 13.5 ohm, L2 2.66 nH, the L-match
       retuned at a loaded Q of 3; cascode 3300 um.
     - search bench pout and drain_efficiency at ss_hot on the extracted
       core; vds_switch_search and vdg_switch_search rows at every corner;
       tests/test_coil.py (Q, metal share, net inductance)
     - see the README's results table
   * - DR34
     - The core bench judged a circuit that the product does not hold: no
       core-rail decoupling, no detector or rf_out wire load, and the
       drain pad on the board side of its bond wire, so it read more load
       power at ss_hot than the whole search.
     - major
     - benches/core.sp carries pa_decap, pa_mid, the detector pa_det and
       the rf_out wire load, with both pads on the die side of their bond
       wires.
     - core bench, row core_pout in signoff/pa_core.toml
     - done; its agreement with the search in the README
   * - DR35
     - Sign-off judges a row as one item over its corners, so while one
       corner of a row stands on the open items, a miss at another corner
       reads open instead of failing.
     - major
     - While a corner of a row stands on the open items,
       signoff/classe_pa.toml carries the same row at its other corners.
     - row model_pout_tt_ff_cold (model_own bench at tt and ff_cold)
     - done
   * - DR36
     - The fault feed_resistor_narrow was caught only because the model
       could not follow the drive: the model took Ron from a DC operating
       point and ignored the drive bench's gate level and on-fraction, so
       its load power stayed put while the transistors' fell.
     - major
     - The model takes the switch gates' high level and on-fraction from
       the drive bench at RF (benches/model/drive.sp); the fault moves the
       model's own load power and fails a project row on it.
     - fault feed_resistor_narrow against row model_pout_tt_ff_cold
     - done
   * - DR37
     - With the S/H open, a fall of vdet drags vhold through the
       comparator's input pair, whose capacitance exceeds the hold
       capacitor's; the effective threshold grows and the held value
       depends on the history.
     - major
     - Planned with the detection path's layout: a larger hold capacitor
       or a buffer between the hold and the comparator.
     - sample bench figure of vhold's change over vdet's with the S/H
       open, as a project row (planned)
     - open (planned)
   * - DR38
     - At ff_cold the comparator decides before the detector has settled
       after a code edge, and the hold enters its band just before the S/H
       opens; an unsettled hold stops the sample bench instead of failing
       sh_settling.
     - major
     - Planned with the detection path's layout: the decision placed after
       the detector settles, the detector's error at the strobe printed,
       and settling required a stated margin before the S/H opens.
     - sample bench figures at every corner, as project rows (planned)
     - open (planned)
   * - DR39
     - rst_n is asynchronous and cal_fsm has no synchroniser, so a release
       near a clock edge can let load, code and done leave reset in
       different cycles.
     - major
     - Planned: a reset synchroniser with asynchronous assertion and
       synchronous release; search_cycles stays within its row.
     - logic bench with releases at several phases of clk; the flow's
       recovery and removal checks (planned)
     - open (planned)
   * - DR40
     - The model's only code-dependent loss was the turn-on loss, so its
       load power fell across the bank by about half the transistors'
       slope, and the flat-peak case of model_cal_error spanned too little
       for the row to fail.
     - major
     - A bank-loss term from an AC bench of the bank at 2.44 GHz
       (benches/model/bank.sp) and a term for the bits' turn-on energy.
       The code slope on the model is 0.255, 0.522 and 0.181 dB against
       the transistors' 0.316, 0.512 and 0.213 dB at tt, ss_hot and
       ff_cold (schematic, forced codes, before the final retune); the
       flat-peak case spans 1.12 dB.
     - model bench, model_cal_error; tests/test_model.py
     - done
   * - DR41
     - Machine paths remained after DR21 was marked fixed: the tables
       script held the paths of ngspice and the kit, a logic test case held
       the kit's, and the model bench fell back to a fixed kit path.
     - major
     - The kit and the tools come from the environment (sizing/kit.py);
       benches/model.py stops with "PDK_ROOT is not set"; .ci/run checks
       every tool and variable before it builds.
     - tests/test_kit.py runs sizing/tables.py with PDK_ROOT unset, checks
       the message and scans the tracked files for machine paths;
       tests/test_model.py; tests/test_ci_run.py
     - done
   * - DR42
     - The calibration gain was taken against a fixed code and so reported
       the slot-to-window offset; the sweep and the model fit wrote their
       own corner headers instead of sign-off's; ``make crossings`` printed
       a dash for a crashed bench.
     - major
     - The calibration gain is cal_gain_over_reset_db, measured against the
       reset code's slot of the same run (benches/search_post.py). The
       sweep, the fit, the calibration map and the crossings run through
       ``signoff sim`` (benches/sweep.toml, sizing/model_fit.toml);
       ``make crossings`` fails on a crashed or silent bench.
     - tests/test_search_post.py; tests/test_crossings.py;
       tests/test_sweep.py; tests/test_model.py
     - done
   * - DR43
     - Figures disagreed between documents, the README and the datasheet
       repeated the same sections, and this table opened with a history
       and named no test in some rows.
     - minor
     - One source for every figure, planned with the detection path's
       layout. This table opens with what it holds and names a test in
       every row.
     - reading; the results generator's test (planned)
     - open (planned); this table's part done
   * - DR44
     - CI ran close to or over its time aim on clean clones; the pick
       bench's mismatch samples and the model bench's transistor searches
       were its largest parts.
     - minor
     - The pick bench shortened (rst_n at 60 ns, the final read 5 ns after
       done, reltol 2e-3: 171 to 117 CPU-s a run); the model bench's
       transistor search shortened (185 to 111 CPU-s at tt), and the fault
       reruns only the model's own bench. Per-bench CPU time in the
       README.
     - pick bench; model bench; CI's duration on a clean clone
     - done; CI's duration in the README
   * - DR45
     - Neither mechanism first planned for the second output-power setting
       works: switching out the match capacitor lowers load power too
       little and costs most of the efficiency, and a higher switch Ron
       does less still.
     - major
     - A segmented switch and final driver, four fifths of them behind pset
       (a header pfet and a gate pull-down), with pset held low; the
       second setting itself is planned.
     - the second setting's search at tt, ss_hot and ff_cold (planned)
     - hardware in the core; setting open
   * - DR46
     - The adopted stage leaves no margin at ss_hot once the extraction,
       the coil's strap and pad, the wider cascode's layout and the
       segmented driver's load are counted.
     - major
     - The power stage's goal is 10.2 dBm at ss_hot on the extracted core
       with the second setting's hardware in place.
     - search bench pout at ss_hot on the extracted core
     - see the README's results table
   * - DR47
     - The rule for Lm ignored Cb, which cancels part of the inductance; a
       small Cb at the MIM's low corner brings the net inductance close to
       the value at which the thin switch fails at ff_cold.
     - major
     - Cb fixed at 40 pF and written beside every point of the sweep; the
       net inductance at the MIM's low corner (11.5% low) is 1.05 nH,
       above the 0.98 nH of the trial's best point.
     - tests/test_coil.py; ``make sweep``
     - done
   * - DR48
     - In the second setting the detector's slope falls with the output
       amplitude and widens the loss bound, and a pset change in
       mid-search leaves the hold above every later reading, so no code
       wins.
     - major
     - Planned with the second setting: enough detector slope at the
       lowest load power of either setting, and a synchronised pset
       change that restarts the search.
     - the second setting's search; a case that toggles pset in
       mid-search; logic bench (planned)
     - open (planned)
   * - DR49
     - The second setting's search at three corners, the drawn detection
       blocks' benches and any second transistor search in the model bench
       would take CI past its time aim.
     - minor
     - Planned: the longest benches shortened first; the second setting at
       every corner in CI only while CI stays within its aim, otherwise at
       tt with the other corners run by a make target and written down.
     - CI's duration on a clean clone (planned)
     - open (planned); CI's time per bench in the README
   * - DR50, DR52
     - The drive arriving or stopping while vpa is up overstresses the
       thin switch, the cascode and the drain.
     - critical
     - The datasheet's power sequence: vpa up after the drive, down
       before it stops.
     - reading; burst bench (planned)
     - documented
   * - DR51
     - Without drive the chain toggles near 300 MHz at ff_cold, through
       the core rail's lead.
     - critical
     - A wider input stage and a taper whose first trip point sits 55 to
       67 mV below the input stage's rest.
     - idle bench; fault taper_ratio_usual
     - fixed
