# flutune-classe datasheet

flutune-classe is a self-tuning Class-E power amplifier for the 2.4 GHz ISM
band on SKY130, at transistor level. A single-ended nfet_01v8 switch under
an nfet_g5v0d10v5 common-gate cascode drives a series L2-C2 branch and a
low-pass L-match into 50 ohms at 2.44 GHz. A coil from the common node of
switch and cascode to ground returns the charge that the switch would
otherwise dump at every turn-on. The switch and its final driver are split
into two segments, a fifth and four fifths, so that the larger one can be
turned off by pset for a second output-power setting. At every power-up a
small state machine steps a 4-bit MIM bank at the switch node through its
codes, one per 40 MHz cycle, reads a peak detector at the load through a
sample-and-hold and a StrongARM comparator, and keeps the code whose
reading beats the best held so far.

Every figure below names its source. The power stage's figures come from
the search bench of `signoff run signoff/classe_pa.toml`, with pa_core as
its extracted layout (Magic's extraction, each transistor's fingers merged)
and every other block as a schematic, and from the core bench of
`signoff run signoff/pa_core.toml`, which runs pa_core alone on Magic's own
netlist. Model figures come from the Verilog-A model (models/classe_pa.va)
in the model bench and in `make calmap` and `make records`, and the logic's
from the routed design of `make flow`. Figures that were made on the
previous power stage (R of 16 ohm at the drain, no common-node coil) and
not rerun say so.

## Ports and pins

| port | direction | function |
|---|---|---|
| rf_in | in | RF drive, 0 dBm from 50 ohm, AC-coupled on chip |
| rf_out | out | load, 50 ohm, through a pad and bond wire |
| drain | in | drain rail through the off-chip 100 nH RFC, 0.5 ohm; vpa rises and falls only as the power sequence states (Reset rule and power sequence) |
| vdd | supply | core rail: driver, cascode gate, detector, comparator, logic |
| vss | supply | ground |
| clk | in | 40 MHz calibration clock, through a kit clock buffer |
| rst_n | in | active-low asynchronous reset; its release starts the search |
| done | out | high once the calibrated code is applied |
| b0 to b3 | out | bank code, for observation |
| second output-power setting | not brought out | pa_core's pset is held low inside classe_pa, so both segments of the switch and final driver are always on |

## Operating conditions

| quantity | range |
|---|---|
| core rail vdd | 1.62 to 1.98 V |
| drain rail vpa (through the RFC) | 1.1 to 1.3 V |
| temperature | -40 to 125 C |
| RF drive | 0 dBm available from 50 ohm at 2.44 GHz |
| calibration clock | 40 MHz, 100 ps edges |
| load | 50 ohm |
| supply leads | each rail through 1 nH and 0.2 ohm, as in every whole-circuit bench; the idle rows below are shown with this lead on the core rail |
| sign-off corners | tt (1.8 V, 1.2 V, 27 C); ss_hot (ss, high R and C, 1.62 V, 1.1 V, 125 C); ff_cold (ff, low R and C, 1.98 V, 1.3 V, -40 C) |

## Reset rule and power sequence

rst_n may rise only once vdd, vpa and the RF drive have been within their
ranges for at least 100 ns. The self-biased input stage settles in at most
48 ns after the core rail reaches 90% (startup bench at ss_hot), and the RFC current, the common-node coil's DC block and the
detector take the rest. With rst_n released at this minimum, code 0's
reset slot at ss_hot still rises by 0.005 dB between its halves (search
bench), within the 0.01 dB that every slot is held to.

vdd comes up first, then the drive. vpa is brought up only once the drive
is present, and brought down to 0 V before the drive stops. The stage does
not tolerate the drive arriving or stopping while vpa is up: the thin
switch exceeds its voltage limit when the drive arrives, and the cascode
and the drain exceed theirs when it stops.

While rst_n is low, code 0 is applied and the sample-and-hold tracks code
0's reading. The first rising clock edge after release applies code 1;
codes 1 to 15 take cycles 0 to 14, and the kept code is applied from cycle
15, when done rises: 16 cycles against the limit of 20. A reset in
mid-search restarts it (logic bench).

