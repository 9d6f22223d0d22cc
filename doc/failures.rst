Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Figures are from schematic runs at tt unless the entry says otherwise.

Cascode saturates below the Class-E peak current
------------------------------------------------

With the planned design point (R of 11.5 ohm at the drain, a 1500 um
cascode under an 800 um switch) the drain never fell below 0.45 V at
turn-on, and the load power was 11.1 dBm at 21% drain efficiency where an
ideal switch of the same on-resistance gave 15 dBm.

Cause: with its gate at vdd the nfet_g5v0d10v5 cascode has only about
0.9 V of overdrive, and a DC sweep of the stack showed it leaving triode at
about 130 mA. The Class-E switch current peaks near 2.9 times the drain
current, about 170 mA at 11.5 ohm, so the cascode limited the current for
part of every on-interval. Its capacitance is also far from the linear
0.4 fF/um of the Ron·Cout tables: the drain capacitance of the stack is
3.6 pF at 0.2 V and 0.73 pF at 3.5 V for 1500 um, because the cascode's
channel appears at the drain while the cascode conducts.

Fix: the cascode grew to 2520 um, which leaves triode near 170 mA, and R at
the drain rose to 16 ohm, which lowers the peak current to about 165 mA. L2
keeps its loaded Q of 3 at the new R (3.13 nH). Load power at code 0 is
now 12.9 dBm at 32% drain efficiency (``make sweep``).

Kit model bins end at 1 mm of width
-----------------------------------

A 1500 um nfet_g5v0d10v5 in one instance stopped ngspice with "could not
find a valid modelname".

Cause: the kit bins its models on the total width, and the widest bin ends
at 1.01 mm.

Fix: wide devices are split into identical instances of at most 840 um.

Load power has no interior maximum in shunt capacitance
-------------------------------------------------------

The plan first chose C2, and with it the excess reactance, so that the
load-power maximum in shunt capacitance would lie inside the bank. On the
transistors load power falls monotonically as shunt capacitance rises, for
every excess reactance tried from -1.0 R to 1.2 R and for a switch duty of
54% to 65%, at every corner.

Cause: the stack's own drain capacitance already exceeds the shunt
capacitance at which load power peaks. Both the cascode's width and C1
scale as 1/R, so this holds at any R. Code 0's drain capacitance by part,
small-signal at 2.44 GHz with the switch off (tt):

.. list-table::
   :header-rows: 1

   * - part
     - at 0.3 V
     - at 1.2 V (vpa)
     - at 2.4 V
   * - cascode and switch (2970/1000 um)
     - 7.72 pF
     - 2.54 pF
     - 1.44 pF
   * - bank off-state (15 units with their bias resistors)
     - 0.15 pF
     - 0.14 pF
     - 0.13 pF
   * - drain strap (estimate until extracted)
     - 0.12 pF
     - 0.12 pF
     - 0.12 pF
   * - drain pad
     - 0.15 pF
     - 0.15 pF
     - 0.15 pF
   * - L2's drain end (oxide into substrate)
     - 0.03 pF
     - 0.03 pF
     - 0.03 pF

Against these the finite-Q C1 at 16 ohm is 0.92 pF. At low drain voltage
the cascode conducts and shows the thin switch's drain at the drain, which
is why the total is several times larger there. The charge over the
off-interval, which weighs each voltage by the time spent there, is
measured by ``make sweep``.

A drain tuning coil that cancels part of this capacitance was tried on the
first cut's stack. With 1.5 nH the maximum at tt lay inside the bank but
was flat to 0.03 dB (12.80 to 12.82 dBm), below the detector's 0.1 dB
resolution, and the same netlist peaked at code 15 at ss_hot and at code 0
at ff_cold. It reached zero-voltage switching (the drain at 22 to 26% of
its peak at turn-on against 74%), but its 36 to 38 mA rms ran through a
stack of 7.3 ohm at the current peak at ss_hot, so drain efficiency fell
from 36.8% to 28.5% at tt and from 24.1% to 14.4% at ss_hot, and load
power at ss_hot from 8.7 to 7.0 dBm. There is therefore no tuning coil.

