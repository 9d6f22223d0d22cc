* Detector, sample-and-hold and comparator for the sample and compare benches, from ideal
* sources, R, L and C

* DETECTOR
* Steps from low_level to high_level along a ramp that starts at 112.85 ns, where the sample
* bench's code bits cross vdd/2, with a ripple at the RF frequency.
.subckt pa_det in out vdd vss low_level=0.8 high_level=0.85 ramp=11n ripple=0.5m
bout out vss v = {low_level} + ({high_level} - {low_level})*min(max((time - 112.85n)/{ramp}, 0), 1)
+ + {ripple}*sin(2*pi*2.44e9*time)
.ends pa_det

* SAMPLE AND HOLD
* Closed while track or load is above vdd/2; then hold follows in + offset through on_resistance
* and the path inductance. 1 TOhm when open keeps the node defined at the operating point.
.subckt pa_sh in hold track load vdd vss on_resistance=2k inductance=1p offset=0.5m
bclosed closed vss v = ((v(track) > v(vdd)/2) || (v(load) > v(vdd)/2)) ? 1 : 0
bswitch vss switched i = (v(in) + {offset} - v(switched))*((v(closed) > 0.5) ? 1/{on_resistance} : 1e-12)
lpath switched hold {inductance}
chold hold vss 500f
* Pedestal: 1.8 V across 1.5 fF when the switch opens, 5.38 mV on the hold node. The step is
* fixed rather than taken from vdd, so that supply bounce does not reach the hold node.
bopened opened vss v = 1.8*(1 - v(closed))
redge opened opened_edge 1k
cedge opened_edge vss 10f
cinject opened_edge hold 1.5f
.ends pa_sh

* COMPARATOR
* track rises at the strobe, clk below vdd/2, when inp exceeds inn by the threshold at a common
* mode of 0.8 V plus common_slope per volt of common mode above it. Its own level in the
* condition latches the decision until clk rises. The RC puts track at vdd/2 delay*ln(2) after
* the strobe. The run stops at stop, where the logarithm's argument turns negative.
.subckt pa_cmp inp inn clk track better vdd vss threshold=7m common_slope=5m delay=1n stop=1
bdecide decided vss v = ((v(clk) < v(vdd)/2) &&
+ (v(inp) - v(inn) + v(track) > {threshold} + {common_slope}*((v(inp) + v(inn))/2 - 0.8))) ? v(vdd) : 0
rdelay decided track 1k
cdelay track vss {delay/1000}
ebetter better vss track vss 1
bstop end vss v = ln({stop} - time)
rstop end vss 1k
.ends pa_cmp