## Without drive

Without drive the self-biased input stage sits at its own trip point, 55,
56 and 67 mV above the taper's first inverter's at tt, ss_hot and ff_cold
(28 to 91 mV at the crossings; DC operating points), so that inverter's
output rests below 0.4 V, and the taper's second inverter and the final
driver hold both switch gates low. vpa then feeds only the bank's bias
dividers. The idle bench (benches/idle.sp) shows this state in the search
bench's surroundings, with the core rail and the drain rail each through
1 nH and 0.2 ohm, the input stage, taper, extracted pa_core, pa_mid,
pa_outnet, pa_decap and the detector, at code 0. It runs four cases of
200 ns and judges the last 40 ns of each: the supply ramp with no drive,
and the drive stopped within 1 ns at 100 ns, each with vpa up and with vpa
held at 0 V. Figures from the idle bench in `signoff run
signoff/classe_pa.toml` (CI), the crossings from `signoff sim
benches/crossings.toml idle --corner
ss_cold_low,ff_hot_low,ff_hot_high,ff_passives_high,ss_passives_low`:

| figure | tt | ss_hot | ff_cold | crossings |
|---|---|---|---|---|
| switch-gate crossings of vdd/2, every case | 0 | 0 | 0 | 0 |
| switch-gate peak (mV) | 0.001 | 0.007 | 0.001 | at most 0.38 |
| load power, worst case (dBm) | -82.6 | -89.9 | -77.2 | at most -70.3 |
| vpa current with vpa up (mA) | 0.43 to 0.48 | 0.36 to 0.43 | 0.52 to 0.56 | 0.37 to 0.51 |
| vdd current (mA) | 1.26 | 0.77 | 2.50 | 0.14 to 3.65 |

The chain rests in every case at every corner and crossing. With a trip
offset of about 20 mV, as the taper's first inverter had at its usual
Wp/Wn of 2.5, it went on toggling near 300 MHz at ff through the core
rail's lead after the supply ramp and after the drive stopped (Design
failures, "Driver chain oscillates without drive at ff"); the planted fault
taper_ratio_usual shows this again at ff_cold.

## Results

The power stage's rows come from the search bench of signoff/classe_pa.toml,
run one corner at a time (`signoff sim signoff/classe_pa.toml search
--corner tt --samples 0`, and likewise at ss_hot and ff_cold), with
pa_core's extracted layout, fingers merged, and every other block as a
schematic. The sign-off command labels such a run "schematic", and the
tables call it "extracted". core_pout comes from the core bench of
`signoff run signoff/pa_core.toml` on Magic's single-finger extraction, in
the product's surroundings (common-node coil, output network, decoupling,
detector, pads and bond wires). Margin is the distance to the limit at the
worst corner.

| row | tt | ss_hot | ff_cold | limit | margin | source | bench |
|---|---|---|---|---|---|---|---|
| function_tt, cal_error (dB) | 0.000 | -0.011 | -0.008 | at most 0.5 | 0.50 | extracted | search |
| search_cycles | 16 | 16 | 16 | at most 20 | 4 | extracted | search |
| pout (dBm) | 14.26 | 10.36 | 17.11 | at least 10 | 0.36 | extracted | search |
| drain_efficiency (%) | 38.8 | 28.1 | 47.3 | at least 25 | 3.1 | extracted | search |
| h2 (dBc) | -31.8 | -38.7 | -29.5 | at most -20 | 9.5 | extracted | search |
| h3 (dBc) | -45.5 | -46.5 | -45.2 | at most -20 | 25.2 | extracted | search |
| vds_hv (V) | 1.40 | 1.18 | 1.81 | at most 5.5 | 3.69 | extracted | search |
| vdg_hv (V) | 1.62 | 1.37 | 1.84 | at most 5.5 | 3.66 | extracted | search |
| vds_switch (V) | 1.22 | 0.95 | 1.63 | at most 1.98 | 0.35 | extracted | search |
| vdg_switch (V) | 1.68 | 1.49 | 1.88 | at most 1.98 | 0.10 | extracted | search |
| vds_hv_search (V) | 1.53 | 1.28 | 1.94 | at most 5.5 | 3.56 | extracted | search |
| vdg_hv_search (V) | 1.96 | 1.76 | 2.16 | at most 5.5 | 3.34 | extracted | search |
| vds_switch_search (V) | 1.24 | 0.96 | 1.66 | at most 1.98 | 0.32 | extracted | search |
| vdg_switch_search (V) | 1.69 | 1.49 | 1.89 | at most 1.98 | 0.09 | extracted | search |
| total_power (mW) | 97.3 | | | at most 100, tt only | 2.7 | extracted | search |
| pout spread (dB) | **6.75** | | | at most 4 | **-2.75** | extracted | search, three corners |
| core_pout (dBm) | 14.28 | 10.44 | 17.12 | at least 10 | 0.44 | extracted (pa_core alone, single fingers) | core |
| stretch: pout (dBm) | 14.26 | | | at least 12 | 2.26 | extracted | search |
| stretch: drain_efficiency (%) | 38.8 | | | at least 35 | 3.8 | extracted | search |