Fix: none that keeps the specification's topology. The bank is sized to
cost as little as possible at code 0 (switches of 20 um a unit and no
fixed shunt MIM, since the stack's capacitance already stands in its
place; 9 fF a unit at code 0), the search keeps code 0 at every corner, and the calibration gain
is reported as measured. That the loop finds an interior peak when one
exists is shown by the pick bench on a known power table. The drain peaks
at 2.4 V at tt and 2.7 V at ff_cold over every code, far below the 5.5 V
limit.

Load power and drain efficiency miss at ss_hot
----------------------------------------------

The first cut gave 8.39 dBm and 20.7% at ss_hot against the
specification's 10 dBm and 25%, and a spread of calibrated power of
7.69 dB against 4 dB (signoff run, schematic).

Cause, term by term: the drain rail (1.1 V against 1.2 V) costs 0.75 dB;
the coil's met5 resistance rises by about half at ss_hot, which takes the
network's efficiency from 71% at tt to 58%; and the stack converts only
42% of the RFC power into power at the drain at ss_hot against 51% at tt,
because the drain is still at 1.5 to 1.7 V when the switch turns on and
the cascode leaves triode on its current peak. The cascode gate sagged by
0.17 V, the core rail rippled by 0.22 V and the bank's off nodes dipped
below ground, which cost a further 0.3 to 0.4 dB at ss_hot.

Fix, in every attempt below: a 60 pF cascode gate bypass, 200 pF of
core-rail decoupling in classe_pa (half damped by 1 ohm), bank nodes
biased from the drain, and the drain and output pads with their 1 nH bond
wires in every bench. Figures of the attempts come from a single-code run
of the power chain at code 0 with pads and bond wires (schematic, 24 RF
periods from 40 ns).

Attempt 1, the first cut's own (recorded before this revision): a
1200 um switch under a 3400 um cascode at R of 13 ohm gained 1.0 dB at the
ss models, but drew about 105 mW at tt from both rails. Not taken.

Attempt 2, driver and duty. On the first cut's 800/2520 um stack the
switch gate was on for only 44% of the period at ss_hot, against 48% at
tt, because the input stage's swing is smallest there and its trip offset
against the taper skews the duty most. A final driver of 180/560 um, bank
switches of half width and the input stage's pfet cut from 16 to 12 um
(trip offset 19 to 27 mV instead of 34 to 44 mV) gave 9.52 dBm and 24.4%
at ss_hot, 13.66 dBm and 87.3 mW at tt. A wider final stage alone
(300/760 um) loaded the taper and shortened the on-time at ss_hot to 37%,
which lost 0.7 dB.

Attempt 3, stack and excess reactance. A 1000 um switch under a 2970 um
cascode with a 200/540 um final driver and the same input stage gave
9.77 dBm and 24.2% at ss_hot, 13.91 dBm, 35.4% and 94.0 mW at tt. Raising
C2 from 3.7 to 4.3 pF (excess reactance 0.6 R to 0.7 R) then gave 9.69 dBm
and 24.7% at ss_hot, 13.73 dBm, 36.2% and 89.7 mW at tt, and 16.59 dBm at
ff_cold. This is the design now in the cells; with the drawn core and the bank of
80 um switches (below) the whole-circuit search gives 9.64 dBm and 26.2% at
ss_hot, 13.68 dBm, 36.6% and 90.8 mW at tt. A 3300 um cascode or a
1200 um switch on top added at most 0.2 dB at ss_hot and cost 0.3 to 0.6
points of efficiency and up to 9 mW at tt.

