# flutune-classe datasheet

flutune-classe is a self-tuning Class-E power amplifier for the 2.4 GHz ISM
band on SKY130, at transistor level. A single-ended nfet_01v8 switch under
an nfet_g5v0d10v5 common-gate cascode drives a series L2-C2 branch and a
low-pass L-match into 50 ohms at 2.44 GHz. At every power-up a small state
machine steps a 4-bit MIM bank at the switch node through its codes, one
per 40 MHz cycle, reads a peak detector at the load through a
sample-and-hold and a StrongARM comparator, and keeps the code whose
reading beats the best held so far.

Every figure below names its source: the whole-circuit search and the
block benches of `signoff run signoff/classe_pa.toml` in CI, with pa_core
as its extracted layout (fingers merged) and every other block as a
schematic; the Verilog-A model (models/classe_pa.va) in the model bench and
in `make calmap` and `make records`; or the routed logic from `make flow`.

## Ports and pins

| port | direction | function |
|---|---|---|
| rf_in | in | RF drive, 0 dBm from 50 ohm, AC-coupled on chip |
| rf_out | out | load, 50 ohm, through a pad and bond wire |
| drain | in | drain rail through the off-chip 100 nH RFC, 0.5 ohm |
| vdd | supply | core rail: driver, cascode gate, detector, comparator, logic |
| vss | supply | ground |
| clk | in | 40 MHz calibration clock, through a kit clock buffer |
| rst_n | in | active-low asynchronous reset; its release starts the search |
| done | out | high once the calibrated code is applied |
| b0 to b3 | out | bank code, for observation |

## Operating conditions

| quantity | range |
|---|---|
| core rail vdd | 1.62 to 1.98 V |
| drain rail vpa (through the RFC) | 1.1 to 1.3 V |
| temperature | -40 to 125 C |
| RF drive | 0 dBm available from 50 ohm at 2.44 GHz |
| calibration clock | 40 MHz, 100 ps edges |
| load | 50 ohm |
| sign-off corners | tt (1.8 V, 1.2 V, 27 C); ss_hot (ss, high R and C, 1.62 V, 1.1 V, 125 C); ff_cold (ff, low R and C, 1.98 V, 1.3 V, -40 C) |

## Reset rule

rst_n may rise only once vdd, vpa and the RF drive have been within their
ranges for at least 100 ns. The self-biased input stage settles in at most
48 ns after the core rail reaches 90% (startup bench at ss_hot), and the
RFC current and the detector take about 20 ns more. While rst_n is low,
code 0 is applied and the sample-and-hold tracks code 0's reading. The
first rising clock edge after release applies code 1; codes 1 to 15 take
cycles 0 to 14, and the kept code is applied from cycle 15, when done
rises: 16 cycles against the limit of 20. A reset in mid-search restarts
it (logic bench).

## Results

Figures from `signoff run signoff/classe_pa.toml` and
`signoff run signoff/pa_core.toml` in CI on a clean clone. "Extracted" is
the whole circuit with pa_core's extracted layout and every other block
as a schematic; the sign-off command labels such a run "schematic".
Margin is the distance to the limit at the worst corner.

| row | tt | ss_hot | ff_cold | limit | margin | source | bench |
|---|---|---|---|---|---|---|---|
| function_tt, cal_error (dB) | -0.002 | -0.015 | -0.005 | at most 0.5 | 0.50 | extracted | search |
| search_cycles | 16 | 16 | 16 | at most 20 | 4 | extracted | search |
| pout (dBm) | 13.68 | **9.64** | 16.53 | at least 10 | **-0.36** | extracted | search |
| drain_efficiency (%) | 36.6 | 26.2 | 44.0 | at least 25 | 1.2 | extracted | search |
| h2 (dBc) | -31.4 | -39.9 | -28.6 | at most -20 | 8.6 | extracted | search |
| h3 (dBc) | -45.9 | -46.9 | -45.3 | at most -20 | 25.3 | extracted | search |
| vds_hv (V) | 1.61 | 1.28 | 2.12 | at most 5.5 | 3.38 | extracted | search |
| vdg_hv (V) | 1.63 | 1.38 | 1.84 | at most 5.5 | 3.66 | extracted | search |
| vds_switch (V) | 0.94 | 0.80 | 1.14 | at most 1.98 | 0.84 | extracted | search |
| vdg_switch (V) | 1.71 | 1.47 | 1.91 | at most 1.98 | 0.07 | extracted | search |
| total_power (mW) | 90.8 | | | at most 100, tt only | 9.2 | extracted | search |
| pout spread (dB) | **6.88** | | | at most 4 | **-2.88** | extracted | search, three corners |
| sh_settling (ns) | 16.3 | 20.0 | 24.6 | at most 25 | 0.4 | schematic | sample |
| cmp_decision (ns) | 0.97 | 1.31 | 0.68 | at most 25 | 23.7 | schematic | compare |
| input_startup (ns) | 34.2 | 45.3 | 27.5 | at most 100 | 54.7 | schematic | startup |
| input_stability (deg) | 87.7 | 79.9 | 101.7 | at least 60 | 19.9 | schematic | loop |
| pick_interior, pick_top (dB) | 0.000 | 0.000 | 0.000 | at most 0.3 | 0.3 | schematic | pick |
| pick_flat (kept code) | 0 | 0 | 0 | at most 0 | 0 | schematic | pick |
| model_agreement (dB) | 0.078 | 0.272 | 0.232 | at most 0.5 | 0.23 | model against extracted | model |
| core_pout (dBm) | 14.07 | 10.17 | 16.77 | at least 10 | 0.17 | extracted (pa_core alone) | core |
| stretch: pout (dBm) | 13.68 | | | at least 12 | 1.68 | extracted | search |
| stretch: drain_efficiency (%) | 36.6 | | | at least 35 | 1.6 | extracted | search |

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
| cal_error_mismatch | 4 | worst -0.0014 dB, code 0 kept in every sample | at most 0.5 dB | extracted | search |
| cmp_threshold_mismatch | 10 | lowest 4.50 mV over the samples and six common modes | above 0 | schematic | compare |
| pick_interior_mismatch | 10 | code 10 kept in every sample, deficit under 0.0001 dB | at most 0.3 dB | schematic | pick |
| model_cal_error | 10 | worst 0.044 dB (flat peak), 0.000 on the corner's own model | at most 0.5 dB | model with transistor hold and comparator | model |

