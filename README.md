# flutune-classe

flutune-classe is a self-tuning Class-E power amplifier for the 2.4 GHz ISM
band on SKY130, at transistor level. It delivers more than 10 dBm into
50 ohms at the typical corner from a 1.2 V drain rail and a 1.8 V core rail,
driven by a 0 dBm, 50 ohm source. At every power-up a small state machine
steps a 4-bit MIM bank at the switch node through its codes, one per 40 MHz
cycle, and keeps the code whose detector reading at the load is highest.

```
 vdd 1.62-1.98 V                                      vpa 1.1-1.3 V
   |                                                      |
   |                                                 RFC 100 nH (off chip)
   |                                                      |
 rf_in -||- pa_input -> pa_taper -> pa_drv_final -> pa_switch -- drain --+-- L2 -- C2 --+-- rf_out
 0 dBm      self-biased  2 inverters  own fed rail   01v8 under     |                   |   50 ohm
                                                    g5v0d10v5     pa_bank              CM
                                                    cascode       C fixed + 4 bits      |
                                                                    ^ b[3:0]         pa_det
                                                                    |                   | vdet
 clk 40 MHz -> clkbuf_4 -> cal_logic -- load ------------------> pa_sh <--------------+
 rst_n      ------------->    ^                                   | vhold             |
                              +------ better <---- pa_cmp <-------+-------------------+
```

## Results

Figures are from the whole-circuit search with pa_core's extracted layout
(Magic's extraction with each transistor's fingers merged) and every other
block as a schematic, in `signoff run signoff/classe_pa.toml` in CI on a
clean clone (the run named at the end of this file). The detection-path
rows come from their own benches. Each search figure is measured after
calibration, at the calibrated code.

| row | tt | ss_hot | ff_cold | limit | bench |
|---|---|---|---|---|---|
| function_tt, cal_error (dB) | 0.000 | -0.011 | -0.008 | at most 0.5 | search |
| search_cycles | 16 | 16 | 16 | at most 20 | search |
| pout (dBm) | 14.26 | 10.36 | 17.11 | at least 10 | search |
| drain_efficiency (%) | 38.8 | 28.1 | 47.3 | at least 25 | search |
| h2 (dBc) | -31.8 | -38.7 | -29.5 | at most -20 | search |
| h3 (dBc) | -45.5 | -46.5 | -45.2 | at most -20 | search |
| vds_hv (V) | 1.40 | 1.18 | 1.81 | at most 5.5 | search |
| vdg_hv (V) | 1.62 | 1.37 | 1.84 | at most 5.5 | search |
| vds_switch (V) | 1.22 | 0.95 | 1.63 | at most 1.98 | search |
| vdg_switch (V) | 1.68 | 1.49 | 1.88 | at most 1.98 | search |
| vds_hv_search, vdg_hv_search (V) | 1.53, 1.96 | 1.28, 1.76 | 1.94, 2.16 | at most 5.5 | search, every code |
| vds_switch_search, vdg_switch_search (V) | 1.24, 1.69 | 0.96, 1.49 | 1.66, 1.89 | at most 1.98 | search, every code |
| total_power (mW) | 97.3 | | | at most 100, tt only | search |
| pout spread (dB) | **6.75** | | | at most 4 | search, three corners |
| sh_settling (ns) | 15.6 | 21.7 | 24.6 | at most 25 | sample |
| cmp_decision (ns) | 0.83 to 0.97 | 1.21 to 1.31 | 0.55 to 0.68 | at most 25 | compare |
| input_startup (ns) | 37.1 | 48.3 | 28.1 | at most 100 | startup |
| input_stability (deg) | 87.7 | 82.8 | 95.1 | at least 60 | loop |
| idle_gate_crossings | 0 | 0 | 0 | at most 0 | idle |
| idle_pout (dBm) | -82.6 | -89.9 | -77.2 | at most -40 | idle |
| pick_interior, pick_top (dB) | 0.0002, 0.0000 | 0.0003, -0.0001 | 0.0001, 0.0000 | at most 0.3 | pick |
| pick_flat (kept code) | 0 | 0 | 0 | at most 0 | pick |
| model_agreement (dB) | 0.021 | 0.113 | 0.199 | at most 0.5 | model |
| model_pout (dBm) | 14.23 | 10.24 | 16.91 | at least 10 | model_own |
| core_pout (dBm) | 14.28 | 10.44 | 17.12 | at least 10 | core, signoff/pa_core.toml |
| stretch: pout (dBm) | 14.26 | | | at least 12 | search |
| stretch: drain_efficiency (%) | 38.8 | | | at least 35 | search |