The locked stress rows (vds_hv to vdg_switch) hold the calibrated code. The
project's rows vds_hv_search to vdg_switch_search hold every device over
every code that the search applies, because the common-node coil raises
the common node's swing. The thin switch comes closest to its limit at
ff_cold, at 1.66 V from drain to source and 1.89 V from drain to gate
against 1.98 V.

pout at ss_hot is met, at 10.36 dBm and 28.1% drain efficiency. The plan
aimed at 10.2 dBm there. The extracted layout loses about 0.3 dB at ss_hot
against the schematic, mostly to the wiring between the cascode's drain
and the common node and to segment b's gate wire (Design failures, "Load
power and drain efficiency miss at ss_hot"). The wider input stage and the
taper that holds the chain off without drive (Without drive) lengthen the
switch's on-time at ss_hot and give 0.28 dB back, so the stage meets its
row by 0.36 dB. The core bench gives 39.7%, 29.3% and 48.0% drain
efficiency at tt, ss_hot and ff_cold, and 0.03, 0.08 and 0.01 dB more load
power than the whole search.

The search bench also prints these figures at the calibrated code:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cal_gain_over_reset_db (dB) | 0.000 | 0.011 | 0.008 |
| calibrated code, best slot's code, codes that won | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| bank span, code 0's slot to code 15's (dBm) | 14.258 to 13.977 | 10.348 to 9.899 | 17.106 to 16.919 |
| bank span (dB) | 0.28 | 0.45 | 0.19 |
| cascode gate ripple, peak to peak (mV) | 75 | 50 | 106 |
| cascode gate mean while the switch is on (V) | 1.776 | 1.603 | 1.946 |
| cascode Vds at its current peak (V) | 0.21 | 0.23 | 0.16 |
| cascode Vgs - Vth at its current peak (V) | 0.77 | 0.67 | 0.96 |
| vdd pin ripple, peak to peak (mV) | 6.6 | 4.6 | 10.1 |
| drain at switch turn-on (V) | 2.16 | 1.71 | 2.66 |
| switch gate on-time (% of the period) | 58.4 | 56.6 | 57.5 |

cal_gain_over_reset_db is the calibrated load power less the reset code's
slot of the same run. The cascode's Vds stays well below its Vgs - Vth at
its current peak, so it stays in triode at every corner.

The detection-path, loop, mismatch, logic and flow rows below come from
`signoff run signoff/classe_pa.toml` in CI on a clean clone with this power
stage (the run named in the README). The model rows are in the README's
results table.

| row | tt | ss_hot | ff_cold | limit | margin | source | bench |
|---|---|---|---|---|---|---|---|
| sh_settling (ns) | 15.6 | 21.7 | 24.6 | at most 25 | 0.4 | schematic | sample |
| cmp_decision (ns) | 0.97 | 1.31 | 0.68 | at most 25 | 23.7 | schematic | compare |
| input_startup (ns) | 37.1 | 48.3 | 28.1 | at most 100 | 51.7 | schematic | startup |
| input_stability (deg) | 87.7 | 82.8 | 95.1 | at least 60 | 22.8 | schematic | loop |
| pick_interior, pick_top (dB) | 0.0002, 0.0000 | 0.0003, -0.0001 | 0.0001, 0.0000 | at most 0.3 | 0.30 | schematic | pick |
| pick_flat (kept code) | 0 | 0 | 0 | at most 0 | 0 | schematic | pick |
| model_agreement (dB) | see the README's results table | | | at most 0.5 | | model against extracted | model |