The slow flow corner is the kit's ss view at 100 C and 1.60 V and the fast
one its ff view at -40 C and 1.95 V, the nearest that the kit has to
ss_hot and ff_cold. The setup margin at the slow corner is set by the
output budget: the code must reach the bank within 2.5 ns of the rising
edge, because the PA and detector settle before the falling-edge strobe.

## Main curves

Load power and drain efficiency against code at the three corners, codes
forced (`make sweep`, sizing/sweep.py, extracted core). Load power falls
with every code: the optimum lies below the bank.

![load power and drain efficiency against code](sweep.png)

Drain and switch-gate voltage at the calibrated code, code 0 at tt
(sizing/waveforms.py, extracted core). The drain is still near its peak
when the switch turns on.

![drain and gate waveforms](waveforms.png)

The model's calibration over the supply and temperature grid
(`make calmap`, sizing/calmap.py, model with block benches at each point,
typical process; table in doc/calmap.csv).

At typical process the model keeps code 0 at all 27 points of the grid,
with a calibration gain of 0.000 dB, and its calibrated load power runs
from 11.2 dBm (1.62 V, 1.1 V, 125 C) to 15.2 dBm (1.98 V, 1.3 V, -40 C);
13.6 dBm at the nominal point. The process corners are not part of this
map; ss_hot's 9.64 dBm comes from the transistors.

![calibration map](calmap.png)

The stage's supply-modulation curve on the model at tt (`make records`,
sizing/records.py; doc/supply_modulation.csv).

Load power rises from 12.93 dBm at 1.1 V to 14.38 dBm at 1.3 V and the
drain-rail current from 47.7 to 56.4 mA, with the model's drain
efficiency flat at 37.4%, because each of its loss terms scales with
vpa squared.

![load power and drain current against vpa](supply_modulation.png)

pa_core's layout (layout/pa_core_picture.py), 151,550 um2, DRC clean in
Magic and KLayout and matched in netgen LVS.

![pa_core layout](pa_core_layout.png)

## The model

models/classe_pa.va gives load power, the detector's reading and the
current of both rails against code, vpa, vdd and temperature. It is
continuous-time only. Its equations, with C_d the drain capacitance of
the code and f = 2.44 GHz:

| quantity | equation |
|---|---|
| drain capacitance | C_d = C_0 + the steps of the bits that are on |
| turn-on voltage | V_on = vpa (a_on - b_on X/R)(1 - C_opt/C_d) |
| turn-on loss | P_cv = C_d V_on^2 f / 2 |
| fundamental | P_f = k_p vpa^2 R / (R^2 + X^2) / (1 + a_ron Ron/R) - k_cv P_cv |
| load power | P_load = eta P_f |
| drain rail | I_pa = (P_f + P_cv + b_cond (Ron/R) P_f) / vpa |
| core rail | I_dd = I_dd,ref vdd / vdd_ref |
| detector | V_det = d0 + d1 A + d2 A^2 + d3 A^3, A = sqrt(2 R_L P_load), through one pole |

Load power peaks where C_d is C_opt, Sokal's finite-Q C1 at R, and falls
on either side; the bank lies above it at every corner. The physical
parameters come from short block benches at each corner or sample
(benches/model/): the stack's Ron and its slope in vdd and temperature
(DC, switch gate held high), code 0's drain capacitance and each bit's
step (charge over a 0 to 2 vpa ramp, switch off), the network's R, X and
efficiency into the load and its temperature slope (AC at 2.44 GHz), the
detector's reading at seven levels from 6 to 18 dBm, and the core rail's
current. Values at the corners:

| parameter | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| Ron (ohm) | 2.43 | 5.60 | 1.35 | ron |
| C_0 (pF) | 4.41 | 4.43 | 4.45 | cap |
| bit 3's step (fF) | 351 | 415 | 296 | cap |
| C_opt (pF) | 0.914 | 0.898 | 0.869 | Class-E routine at R |
| R (ohm) | 16.02 | 16.32 | 16.87 | outnet |
| X (ohm) | 11.55 | 14.56 | 8.28 | outnet |
| network efficiency | 0.712 | 0.580 | 0.815 | outnet |
| detector slope at the model's load power (mV/dB) | 114 | 66 | 144 | det, cubic fit |
| core-rail current (mA) | 14.3 | 11.6 | 16.5 | drive |

The six constants that the equations leave free are fitted once across
the code sweeps of tt, ss_hot and ff_cold by sizing/model_fit.py
(`make model-fit`), which commits them with the corners' parameters in
sizing/model_fit.json: k_p 0.958, a_ron 3.41, k_cv 0.160, a_on 3.51,
b_on 1.54, b_cond 0.328. The fit's worst error over the 48 sweep points
is 0.20 dB. k_p lies near the 1.08 of the finite-Q Class-E design for
this form.

The fit trades the code slope against the corners' levels: across the
bank the model's load power falls by 0.14 dB at tt, 0.24 at ss_hot and
0.11 at ff_cold, against 0.31, 0.54 and 0.21 dB on the transistors
(`make sweep`). The calibrated code is 0 on both at every corner, so the
agreement row compares code 0.

The model assumes that the switch gate reaches its high level every
cycle; the model bench prints the gate's high level and on-fraction from
the drive bench beside its figures. A slip that starves the final driver
(the planted fault feed_resistor_narrow) leaves the model at 13.61 dBm
while the transistors fall to 10.06 dBm at tt, and model_agreement fails.

In a mismatch sample the model bench runs the compare and sample benches
at the seed, the block benches at the seed, and two model searches: the
corner's own model, and a flat peak with C_opt at code 8, whose codes lie
within 0.05 dB of the peak. Over the ten samples the comparator's
threshold ran from 4.50 to 7.51 mV, seven of the ten below the 6.67 mV
that it has without mismatch (negative offsets), and the S/H pedestal from 1.49 to 1.63 mV; the flat peak
kept code 0, 0.044 dB below code 8, in every sample. The whole bank spans
0.14 dB of load power on the model at tt and 0.31 dB on the transistors,
so model_cal_error cannot reach its limit at tt whatever the loop keeps;
the pick bench's tables, with 1.15 and 1.3 dB between their best and
worst codes,
are what test the loop's choice.

## Spread of calibrated power

The spread over the corners is 6.88 dB (9.64 dBm at ss_hot to 16.53 dBm at
ff_cold, extracted). From single-code runs of the power chain, ff_cold
against ss_hot: the drain rail gives 1.45 dB, the output network's
efficiency (81% against 58%, almost all of it the coil's met5 through the
kit's resistor corner and temperature) 1.46 dB, and the stack 4.1 dB, 1.1 dB
of it as the stage's efficiency and 3.0 dB as the current it draws. The
three recorded attempts are in doc/failures.rst.

## Departures from the specification's topology

- There is no fixed shunt MIM beside the bank. The stack's own drain
  capacitance already exceeds the shunt capacitance that load power wants,
  so it stands in the fixed capacitor's place.
- Each bank unit's switched node is biased to half the drain's DC by two
  equal high_po resistors, so its troughs stay near ground while the
  switch is off and code changes settle within the search's slots.
- The detector is a diode-connected clamp and a source-follower peak
  detector with a two-section RC filter, not a plain diode-connected
  rectifier: the hold must be charged within one code window, which a
  diode tap's RC filter could not do.

## Open items

Each stands in signoff/pending with its reason.

| item | figure | reason |
|---|---|---|
| pout at ss_hot | 9.64 dBm against 10 | the stage turns on from 1.9 V of drain and the coil's met5 loses 42% at ss_hot; three recorded attempts within the 100 mW total at tt |
| pout spread | 6.88 dB against 4 | drain rail and coil 2.9 dB, stack 4.1 dB; three recorded attempts |
| comparator at ss, -40 C, 1.62 V | no decision at 0.55 V common mode | a crossing outside the sign-off corners (doc/crossings.rst); the detector sits at 0.73 V there and the sample and pick benches meet their rows |
| bank interior maximum | calibration gain 0.002 to 0.015 dB | the optimum lies below the bank at every corner; the bank spans 0.31 dB at tt, so the cal_error rows cannot fail whatever the loop keeps |