Mismatch rows, fixed-seed samples at tt:

| row | result | limit | bench |
|---|---|---|---|
| cmp_threshold_mismatch, ten samples | lowest 4.50 mV over the samples and six common modes | above 0 | compare |
| pick_interior_mismatch, ten samples | deficit at most 0.0002 dB | at most 0.3 dB | pick |
| cal_error_mismatch, four samples | worst 0.000 dB, code 0 kept in every sample | at most 0.5 dB | search |
| model_cal_error, ten samples | worst 0.075 dB | at most 0.5 dB | model |

Rows at one corner, which no process corner reaches:

| row | result | limit | bench |
|---|---|---|---|
| logic_bench | 0 failures | 0 | logic (Icarus) |
| logic_reset | 0 unknown output bits | 0 | logic (Icarus) |
| flow_routed | 0 violations | 0 | flow |
| setup and hold slack, slow | 0.157 and 0.363 ns | at least 0 | flow |
| setup and hold slack, fast | 1.683 and 0.198 ns | at least 0 | flow |

Bold figures miss their limit and stand in signoff/pending. The core bench
runs pa_core in the product's surroundings (pa_decap, pa_mid, the detector
and the wire load at rf_out, both pads on the die side of their bond
wires) on Magic's own netlist, and agrees with the whole search within
0.03, 0.08 and 0.01 dB at tt, ss_hot and ff_cold. The plan aimed at
10.2 dBm at ss_hot; the extracted core loses about 0.3 dB there to the
cascode's drain-to-mid wiring and segment b's gate wire (Design failures).
The model figures compare the Verilog-A model's calibrated load power with
the transistors' in the same run; doc/datasheet.md gives the model's
equations, the benches that give its parameters and the datasheet's curves. The
search bench also prints cal_gain_over_reset_db, the calibrated power less
the reset code's slot in the same run (0.000, 0.011 and 0.008 dB at tt,
ss_hot and ff_cold), the cascode gate's ripple (75, 50 and 106 mV peak to
peak), the vdd pin's ripple (7, 5 and 10 mV), the drain at turn-on (2.16,
1.71 and 2.66 V) and the number of codes that won (0).

## Where the optimum lies

Load power falls with every code at every corner (the search bench's slot
of each code, extracted core): from 14.26 to 13.98 dBm at
tt, 10.35 to 9.90 dBm at ss_hot and 17.11 to 16.92 dBm at ff_cold. The
optimum lies below the bank's range, because code 0 alone carries more
drain capacitance than the Class-E optimum wants (3.36 pF by charge over
the off-interval at tt, `make sweep`; on the previous stage 3.73 pF
against a finite-Q C1 of 0.92 pF). The search therefore keeps code 0
everywhere. A drain tuning coil that moved the optimum into the bank was
tried and costs more than it gains (Design failures). That the loop finds
an interior maximum when one exists is shown by the pick bench on known
power tables. The code sweep (doc/sweep.png and doc/sweep_*.csv, codes
forced, extracted core) gives the same load power as the search's slots within
0.01 dB.

## Detector

The detector departs from the plain diode-connected rectifier of the
specification. A diode-connected nfet_01v8 clamps the troughs of a 34 fF
capacitive tap at the load one threshold below vdd, and an nfet source
follower with its drain at vdd takes the tap's peaks onto a 1.6 pF node,
followed by a two-section RC filter of 270 and 220 ohm. We chose this form
for speed. The hold must be charged within one code window, the 12.5 ns
from the strobe to the next rising edge, and an RC filter hung on a diode
tap needs a resistor well above the tap's reactance, so its output
resistance of over 10 kohm could not charge the hold node in time. The
follower charges the hold from the rail through the 490 ohm filter, while
the clamp keeps the detection on a diode-connected MOS device.

## Use

| port | direction | function |
|---|---|---|
| rf_in | in | RF drive, 0 dBm from 50 ohm, AC-coupled on chip |
| rf_out | out | load, 50 ohm |
| drain | in | drain rail through the off-chip 100 nH RFC; vpa rises and falls only in the order below |
| vdd, vss | supply | core rail 1.62 to 1.98 V, ground |
| clk | in | 40 MHz calibration clock |
| rst_n | in | active-low reset; its rising edge starts the search |
| done | out | high once the calibrated code is applied |
| b0 to b3 | out | bank code, for observation |