Rows at one corner, which no process corner reaches:

| row | result | limit | source | bench |
|---|---|---|---|---|
| logic_bench | 0 failures over 16 tables, each also cut short by a reset | 0 | RTL in Icarus | logic |
| logic_reset | 0 unknown output bits over 1247 sample points | 0 | RTL in Icarus | logic |
| flow_routed | 0 violations | 0 | routed cal_fsm, sky130hd | flow |
| setup_slack_slow | 0.157 ns | at least 0 | ss, 100 C, 1.60 V, max RC, 5% derate | flow |
| hold_slack_slow | 0.363 ns | at least 0 | ss, 100 C, 1.60 V, max RC, 5% derate | flow |
| setup_slack_fast | 1.683 ns | at least 0 | ff, -40 C, 1.95 V, min RC, 5% derate | flow |
| hold_slack_fast | 0.198 ns | at least 0 | ff, -40 C, 1.95 V, min RC, 5% derate | flow |

Mismatch rows, fixed-seed samples at tt:

| row | samples | result | limit | source | bench |
|---|---|---|---|---|---|
| cal_error_mismatch | 4 | worst 0.000 dB, code 0 kept in every sample | at most 0.5 dB | extracted | search |
| cmp_threshold_mismatch | 10 | lowest 4.50 mV over the samples and six common modes | above 0 | schematic | compare |
| pick_interior_mismatch | 10 | deficit at most 0.0002 dB | at most 0.3 dB | schematic | pick |
| model_cal_error | 10 | worst 0.075 dB | at most 0.5 dB | model with transistor hold and comparator | model |

The slow flow corner is the kit's ss view at 100 C and 1.60 V and the fast
one its ff view at -40 C and 1.95 V, the nearest that the kit has to
ss_hot and ff_cold. The setup margin at the slow corner is set by the
output budget: the code must reach the bank within 2.5 ns of the rising
edge, because the PA and detector settle before the falling-edge strobe.

## Main curves

The search bench's slots fall with every code at every corner, from 14.26
to 13.98 dBm at tt, 10.35 to 9.90 dBm at ss_hot and 17.11 to 16.92 dBm at
ff_cold, so the optimum still lies below the bank.

Load power and drain efficiency against code at the three corners, codes
forced (`make sweep`, sizing/sweep.py, extracted core, doc/sweep_*.csv).
Code 0 to code 15 runs from 14.25 to 13.97 dBm at tt, 10.35 to 9.89 dBm at
ss_hot and 17.10 to 16.92 dBm at ff_cold, within 0.01 dB of the search's
slots, and code 0's drain capacitance by charge over the off-interval is
3.36 pF at tt.

![load power and drain efficiency against code](sweep.png)

Drain and switch-gate voltage at the calibrated code, code 0 at tt
(sizing/waveforms.py, extracted core): 14.25 dBm and 38.8% drain
efficiency, the drain between 0.14 and 2.49 V and the switch gate between
-0.05 and 1.79 V over the plotted periods. The search bench reads the
drain at 2.16 V when the switch turns on at tt.

![drain and gate waveforms](waveforms.png)

The model's calibration over the supply and temperature grid
(`make calmap`, sizing/calmap.py; table in doc/calmap.csv). Its header
names its run, `signoff sim sizing/model_fit.toml model_own --corner tt
--samples 0 -j 2 --at vdd=1.62,1.8,1.98 --at vpa=1.1,1.2,1.3 --at
temp=-40,27,125`, in which the model takes its parameters from the block
benches at each point at signoff's corner tt (typical process, resistors
and capacitors), with pa_core's extracted layout and the other cells as
schematics, and its constants from sizing/model_fit.json.