Bounds. An ideal gate drive (40 ps edges, vdd less 50 mV) on the stack of
attempt 3 was swept over on-time (38 to 50%) and C2 (3.2 to 6.4 pF) at
ss_hot. The best efficiency was 25.6% at 9.17 dBm (38%, 4.7 pF), the best
with 10 dBm was 24.8% at 10.08 dBm (46%, 3.7 pF), and no point gave both.
On the first cut's stack an ideal drive gave 9.75 dBm and 24.05%. With
the L-match retuned for 17.7 ohm at the drain (a loaded Q of 2.7 instead
of 3) drain efficiency reached 24.9% and load power 10.03 dBm at ss_hot,
at 98.5 mW at tt; the loaded Q is the specification's, so it was not
taken.

Analysis. Drain efficiency is the product of the stage's efficiency (power
into the output network over RFC power) and the network's. The network's
is fixed near 70% at tt by the loaded Q of 3 and the coil's Q of 10, and
falls to 58% at ss_hot with the coil's met5. The stage's efficiency at
ss_hot is 41 to 43% in every variant and under the ideal drive, because
the drain carries 1.4 to 2.5 pF of stack capacitance (code 0's budget in
the README) against a finite-Q C1 of 0.92 pF and turns on from 1.5 to
1.8 V. 25% needs 43% from the stage. The devices' own dissipation, from
0 V sources at the cascode's and the switch's drains in a scratch copy of
pa_core, shows where the stage's loss goes at ss_hot: the cascode
dissipates 12.3 mW, 7.2 mW of it while the switch is off, and the switch
6.4 mW, 5.0 mW of it during its edges (tt: 17.0 and 9.6 mW). While the
switch is off the drain charges the cascode's source node (about 4 pF, most
of it the cascode's own gate-source capacitance) to vdd less a threshold
through the cascode's channel, and the switch dumps that charge at every
turn-on. A narrower cascode lowers this loss but leaves triode earlier on
the current peak, and the attempts above sit at the balance.

Attempt 4, the common-node coil. A met5 spiral Lm of 1.16 nH at Q 10
through a 40 pF DC block Cb from the common node to ground (cells/pa_mid.sp)
returns part of that charge, as in Mazzanti, Larcher, Brama and Svelto,
"Analysis of reliability and power efficiency in cascode class-E PAs"
(IEEE Journal of Solid-State Circuits, 2006). On the core bench in the
product's surroundings (schematic, code 0) at ss_hot the coil alone moved
9.75 dBm and 24.3% to 10.07 dBm and 27.3%, and was flat within 0.04 dB for
Lm from 1.0 to 1.5 nH. R at the drain lowered from 15.8 to 13.5 ohm with
the L-match retuned at a loaded Q of 3 added 0.13 dB (0.33 dB against
15.8 ohm), and a 3300 um cascode 0.09 dB. Segmenting the switch and the
final driver for the second setting costs drive: with a 400 um header in
front of segment b's rail ss_hot read 10.20 dBm, with 1600 um 10.38 dBm,
and damping segment b's decap by 0.5 ohm instead of 1.25 ohm gave 0.02 dB
more. The extracted core then loses about 0.3 dB at ss_hot, mostly to the
cascode's drain-to-mid wiring and segment b's gate wire (Layout of
pa_core). pout and drain_efficiency at ss_hot are met on the extracted
core (README), short of the plan's aim of 10.2 dBm by the layout's loss.

Spread of calibrated power over the corners
-------------------------------------------

The spread was 7.69 dB in the first cut and is 6.88 dB now (search bench,
9.64 dBm at ss_hot to 16.53 dBm at ff_cold, extracted core, with pads).

Terms from the single-code runs of attempt 3, ff_cold against ss_hot: the
drain rail gives 1.45 dB (1.3 V against 1.1 V); the network's efficiency,
81% against 58%, gives 1.46 dB, almost all of it the coil's met5 through
the kit's resistor corner and temperature; the stack gives the remaining
4.1 dB, 1.1 dB of it as the stage's efficiency (53% against 42%) and
3.0 dB as the current it draws (an RFC load of 15.5 ohm against 30.9 ohm).
These terms were taken before C2 was raised; with it the single-code
spread is 6.9 dB (9.69 to 16.59 dBm).