rst_n may rise only once vdd, vpa and the RF drive have been within their
ranges for at least 100 ns. The self-biased input stage settles in at most
46 ns after the core rail reaches 90% (startup bench at ss_hot), and the
RFC current, the common-node coil's DC block and the detector take the
rest. The search bench releases rst_n at exactly this minimum, and there
code 0's reset slot at ss_hot still rises by 0.007 dB between its halves,
within the 0.01 dB that the search holds every slot to. With rst_n
released after 60 ns on the stage without the coil, code 0's slot at
ss_hot read 0.08 dB below its settled load power.

vdd comes up first, then the drive. vpa is brought up only once the drive
is present, and brought down to 0 V before the drive stops. The stage does
not tolerate the drive arriving or stopping while vpa is up: the thin
switch exceeds its voltage limit when the drive arrives, and the cascode
and the drain exceed theirs when it stops.

Without drive the driver chain rests with the switch off at every corner
and crossing, after the supply ramp and after the drive stops, with vpa up
and at 0 V (idle bench, the datasheet's section "Without drive"). pset is
held low inside classe_pa: the second output-power setting is not brought
out yet.

## Spread of calibrated power

The spread across corners was estimated at 5.5 to 6 dB before design. It
is 6.75 dB (10.36 dBm at ss_hot to 17.11 dBm at ff_cold, extracted core).
From single-code runs of the previous stage, ff_cold against ss_hot: the
drain rail gives 1.45 dB, the output network's efficiency (81% against
58%, almost all of it the coil's met5 through the kit's resistor corner
and temperature) 1.46 dB, and the stack 4.1 dB, 1.1 dB of it as the
stage's efficiency and 3.0 dB as the current it draws. The common-node
coil and the lower R raise every corner alike. The four recorded attempts
are in doc/failures.rst.

## Departures from the specification's topology