On that map the model keeps code 0 at all 27 points of the grid, with a
calibration gain over code 0's slot of 0.000 dB, and its calibrated load
power runs from 12.12 dBm (1.62 V, 1.1 V, 125 C) to 15.75 dBm (1.98 V,
1.3 V, -40 C), 14.23 dBm at the nominal point. The process corners are not
part of this map. ss_hot's 10.36 dBm comes from the transistors. At the
crossings ss_cold_low and ff_hot_low, which the fit leaves out, the model
lies 0.18 and 0.45 dB above the transistors' search (doc/model_crossings.csv,
`make records`).

![calibration map](calmap.png)

The stage's supply-modulation curve on the model at tt (`make records`,
sizing/records.py; doc/supply_modulation.csv). Its header names its run,
`signoff sim sizing/model_fit.toml model_supply --corner tt --samples 0 -j 1
--at kept=0`: the drain rail swept on the model alone, its parameters
from the block benches at signoff's corner tt, vdd 1.80 V and 27 C, at
code 0, which is also the model search's kept code at 1.2 V.

Load power rises from 13.56 dBm at 1.1 V to 15.01 dBm at 1.3 V and the
drain-rail current from 52.2 to 61.1 mA, while the model's drain
efficiency rises only from 39.6% to 40.0%. Every other loss term of the
model scales with vpa squared, as the fundamental does, and the
common-node term does not.

![load power and drain current against vpa](supply_modulation.png)

pa_core's layout (layout/pa_core_picture.py), 147,685 um2, is clean in
Magic and KLayout DRC, matches in netgen LVS and passes
`signoff run signoff/pa_core.toml` (doc/pa_core_layout.png).

![pa_core layout](pa_core_layout.png)

## The model

models/classe_pa.va gives load power, the detector's reading and the
current of both rails against code, vpa, vdd and temperature. It is
continuous-time only. Its equations, with f = 2.44 GHz, Δvdd the core rail
less its reference and ΔT the temperature less 27 C:

| quantity | equation |
|---|---|
| drain capacitance | C_d = C_0 + the steps of the bits that are on |
| bank at the code | C_e,bank and G_bank, the sums of the energy-capacitance and conductance steps of the bits that are on |
| switch overdrive | V_ov = (1 - s_b)(V_ga + Δvdd - V_t) + s_b (V_gb + Δvdd - V_t), s_b = 0.8 the share of the switch on gateb |
| on-fraction | D = (1 - s_b) D_a + s_b D_b |
| stack resistance | Ron = (Ron_cas e^(c_vdd Δvdd) + Ron_sw (vdd_ref - V_t)/V_ov) e^(c_T ΔT) / (2D) |
| turn-on voltage | V_on = vpa (a_on - b_on X/R)(1 - C_opt/C_d) |
| turn-on losses | P_cv = C_e0 V_on^2 f / 2, P_cvb = C_e,bank V_on^2 f / 2 |
| common node | P_mid = C_mid V_m^2 ρ^2 f / 2 + G_mid V_m^2 / 8, V_m = V_mid + Δvdd, ρ = 1 + B_mid / (2π f C_mid) |
| fundamental | P_0 = k_p vpa^2 R / (R^2 + X^2) sin^2(π D) / (1 + a_ron Ron/R) |
| bank loss | β = G_bank (R^2 + X^2) / R, P_f = (P_0 - k_cv (P_cv + P_mid) - k_bank P_cvb) / (1 + β), P_bank = β P_f |
| load power | P_load = η P_f, η = η_net (1 + η_T ΔT) |
| drain rail | I_pa = (P_f + P_bank + P_cv + P_cvb + P_mid + b_cond (Ron/R) P_f) / vpa |
| core rail | I_dd = I_dd,ref vdd / vdd_ref |
| detector | V_det = d0 + d1 A + d2 A^2 + d3 A^3, A = sqrt(2 R_L P_load), through one pole |

Load power peaks where C_d is C_opt, Sokal's finite-Q C1 at R, and falls
on either side; the bank lies above it at every corner. The common-node
term is the energy that the switch discharges at turn-on, that of C_mid
charged to V_mid, the level where the cascode stops conducting, scaled by
ρ^2 for what Lm's susceptance returns before turn-on. The coil's own loss
is taken at half that level. The bank-loss term shares the fundamental with
the bank's resistance, whose loss is G_bank |V_d1|^2 / 2.