Attempt 1 is the first cut (7.69 dB). Attempt 2, the driver and duty of
the attempt above, gave 7.07 dB (9.52 to 16.59 dBm). Attempt 3, the wider
stack and C2, gave 6.9 dB in the single-code runs.
Under an ideal gate drive the same stack still spreads by 6.4 dB (10.35 to
16.73 dBm), so the driver is not the cause. The rail and the coil alone
take 2.9 dB of the 4 dB, which leaves 1.1 dB for a stack whose Ron and
capacitance move with the process, supply and temperature corners
together. Attempt 4, the common-node coil with R at 13.5 ohm above, spreads
by 6.96 dB on the extracted core (10.08 dBm at ss_hot to 17.04 dBm at
ff_cold, whole search), because the lower R raises every corner alike.
The goal stays in signoff/pending with its best figure.

Comparator kickback swamped the hold
------------------------------------

A StrongARM whose input pair was sized for 1 mV of offset sigma (about
30 um2 of gate) kicked about 92 fC into its inputs at each strobe, 92 mV on
the 1 pF of the hold node.

Fix: a static cascoded preamp in weak inversion now sits ahead of the
StrongARM, and it carries the built-in threshold (six unit fingers on inp,
seven on inn, with a grounded dummy on inp so both drains see the same
capacitance). An SR latch wired straight onto the StrongARM outputs also
gave a 35 mV offset that followed the latch's state, so the latch sits
behind identical output inverters.

Detector too slow to charge the hold
------------------------------------

An RC filter hung on the diode tap has over 10 kohm of output resistance,
because its resistor must stay well above the tap's reactance, and it could
not charge the 550 fF hold node within a code window.

Fix: a peak follower with its drain at vdd drives a two-section RC filter,
so the hold is charged from the rail.

Input stage closed a second loop through the supply lead
--------------------------------------------------------

With Wp of 10 um the input stage's trip point sat only 6 to 10 mV above the
taper's, so without RF the following stages idled between the rails. Their
current through the shared 1 nH lead closed a second loop around the input
stage, and the phase margin fell to 51 degrees at ff, 125 C and 1.62 V.

Fix: Wp of 16 um puts the trip point 20 to 46 mV above the taper's at every
corner, and the margin there is 96 degrees.

The chain's rest without drive was judged then by that small-signal margin
alone. No transient without drive was run, and at ff with the rail at
1.98 V the chain did not rest until the next entry's fix.

Driver chain oscillates without drive at ff
-------------------------------------------

Without drive the chain should rest with the switch gates low. The idle
bench (benches/idle.sp: input stage, taper, extracted pa_core, pa_mid,
pa_outnet, pa_decap and the detector in the search bench's surroundings,
both rails through 1 nH and 0.2 ohm, code 0) runs four cases of 200 ns and
judges the last 40 ns of each: the supply ramp with no drive, and the drive
stopped within 1 ns at 100 ns, each with vpa up and with vpa held at 0 V.
tt, ss_hot, ss_cold_low, ff_hot_low and ss_passives_low rest in every
case. At ff_cold the switch gates cross vdd/2 44 to 46 times in every case
(near 300 MHz), the load takes 10.4 dBm and vpa 32.6 mA with vpa up, and
-28.1 dBm with vpa at 0 V. ff, 125 C, 1.98 V and 1.3 V toggles in every
case, and ff_passives_high after the drive stops. With the core rail's
lead at 1 pH every case at ff_cold rests.

Cause: the coupling capacitor holds the input stage's gate to the source
at a few hundred MHz, so its output follows the core rail with a gain of
about 3, while the taper's trip point moves by about half the rail's
change. Without drive the input stage sits 16 to 27 mV above the taper's
trip point (DC operating points at tt, ss_hot, ff_cold and ff, 125 C,
1.98 V), the taper's first inverter sits in its linear region, and at ff
the chain's own current through the rail's lead, into the lead and
decoupling's resonance near 350 MHz, moves the input stage's output across
the taper's trip point once the supply ramp or the drive's stop has kicked
it. The loop bench's margin is that of the bias loop at its operating
point, which is quiet, so it did not show this. More decoupling (400 and
600 pF) only lowered the toggle's frequency.