- A coil Lm of 1.16 nH at Q 10 (cells/pa_mid.sp) runs from the cascode's
  common node through a 40 pF DC block to ground, as in Mazzanti, Larcher,
  Brama and Svelto, "Analysis of reliability and power efficiency in
  cascode class-E PAs" (IEEE Journal of Solid-State Circuits, 2006). It
  returns part of the charge that the common node (about 4 pF, mostly the
  cascode's own gate-source capacitance) takes while the switch is off,
  which the switch would otherwise dump at every turn-on: about 0.3 dB of
  load power and 3 points of drain efficiency at ss_hot. An RC snubber of
  40 ohm and 80 pF across the block damps its series resonance with the
  RFC near 80 MHz, which a code change rings (Design failures).
- There is no fixed shunt MIM beside the bank. The stack's own drain
  capacitance already exceeds the shunt capacitance that load power wants,
  so it stands in the fixed capacitor's place.
- Each bank unit's switched node is biased to a quarter of the drain's DC
  by high_po resistors, one from the drain three times as long as the one
  to ground. A bit that turns on then pulls a quarter of the charge out of
  the drain that a bias at the drain's full DC would, and a bit that turns
  off recharges its node in about 0.6 ns, so code changes settle within
  the search's slots. The off nodes' troughs sit 0.17 to 0.31 V below
  ground (Design failures).
- The switch and the final driver are segmented for the second setting:
  four fifths of both sit behind a pfet header and a gate pull-down driven
  by pset, held low.
- The detector is a clamp and a source-follower peak detector (Detector,
  above).

## Building and testing

The project needs `signoff`, the sign-off command installed on the design
machine, with ngspice 45, Verilator, Icarus Verilog, OpenVAF, Magic,
netgen, KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts under
$FLOW_HOME, and the sky130A kit under $PDK_ROOT. signoff's last line is its
verdict, and only SIGNOFF PASS is signed off. Python packages come from
PyPI: numpy, pytest and gdstk, and matplotlib for the plots of `make
sweep`, `make calmap` and `make records`.

| command | what it does |
|---|---|
| `make` | builds the logic library, draws pa_core (build/layout/pa_core.gds) and writes the merged extraction that the whole-circuit runs take, takes cal_fsm through the kit's OpenROAD flow (build/flow) and compiles the Verilog-A model (build/model/classe_pa.osdi) |
| `make sim` | the whole-circuit search at tt, printing its figures, about 4 CPU-minutes |
| `make test` | pytest, then `signoff run` on every configuration in signoff/ |
| `make sweep` | load power, drain efficiency, H2, H3, peak drain voltage, drain voltage at switch turn-on and drain capacitance by charge against every code at tt, ss_hot and ff_cold, codes forced through `signoff sim benches/sweep.toml`, with Cb beside every point (doc/sweep_*.csv, doc/sweep.png) |
| `make crossings` | each block's shortest bench at four crossings of the ranges, outside CI (doc/crossings.rst); a bench that crashes or prints no figure stops it |
| `make model-fit` | fits the model's free constants across the block benches and forced-code runs of tt, ss_hot and ff_cold through `signoff sim sizing/model_fit.toml` (sizing/model_fit.json); it fails on a fit that does not converge or misses a bound, and writes the miss into the file |
| `make calmap` | the model's calibration over vdd 1.62 to 1.98 V, vpa 1.1 to 1.3 V and -40 to 125 C (doc/calmap.csv, doc/calmap.png) |
| `make records` | also the stage's supply-modulation curve on the model (doc/supply_modulation.csv and .png) and the drain and gate waveforms at the calibrated code (doc/waveforms.png) |
| `make tables` | regenerates the gm/ID, inverter delay and Ron·Cout tables in sizing/tables/ |

pa_core's layout (doc/pa_core_layout.png, 147,685 um2) is clean in Magic
and KLayout DRC and matches in netgen LVS (`signoff run
signoff/pa_core.toml`). Magic's extraction holds every finger as its own
instance, 740 in all, which ngspice runs about 15 times slower than one
instance a device. The whole-circuit runs therefore take the same
extraction with each transistor's parallel fingers merged
(layout/merge_fingers.py), which at tt gives 0.05 dB less load power and
1.1 points less drain efficiency than the single fingers (single-code
run). The core bench of signoff/pa_core.toml runs on Magic's own netlist.

CI runs `.ci/run`: it checks every tool and variable that it uses
(PDK_ROOT and the sky130A kit under it, FLOW_HOME, ngspice, Verilator,
Icarus, OpenVAF, OpenROAD, Yosys, Magic, netgen, KLayout, signoff and the
rest), installs the Python packages, builds the logic library, the layout,
the OpenROAD flow and the Verilog-A model, runs `make test` and prints
signoff/pending. On a clean clone on 8 cores it took 23.1 minutes (1384 s
in the run that made the figures above, commit e9d3606) against the 28
that CI aims at: pytest (496 tests) took 4.2 minutes, `signoff run
signoff/classe_pa.toml` ended SIGNOFF OPEN with every failing item in
signoff/pending and its four faults caught, and signoff/pa_core.toml
ended SIGNOFF PASS.

CPU of each bench, single-thread, one run at tt unless stated:

| bench | CPU a corner | CPU a mismatch sample | runs in CI |
|---|---|---|---|
| search | about 4.5 min | about 4.5 min | 3 corners, 4 samples |
| model | 1.6 min at ss_hot to 2.7 min at ff_cold | about 1.5 min | 3 corners, 10 samples |
| model_own | about 20 s | | 3 corners, and the feed_resistor_narrow fault |
| pick | 117 s | 110 to 130 s | 3 corners, 10 samples, and the cmp_inputs_swapped fault |
| compare | 29 s | 29 to 31 s | 3 corners, 10 samples |
| sample | 23 s | | 3 corners |
| startup | 9 s | | 3 corners |
| loop | 1.4 s | | 3 corners |
| idle | about 30 s | | 3 corners, and the taper_ratio_usual fault |
| core (signoff/pa_core.toml) | 5 s on the schematic | | 3 corners |
| logic, flow | 1.5 s and 2.5 s, no corners (`make flow` itself about 66 s) | | once, and the logic_best_dropped fault |

The pick bench was shortened from 171 to 117 CPU-seconds a run (rst_n at
60 ns, the kept code read 5 ns after done, reltol 2e-3), and the model
bench's transistor search from 185 to 111 at tt (reltol 1e-3, no stress
probes); the feed_resistor_narrow fault reruns only the model's own bench.
The sign-off command labels the whole-circuit rows "schematic" because
every block but pa_core is one; pa_core is its extracted layout in each of
them.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; classe_pa is the top level |
| models/ | the nine-element spiral model of L2 and Lm (coil.sp) and the Verilog-A model of the stage and detector (classe_pa.va) |
| rtl/ | cal_fsm.sv and its wrapper for d_cosim |
| benches/ | ngspice decks of the sign-off benches and the search bench's measurement; the model bench with its block decks (model.py, model/); the logic's self-checking bench and reset test (logic.py, logic/) |
| flow/ | the OpenROAD flow's configuration, constraints, run script and timing read-out for cal_fsm |
| layout/ | the gdstk script that draws pa_core, its picture and the finger merge of its extraction |
| sizing/ | device tables, the Class-E routine, the code sweep, the crossings table, the model's fit, the calibration map and the datasheet's records |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review, design failures, the sweep's results, the crossings, the model's records and the plots |
| tests/ | pytest; tests/cases holds inputs written for the tests |