The physical parameters come from short block benches at each corner or
sample (benches/model/):

| parameters | bench | measurement |
|---|---|---|
| Ron_cas, Ron_sw, V_t, c_vdd, c_T | ron | DC, both switch gates held at vdd, 100 mA into the drain; a second gate level, a raised vdd and a raised temperature give V_t and the slopes |
| V_ga, V_gb, D_a, D_b, I_dd,ref | drive | transient at RF from a 0 dBm, 50 ohm source through the input stage and taper, drain held near vpa through 20 ohm; each gate's high level is its mean while above vdd/2, its on-fraction the share of the period there |
| C_0, the bits' steps, C_e0 and the bits' energy steps | cap | charge and energy over a 0 to 2 vpa ramp in 200 ps, switch off |
| G_bank's steps | bank | AC at 2.44 GHz, switch off, drain at vpa, code 0 and each bit on alone |
| C_mid, V_mid, G_mid, B_mid | mid | switch off, drain at 2 vpa, the common node floating and then held at seven levels; pa_mid's admittance at 2.44 GHz |
| R, X, η_net, η_T | outnet | AC at 2.44 GHz with pads, bond wire and the detector's tap |
| d0 to d3 | det | readings at seven levels from 6 to 18 dBm, cubic fit |
| C_opt | Class-E routine at R | |

The seven constants that the equations leave free (k_p, a_ron, k_cv,
k_bank, a_on, b_on, b_cond) are fitted once across single-code points of
the transistors at every code at tt, ss_hot and ff_cold by
sizing/model_fit.py (`make model-fit`). a_on and b_on come from the
points' turn-on voltages, b_cond from their drain efficiency and the rest
from their load power. The constants, each corner's parameters, the fit's
error at every point and the code slopes of model and transistors are in
sizing/model_fit.json, with the run that made them. For the model's
agreement with the transistors, see the README's results table.

A slip that starves the final driver (the planted fault
feed_resistor_narrow) lowers the switch gates' high level and on-fraction
in the drive bench, and with them the model's own load power, so the row
model_pout fails.

In a mismatch sample the model bench runs the compare and sample benches
at the seed, the block benches at the seed, and two model searches: the
corner's own model, and a peak case with C_opt at code 8 and the bank's
steps scaled until load power spans twice the least span at which a kept
code could miss model_cal_error's limit. On the corner's own model, as on
the transistors, the optimum lies below the bank, and the transistors'
whole bank spans only 0.28 dB of load power at tt, so that search cannot
test the loop's choice. The peak case and the pick bench's tables, with
1.15 and 1.3 dB between their best and worst codes, are what test it. For
the figures, see the README's results table.

## Spread of calibrated power