Attempts, in scratch copies of pa_input and pa_taper, judged by the idle
bench at ff_cold, ff, 125 C and 1.98 V with the passives nominal and low,
and ff_passives_high, and by the search bench at ss_hot (extracted core):

- Attempt 1, a larger offset at the taper. The taper's first nfet at 16 or
  20 um instead of 12 um rests in every case at ff_cold, ff_passives_high
  and ff, 125 C with the passives nominal, but the same offset
  sets the switch gate's on-time with drive at ss_hot, which fell from 47%
  to 35% and 21%, and load power to 8.6 and 3.7 dBm (the idle bench's
  surroundings with the drive on from t = 0, 48 RF periods from 110 ns).
  A higher trip point for the taper's second inverter (pfet 130 or 160 um,
  or nfet 30 um) did not stop the toggle and cost ss_hot its on-time too.
- Attempt 2, a filtered rail for the input stage: 30 ohm and 100 pF from
  vdd, the pfet at 12.4 um to restore the trip point against the rail's
  drop, and Rf at 17 kohm so that the bias settles as before. It rests in
  every case at tt, ss_hot, ff_cold and the five crossings (these with Rf
  still at 23 kohm), and over ten mismatch samples at each of the two ff,
  125 C cases, with the switch gate at most 0.063 V. 30 ohm with 50 pF
  still toggled at ff, 125 C with the passives low, 40 ohm with 40 pF with
  them nominal, and 100 ohm moved the rest point across the taper's. Load
  power with drive moved by under 0.01 dB. The search at
  ss_hot then stopped on code 8's slot, whose halves differed by
  -0.0137 dB against the 0.01 dB that a settled slot is held to (-0.0083
  dB on the landed stage, -0.0093 dB with the filter and a 1 pH core-rail
  lead). The input stage's coupling to the rail had been settling the
  drain's step after a bank code change, and the filter takes it away. In
  single code-step runs (code 7 to 8 at ss_hot) a larger snubber, Cb at
  20 pF (Lm at 1.27 nH) or 60 pF, damped decoupling and a second filter
  section won back at most a third of it, and the best of them, a snubber
  of 20 ohm and 200 pF, gave -0.0119 dB in the search.
- Attempt 3, the filtered rail with the taper's second nfet at 50 um, which
  lengthens the switch's on-time. Code 8's slot at ss_hot settled
  (-0.0086 dB) and load power rose to 14.42, 10.63 and 17.23 dBm, but the
  total at tt rose to 101.7 mW against the 100 mW limit, and every slot
  after the reset rose between its halves, by up to 0.005 dB at tt and
  0.008 dB at ff_cold. We take this to be the filtered rail lagging the
  disturbances that the comparator and the logic put on the core rail every
  cycle; it was not separated further.

Fix, a fourth attempt: a larger offset that costs little on-time. The
first attempt's offset cost on-time at ss_hot because the input stage's
4 um nfet swung its output too little there, so the offset moved the
taper's switching instants by a large part of the period. The input stage
is now twice as wide (nfet 8 um, pfet 24 um, the same trip point and a
gain of 11 at tt). The taper's first inverter is 28/40 um, Wp/Wn 1.43
against the input stage's 3, which puts the input stage's rest 55, 56 and
67 mV above its trip point at tt, ss_hot and ff_cold (28 mV at
ss_cold_low, 91 mV at ff, 125 C and 1.98 V; ten mismatch samples at ff,
125 C span 82 to 93 mV), and its output rests below 0.4 V. The second
inverter's nfet at 60 um gives the on-time back. The input stage's
coupling to the rail is unchanged, so the search's code steps settle as
before. Every idle case rests at tt, ss_hot and ff_cold and at the five
crossings (the switch gates at most 0.4 mV), the search bench reads
14.26, 10.36 and 17.11 dBm (10.08 dBm at ss_hot before) and 97.3 mW at
tt, and code 8's slot at ss_hot differs by -0.0079 dB between its halves
(signoff sim signoff/classe_pa.toml search idle loop startup --corner
tt,ss_hot,ff_cold, and benches/crossings.toml idle at the five
crossings). The idle rows hold at every corner. One figure moved the wrong
way: at the crossing ff_passives_high every slot after the reset rises
between its halves by up to 0.0100 dB (0.0092 dB before), and codes 9 and
13 stop the search there (signoff/pending). The planted fault
taper_ratio_usual puts the first inverter back at the taper's usual Wp/Wn
of 2.5 (20 to 26 mV), and the chain toggles at ff_cold again.

