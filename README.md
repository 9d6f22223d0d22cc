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
clean clone. The detection-path rows come from their own
benches. Each search figure is measured after calibration, at the
calibrated code.

| row | tt | ss_hot | ff_cold | limit | bench |
|---|---|---|---|---|---|
| function_tt, cal_error (dB) | -0.002 | -0.015 | -0.005 | at most 0.5 | search |
| search_cycles | 16 | 16 | 16 | at most 20 | search |
| pout (dBm) | 13.68 | **9.64** | 16.53 | at least 10 | search |
| drain_efficiency (%) | 36.6 | 26.2 | 44.0 | at least 25 | search |
| h2 (dBc) | -31.4 | -39.9 | -28.6 | at most -20 | search |
| h3 (dBc) | -45.9 | -46.9 | -45.3 | at most -20 | search |
| vds_hv (V) | 1.61 | 1.28 | 2.12 | at most 5.5 | search |
| vdg_hv (V) | 1.63 | 1.38 | 1.84 | at most 5.5 | search |
| vds_switch (V) | 0.94 | 0.80 | 1.14 | at most 1.98 | search |
| vdg_switch (V) | 1.71 | 1.47 | 1.91 | at most 1.98 | search |
| total_power (mW) | 90.8 | | | at most 100, tt only | search |
| pout spread (dB) | **6.88** | | | at most 4 | search, three corners |
| sh_settling (ns) | 16.3 | 20.0 | 24.6 | at most 25 | sample |
| cmp_decision (ns) | 0.83 to 0.97 | 1.21 to 1.31 | 0.55 to 0.68 | at most 25 | compare |
| input_startup (ns) | 34.2 | 45.3 | 27.5 | at most 100 | startup |
| input_stability (deg) | 87.7 | 79.9 | 101.7 | at least 60 | loop |
| pick_interior, pick_top (dB) | 0.000 | 0.000 | 0.000 | at most 0.3 | pick |
| pick_flat (kept code) | 0 | 0 | 0 | at most 0 | pick |
| model_agreement (dB) | 0.078 | 0.272 | 0.232 | at most 0.5 | model |
| core_pout (dBm) | 14.07 | 10.17 | 16.77 | at least 10 | core, signoff/pa_core.toml |
| stretch: pout (dBm) | 13.68 | | | at least 12 | search |
| stretch: drain_efficiency (%) | 36.6 | | | at least 35 | search |

Mismatch rows, ten fixed-seed samples at tt unless stated:

| row | result | limit | bench |
|---|---|---|---|
| cmp_threshold_mismatch | lowest 4.50 mV over the samples and six common modes | above 0 | compare |
| pick_interior_mismatch | code 10 kept in every sample, deficit under 0.0001 dB | at most 0.3 dB | pick |
| cal_error_mismatch, four samples | worst -0.0014 dB, code 0 kept in every sample | at most 0.5 dB | search |
| model_cal_error | worst 0.044 dB (flat peak in the bank), 0.000 on the corner's own model | at most 0.5 dB | model |

Rows at one corner, which no process corner reaches:

| row | result | limit | bench |
|---|---|---|---|
| logic_bench | 0 failures over 16 tables | 0 | logic (Icarus) |
| logic_reset | 0 unknown output bits over 1247 sample points | 0 | logic (Icarus) |
| flow_routed | 0 violations | 0 | flow |
| setup and hold slack, slow | 0.157 and 0.363 ns | at least 0 | flow |
| setup and hold slack, fast | 1.683 and 0.198 ns | at least 0 | flow |

Bold figures miss their limit and stand in signoff/pending. The model
figures compare the Verilog-A model's calibrated load power with the
transistors' in the same run; doc/datasheet.md gives the model's
equations, its parameters at each corner and the datasheet's curves. The
search bench also prints, at tt, ss_hot and ff_cold: the calibration gain
(0.002, 0.015 and 0.005 dB), the cascode gate's ripple (58, 40 and 82 mV
peak to peak) and its mean while the stack conducts (1.783, 1.608 and
1.955 V), the cascode's Vds against its Vgs - Vth at its current peak
(0.13 against 0.81 V, 0.41 against 0.63 V, 0.16 against 0.99 V, so it stays
in triode), the vdd pin's ripple (7, 5 and 10 mV), the drain at turn-on
(2.35, 1.86 and 2.89 V), the highest Vds and Vdg of any 5 V device over the
whole search (1.98, 1.77 and 2.33 V) and the number of codes that won (0).

## Where the optimum lies

