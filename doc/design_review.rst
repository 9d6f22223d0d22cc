Design review
=============

The plan was reviewed before design work began. The table keeps each
finding with its failing case, its severity, the fix taken in the design or
the reason for none, the test or run that covers it, and its status. Cases
C1 and C2 came from a second reading of the plan and the specification.
DR11 to DR22 came from a reading of the first cut's netlists, waveforms and
measurement code, DR23 to DR27 from a reading of the revised plan, and
DR28 to DR30 from a transistor-level trial of its fixes, and DR31 from a
reading of the model bench's results. Figures are from
schematic runs unless a row says otherwise.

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
       1.7 V of gate drive, so it was widened, to 2970 um in the end, and
       R raised to 16 ohm (see Design failures).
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
     - With the final driver on vdd, |vdg| of the thin switch reaches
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
       corner runs (about 4 CPU-minutes each). A sample runs the block
       benches, the compare and sample benches at its seed and two model
       searches, 1.5 to 2 minutes of wall time a sample in CI. The fault that moves a model
       figure aims at model_agreement.
     - CI's duration in the README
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
     - signoff/pa_core.toml; every whole-circuit run uses the extracted core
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
     - ``make sweep`` at tt, ss_hot and ff_cold; search bench calibration
       gain; Design failures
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
     - sample bench; stand-in cases of a slow and a dead hold
     - see the README's table
   * - DR16
     - The compare bench read a failed measurement as 'did not fire', and its
       common modes missed the detector's output at ss_hot and
       ff_cold.
     - major
     - An explicit decided flag and no figure when undecided; common modes
       from 0.45 to 1.6 V.
     - compare bench; a stand-in case with a shortened trial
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
     - startup bench; a stand-in drift case that must fail
     - see the README's table
   * - DR19
     - Slots started 2.5 ns after the code edge and read settling tails.
     - major
     - Slots start 5 ns after the edge, and the two halves of every slot must
       agree within 0.01 dB or the measurement stops.
     - tests of the search measurement with a settling tail
     - fixed
   * - DR20
     - The RF output and the drain pin had no pad or bond wire in the search
       bench.
     - minor
     - 150 fF of pad and a 1 nH bond wire at rf_out and at the drain pin in
       every bench of the power stage; the match gives 16.1 ohm at the
       drain with them (single-code run at tt).
     - search, sample and core benches
     - fixed
   * - DR21
     - The search deck's own vectors had no known-answer test, cycles printed
       99 when done never rose, tests rebuilt expected values, and
       paths were hard-coded.
     - minor
     - A stand-in classe_pa with known currents and voltages runs through the
       committed deck; no figure when nothing was measured; typed-in
       expected values; PDK_ROOT and ngspice from the environment.
     - pytest
     - fixed
   * - DR22
     - The detector's departure from a plain rectifier was not written down,
       the crossings were neither run nor listed, and several comments
       disagreed with simulation.
     - minor
     - The README states the departure and its reason; ``make crossings``
       runs each block's shortest bench at the crossings
       (doc/crossings.rst); comments were corrected from the runs.
     - reading; ``make crossings``
     - see doc/crossings.rst
   * - DR23
     - A tuning coil's maximum falls at or below code 0 again once code 0's
       own capacitance is counted.
     - critical
     - Code 0's capacitance was written down by part and measured first; the
       coil was then dropped (DR28).
     - Design failures; the sweep
     - closed with DR28
   * - DR24
     - At a coil-shifted maximum the drain's 2f0 susceptance nearly resonates
       with the L2-C2 branch and H2 rises to about -8 dBc.
     - critical
     - No tuning coil; H2 and H3 of every code come from the transient with
       the finite-Q network.
     - h2 row; the sweep's H2 at every code and corner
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
     - spread goal; pout at ss_hot
     - open: spread and ss_hot listed with their best figures
   * - DR28
     - The drain tuning coil costs more than it gains: flat to 0.03 dB at tt,
       drain efficiency at ss_hot from 24.1% to 14.4%.
     - critical
     - No tuning coil; the bank sized for least capacitance at code 0; the
       calibration gain reported as measured; the loop shown on a
       known table.
     - the sweep at three corners; pick bench
     - taken
   * - DR29
     - ss_hot is held back by the stack: the cascode saturates at its 68 mA
       current peak.
     - critical
     - Switch 1000 um, cascode 2970 um, final driver 200/540 um, input trip
       offset lowered so the on-time at ss_hot is 48%. Three attempts
       are recorded in Design failures; ss_hot reaches 9.6 to 9.8 dBm
       and 24.2 to 24.5%, and 24.1% under an ideal drive.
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