Bench measurements that read the wrong figure
---------------------------------------------

Known-answer tests with stand-in circuits found two faults. The sample
bench took the last crossing of the band's lower edge only, so a hold that
overshoots and leaves the band last from above settled 0.7 ns early. The
compare bench's bisection printed an end of its -5 to 25 mV range when the
threshold lay outside it, so a comparator with swapped inputs showed a
healthy 25 mV.

Fix: settling is now the last sample outside the 1 mV band on either side,
and the threshold search spans -30 to 30 mV, checks both ends first, and
stops the run with no figure when the threshold is outside.

Logic library not built and reset not seen
------------------------------------------

vlnggen names its library after the first .v file it is given, so with
.sv sources it wrote a hidden file and still exited 0. Verilator also sees
no edge on a reset that is low from time zero, so the reset state appeared
only at the first clock edge.

Fix: the Makefile links the wrapper as a .v file and checks that the
library exists, and Verilator runs with --x-initial-edge.

Layout of pa_core
-----------------

Each of these was met while drawing pa_core and is fixed in
layout/pa_core.py.

- The bank switches' rows shared tap-ring sides, but the rows differ in
  length, so two contact arrays landed on one strip at different offsets
  (licon.2, ct.1_b, ct.2, mcon.2). The rows now stand 0.63 um apart, the
  psdm spacing, under one thick-oxide area.
- After that split, three bank-switch rows reached vss only through the
  substrate, which LVS reports. Their rings are now joined by met1 bridges.
- The li stripes were exactly a contact wide and ended too close to the
  last contact (li.5). They now run 0.02 um past the diffusion.
- With a 0.9 um gap between bank unit plates each MIM sat 1.2 um from its
  neighbour's plate, against Magic's 1.34 um (capm.11). The gap is 1.1 um.
- Wide met2 straps 0.2 um apart broke the 0.28 um wide-metal rule. They now
  have more space, and rows whose sources tie straight to the ring carry
  only a drain strap.
- After the re-size the wider driver pfet pushed the feed resistor's vdrv
  bar into a bypass plate and shorted vdrv to vss. The bypass MIMs are now
  placed clear of the wider of the cascode and the driver.
- Bank bit 0's switch drain was open because the bit's met3 connector
  started above the lowest switch row. It now reaches that row.
- Straps over half of each finger gave 539 fF of drain-to-mid coupling.
  Straps over a fifth of the finger (STRAP_SHARE) give 405 fF.

- The rows of the switch and driver segments first shared a tap-ring side,
  but the rows differ in length, so two mcon arrays overlapped (ct.1_b).
  The segments' rings now stand 0.63 um apart; the pfet rows' wells, then
  0.27 um apart (nwell.2a), are joined by drawn well and met1 across the
  gap.