The spread over the corners is 6.75 dB (10.36 dBm at ss_hot to 17.11 dBm
at ff_cold, search bench, extracted core). We measured its terms on the
previous power stage, in single-code runs of the power chain, ff_cold
against ss_hot. The drain rail gives 1.45 dB, the output network's
efficiency (81% against 58%, almost all of it the coil's met5 through the
kit's resistor corner and temperature) 1.46 dB, and the stack 4.1 dB, 1.1 dB
of it as the stage's efficiency and 3.0 dB as the current it draws. The
common-node coil and the lower R at the drain raise every corner alike, so
the spread stays near the previous stage's 6.88 dB. The four recorded
attempts are in Design failures ("Spread of calibrated power over the
corners").

## Departures from the specification's topology

- There is no fixed shunt MIM beside the bank. The stack's own drain
  capacitance already exceeds the shunt capacitance that load power wants,
  so it stands in the fixed capacitor's place.
- A coil Lm hangs from the common node of switch and cascode to ground
  through a DC block Cb (cells/pa_mid.sp), with an RC snubber across Cb.
  While the switch is off the drain charges the common node, about 4 pF,
  through the cascode, and the switch dumps that charge at every turn-on.
  Lm returns part of it, as in Mazzanti, Larcher, Brama and Svelto,
  "Analysis of reliability and power efficiency in cascode class-E PAs",
  IEEE Journal of Solid-State Circuits, 2006. Lm is a 1.16 nH met5 spiral
  (2 turns, 250 um outer side, 30 um trace) with a Q of 10 at 2.44 GHz and
  Cb is 40 pF. On the core bench (schematic, code 0) the coil alone raised
  ss_hot from 9.75 dBm and 24.3% to 10.07 dBm and 27.3% (Design failures,
  "Load power and drain efficiency miss at ss_hot"). Cb and the 100 nH RFC
  form a series resonance near 80 MHz through the cascode, which a code
  change rings. The snubber, 40 ohm in series with 80 pF, damps it so that
  code 8's slot settles at ss_hot (Design failures, "Code changes settle
  through the RFC").
- Each bank unit's switched node is biased to a quarter of vpa by a high_po
  divider, with the bias resistor from the drain three times the one to
  ground. Its troughs then stay within about 0.3 V below ground while the
  switch is off, a bit that turns on pulls a quarter of the charge out of
  the drain that a bias at vpa would, and R times the node's capacitance
  is about 0.6 ns, so a bit that turns off recharges its node early in its
  slot (Design failures, "Code changes settle through the RFC").
- The detector is a diode-connected clamp and a source-follower peak
  detector with a two-section RC filter, not a plain diode-connected
  rectifier. The hold must be charged within one code window, which a
  diode tap's RC filter could not do.

## Open items

pout and drain_efficiency at ss_hot are met (10.36 dBm and 28.1%). The
first six items stand in signoff/pending with their reasons. The others
are design-review findings whose fixes are planned.

| item | figure | reason |
|---|---|---|
| pout spread | **6.75 dB** against 4 | drain rail and coil 2.9 dB and stack 4.1 dB on the previous stage; the common-node coil and the lower R raise every corner alike; four recorded attempts (Design failures) |
| bank interior maximum | bank span 0.28, 0.45 and 0.19 dB at tt, ss_hot and ff_cold; cal_gain_over_reset_db 0.000 to 0.011 dB | the optimum lies below the bank at every corner, so the search keeps code 0; keeping code 15 would cost at most 0.45 dB, under the cal_error rows' 0.5 dB, so only the pick bench's tables and the model's peak case test the loop's choice |
| model fit's drain efficiency | beyond the fit's 3-point bound at ss_hot | `make model-fit` converges on load power, but the model's drain efficiency at ss_hot lies further from the transistors' than its bound, so it exits 1; sizing/model_fit.json holds that fit and names the miss |
| comparator at ss_cold_low (ss, -40 C, 1.62 V) | no decision at 0.55 V common mode | a crossing outside the sign-off corners; the detector sits at 0.80 V there, and the pick bench meets its rows |
| sample-and-hold at ss_cold_low | the hold opens 2.5 mV from the detector's reading, against 1 mV | a crossing outside the sign-off corners; the stage before the wider driver chain missed it too, by 1.2 mV |
| search at ff_passives_high (ff, -40 C, 1.98 V, high R and C) | codes 9 and 13 rise 0.0100 dB between their halves, against 0.01 | a crossing outside the sign-off corners; every slot after the reset rises by 0.004 to 0.010 dB there, and the stage before the wider driver chain read at most 0.0092 dB |
| hold dragged by the comparator's input (Design review, DR37) | planned | a larger hold capacitor or a buffer, with the detection path's layout |
| comparator deciding before the detector settles at ff_cold (Design review, DR38) | planned | the decision placed after the detector settles, with the detection path's layout |
| reset synchroniser (Design review, DR39) | planned | asynchronous assertion and synchronous release of rst_n |
| one source for every figure (Design review, DR43) | planned | with the detection path's layout |
| second output-power setting (Design review, DR45) | hardware in pa_core, pset held low | the setting itself and its search at three corners |
| detector slope and pset changes in the second setting (Design review, DR48) | planned | with the second setting |
| CI time with the second setting (Design review, DR49) | planned | with the second setting |