Load power falls with every code at every corner (`make sweep`,
doc/sweep.png and doc/sweep_*.csv, extracted core, codes forced): from
13.67 to 13.36 dBm at tt, 9.64 to 9.10 dBm at ss_hot and 16.52 to 16.31 dBm
at ff_cold. The optimum lies below the bank's range, because code 0 alone
carries more drain capacitance than the Class-E optimum wants. Measured
by charge over the off-interval at tt, code 0's drain capacitance is
3.73 pF against a finite-Q C1 of 0.92 pF, most of it the cascode's, which
shows the thin switch's drain while it still conducts. The search
therefore keeps code 0 everywhere and gains only what separates a slot from
the final window. A drain tuning coil that moved the optimum into the bank
was tried and costs more than it gains: it was flat to 0.03 dB at tt, and
it took drain efficiency at ss_hot from 24.1% to 14.4% (Design failures).
That the loop finds an interior maximum when one exists is shown by the
pick bench on known power tables.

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
| drain | in | drain rail through the off-chip 100 nH RFC |
| vdd, vss | supply | core rail 1.62 to 1.98 V, ground |
| clk | in | 40 MHz calibration clock |
| rst_n | in | active-low reset; its rising edge starts the search |
| done | out | high once the calibrated code is applied |
| b0 to b3 | out | bank code, for observation |

rst_n may rise only once vdd, vpa and the RF drive have been within their
ranges for at least 100 ns. The self-biased input stage settles in at most
48 ns after the core rail reaches 90% (startup bench at ss_hot), and the
RFC current and the detector take about 20 ns more. The search bench
releases rst_n at exactly this minimum. With rst_n released after 60 ns,
code 0's slot at ss_hot read 0.08 dB below its settled load power, and the
slots after it were still rising.

## Spread of calibrated power

The spread across corners was estimated at 5.5 to 6 dB before design. It
is 6.88 dB (9.64 dBm at ss_hot to 16.53 dBm at ff_cold, extracted core).
From single-code runs of the power chain, ff_cold against ss_hot: the drain
rail gives 1.45 dB, the output network's efficiency (81% against 58%,
almost all of it the coil's met5 through the kit's resistor corner and
temperature) 1.46 dB, and the stack 4.1 dB, 1.1 dB of it as the stage's
efficiency and 3.0 dB as the current it draws. The coil's Q of 10 at
2.44 GHz is 83% metal loss and 17% substrate loss, from the spiral's
geometry (models/coil.sp). The three recorded attempts are in
doc/failures.rst.

## Departures from the specification's topology

- There is no fixed shunt MIM beside the bank. The stack's own drain
  capacitance already exceeds the shunt capacitance that load power wants,
  so it stands in the fixed capacitor's place.
- Each bank unit's switched node is biased to half the drain's DC by two
  equal high_po resistors, one from the drain and one to ground. Its
  troughs then stay within 0.06 V of ground while the switch is off, and a
  bit that turns on pulls half the charge out of the drain that a bias at
  the drain's full DC would, so code changes settle within the search's
  slots (Design failures).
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
| `make sweep` | load power, drain efficiency, H2, H3, peak drain voltage and drain voltage at switch turn-on against every code at tt, ss_hot and ff_cold, codes forced (doc/sweep_*.csv, doc/sweep.png), and code 0's drain capacitance at tt by charge over the off-interval |
| `make crossings` | each block's shortest bench at four crossings of the ranges, outside CI (doc/crossings.rst) |
| `make model-fit` | fits the model's six free constants across the block benches and code sweeps of tt, ss_hot and ff_cold (sizing/model_fit.json) |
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

CI runs `.ci/run`: it installs the Python packages, builds the logic
library, the layout, the OpenROAD flow and the Verilog-A model, runs `make
test` and prints signoff/pending. On a clean clone on 8 cores it took
25.7 minutes against the 30 that CI aims at (earlier runs of the same
benches took 26.0, 29.1, 29.6 and 31.5): pytest (377 tests) took 3.6
minutes, `signoff run signoff/classe_pa.toml` 19.7 (its rows 13.4 and its
three faults 6.2), signoff/pa_core.toml 1.6 and the builds the rest; the
OpenROAD flow alone takes about 1 minute on 2 cores. The whole search
takes about 4 CPU-minutes a corner and a sample and the pick bench about
3; the model bench took 2.7 to 4.5 minutes of wall time a corner, most of
it the transistors' search, and 1.3 to 1.5 minutes a mismatch sample,
against the plan's 7 and 2. The figures above are those of that run (SIGNOFF OPEN
on classe_pa, every failing item listed in signoff/pending; SIGNOFF PASS
on pa_core). The sign-off command labels the whole-circuit rows
"schematic" because every block but pa_core is one; pa_core is its
extracted layout in each of them.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; classe_pa is the top level |
| models/ | the nine-element spiral model of L2 (coil.sp) and the Verilog-A model of the stage and detector (classe_pa.va) |
| rtl/ | cal_fsm.sv and its wrapper for d_cosim |
| benches/ | ngspice decks of the sign-off benches and the search bench's measurement; the model bench with its block decks (model.py, model/); the logic's self-checking bench and reset test (logic.py, logic/) |
| flow/ | the OpenROAD flow's configuration, constraints, run script and timing read-out for cal_fsm |
| layout/ | the gdstk script that draws pa_core, its picture and the finger merge of its extraction |
| sizing/ | device tables, the Class-E routine, the code sweep, the crossings table, the model's fit, the calibration map and the datasheet's records |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review, design failures, the sweep's results, the crossings, the model's records and the plots |
| tests/ | pytest; tests/cases holds inputs written for the tests |