The extracted drain carries 752 fF of wiring (470 fF of it to mid and
170 fF to cg), and the common node 1,031 fF (470 fF to the drain, 319 fF
to cg, 217 fF to vss), of which the met5 strap to Lm adds 161 fF, 148 fF
of it to the cascode gate's bypass under it. On the core bench (`signoff
sim signoff/pa_core.toml core`, one corner a run, on Magic's own netlist)
this first drawing of the segmented core gave 13.59, 9.53 and 16.46 dBm at
tt, ss_hot and ff_cold, against 13.85, 9.82 and 16.71 dBm on the schematic
(the same runs with --schematic), before R at the drain, segment b's
header and the bank's bias were re-chosen. Single capacitors added to the schematic at ss_hot put
the loss on the cascode's drain-to-mid coupling (470 fF: -0.22 dB) and on
segment b's gate wiring (its 210 fF, added to vss: -0.18 dB), against
-0.03 dB for 550 fF from mid to vss; the shared drains' smaller junction
areas give part of it back. Straps over a tenth of the finger instead of a
fifth cut drain-to-mid only to 421 fF, about 0.02 dB at the same test's
slope, so STRAP_SHARE stays at a fifth.

Code changes settle through the RFC
-----------------------------------

With slots 5 ns after the code edge and the rule that a slot's two halves
agree within 0.01 dB, the whole-circuit search stopped at ff_cold on code
1 (+0.012 dB) with bank switches of 20 um a unit, and at ss_hot on code 8
(-0.016 dB) with 80 um a unit.

Cause: every code change moves the stage's DC current, and a bit that
turns on also pulls its unit's DC charge (the unit's capacitance times the
switched node's bias) out of the drain. Only the off-chip 100 nH RFC
restores the drain's DC. At ff_cold the stage loads it with about 15 ohm,
so the current follows with L/R near 6.5 ns; at ss_hot it rings with a
period near 6 ns. Narrow bank switches also let the drain's turn-on edge
drive an on node to -0.75 V, so a lossy bit draws more current when it
turns on. Single-code-step runs on the extracted core showed the trade
(ss_hot code 7 to 8 against ff_cold code 0 to 1, halves in dB): -0.009
and +0.013 at 20 um a unit, -0.013 and +0.008 at 80 um a unit.

Fix: 80 um a unit, and each switched node biased to half the drain's DC
by a divider of two equal high_po resistors, which halves the kick (-0.008
and +0.008). Slots are timed from the code edge on b3..b0, 0.55 ns after
the clk edge, as the rule states. The off nodes' troughs stay within 0.06 V
of ground at every corner.

The common-node coil brought the failure back: code 8's slot at ss_hot
read -0.018 dB between its halves (extracted core). Codes whose bits only
turn on read under 0.001 dB, and the codes where bits turn off read in
proportion to the units that turn off (codes 2, 4 and 8: -0.004, -0.010
and -0.018 dB), so two causes were separated. A bit that turns off charges
its node through the bias resistors with R times C near 5 ns, and Cb with
the RFC forms a series resonance near 80 MHz through the cascode, which
the bit's charge kick rings. Bias resistors a quarter as long gave
-0.016 dB, the node biased at a quarter of vpa -0.012 dB, and the
resistors halved again -0.011 dB, with the node now settled 4 ns into the
slot. Cb at 20 pF gave -0.010 dB and the stage without the coil -0.002 dB.
Fix: an RC snubber across Cb, 40 ohm in series with 80 pF (30 ohm with
150 pF: -0.007 dB; 40 ohm with 80 pF: -0.008 dB; 50 ohm with 40 pF:
-0.009 dB), with the nodes at a quarter of vpa and R times C near 0.6 ns.

Search deck numerics and its replica
------------------------------------

- At ngspice's default reltol of 1e-3 the load power at ff_cold scattered
  by 0.086 dB from one RF period to the next, and a slot's halves by up to
  0.017 dB, which is numerical: at 1e-4 it falls to 0.005 and 0.002 dB. The
  search deck and the sweep run at reltol 3e-4 (0.011 and 0.002 dB), for
  about 1.6 times the time points.
- A cascode replica driven in the transient by ideal followers from cg,
  mid and the drain crawled at femtosecond steps, and with plain sources it
  stopped with a time step too small. The replica's gate is now held at
  0 V through the transient and swept in DC after it, and its threshold is
  read from a table of source and drain-source voltage (at most 1.7 mV
  from a replica with its gate at 1.8 V).
- Magic's extraction holds every finger as its own instance (631 in all),
  and the search at ff_cold ran past its 20-minute time-out. The netlist
  that the whole-circuit runs take merges the parallel fingers of each
  transistor into one instance (layout/merge_fingers.py). It runs about 15
  times faster and gives 0.05 dB less load power and 1.1 points less drain
  efficiency than the single fingers at tt (single-code run).

Detection path within a code window
-----------------------------------

- The hold ended 1.1 to 1.3 mV short when it opened at tt. Its switch was
  about 7.7 kohm near 1 V, where the nfet and the 2 um pfet are both weak,
  and the filter's 1.9 kohm had to recharge the hold's charge. The switch
  is now 8/6 um, a 2 um pfet dummy takes back part of the pfet's charge so
  the pedestal stays positive, and the filter has a quarter of the
  resistance with four times the capacitance.
- After the code step from 15 to 0 the amplifier overshoots by 0.5 to
  0.8 dB, and a peak follower falls only as fast as its sink discharges the
  peak node. The sink current was doubled (Rb 16 kohm) and the bleed
  quadrupled (Rs 76 kohm). At ff_cold the hold still takes 24.6 of its
  25 ns, most of it the amplifier's own tail.
- With mismatch the comparator's threshold at a 0.4 V common mode spread
  from -26 to +14 mV, because the preamp's tail leaves saturation there,
  and the detector's output had fallen to 0.44 V at ss_hot. A 4 um clamp
  raises the output by about 0.12 V (at least 0.56 V at every corner), and
  the compare bench's common modes run from 0.55 V to vdd - 0.3 V, which
  covers the detector's output of 0.56 to 1.64 V.
- Bench pitfalls: a failed meas keeps its old value, so every measure is
  given a sentinel first; in let, '>' is an output redirection, so 'gt' is
  used; the pick bench selects its table with a source and alter, because
  a comparison in a B-source parameter gives 0.

Model's load-power law without the load's reactance
----------------------------------------------------

The first law of the Verilog-A model took the fundamental as
k vpa^2 / R, less a stack term in Ron / R and the turn-on loss, with R
from the output network's input impedance and k fitted once across tt,
ss_hot and ff_cold (``make model-fit``, against the code sweeps of the
extracted core). With k held at the finite-Q Class-E value the fit missed
by 0.5 to 1.6 dB; with k free it still missed by 0.4 dB at tt and -0.5 dB
at ff_cold, with the stack coefficient at the end of its range.

Cause: the network's excess reactance moves with the MIM corner, from
0.49 R at ff_cold to 0.89 R at ss_hot (C2 is MIM), and the fundamental
that a supply-limited drain swing delivers into R + jX falls as
R / (R^2 + X^2). A law in R alone put that corner term into k and into
the stack coefficient.

Fix: the fundamental is k vpa^2 R / (R^2 + X^2) with R and X from the
network bench at the corner, and the turn-on voltage is
vpa (a_on - b_on X / R)(1 - C_opt / C_d), fitted to the code sweeps'
turn-on voltages. The fit's worst error over the 48 sweep points is
0.20 dB, and k comes out at 0.96, near the 1.08 that the finite-Q
Class-E design gives for this form.

Model's drain efficiency at ss_hot on the extracted core
--------------------------------------------------------

Refitted on the extracted core with the common-node coil, the model's
load power is within 0.14 dB of the transistors' at every corner and
code, but its drain efficiency at ss_hot is 3.2 to 3.4 points below the
transistors', against the fit's own bound of 3 points (``make model-fit``).
On the schematic of the same stage the worst was 2.6 points. Refitted with
the wider driver chain ("Driver chain oscillates without drive at ff"),
the figures are 0.13 dB and 2.9 to 3.1 points.

Cause: the extracted stage at ss_hot draws less drain current for the same
load power than the schematic (29.8% against 27.4% drain efficiency on the
core bench), and the model's drain current comes from its fundamental and
turn-on terms with k_cv held at zero, so it cannot follow the extracted
stage's lower loss at one corner alone.

Fix: none yet. sizing/model_fit.json holds the converged fit with the miss
named in it, ``make model-fit`` exits 1, and the item stands in
signoff/pending. model_agreement, which holds load power, is met.
