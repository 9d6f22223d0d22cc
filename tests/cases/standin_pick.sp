* Detector, sample-and-hold and comparator for the pick bench, from ideal sources, R, L and C

* DETECTOR
* Reads the amplitude of the 2.44 GHz input from the input and a copy delayed by a quarter period,
* and puts out level at 13 dBm into 50 ohm plus slope per dB. A matched line halves the copy.
.subckt pa_det in out vdd vss level=0.8 slope=0.1
ecopy copy vss in vss 1
rline copy line_in 50
tquarter line_in vss line_out vss z0=50 td={0.25/2.44e9}
rterm line_out vss 50
bread raw vss v = {level} + {slope}*20*log10(max(sqrt(v(in)^2 + (2*v(line_out))^2), 1m)/1.4125375)
rfilter raw out 100
cfilter out vss 10p
.ends pa_det

* SAMPLE AND HOLD
* hold follows in through 1 kOhm while track or load is above vdd/2
.subckt pa_sh in hold track load vdd vss
bclosed closed vss v = ((v(track) > v(vdd)/2) || (v(load) > v(vdd)/2)) ? 1 : 0
bswitch vss hold i = (v(in) - v(hold))*((v(closed) > 0.5) ? 1m : 1e-12)
chold hold vss 500f
.ends pa_sh

* COMPARATOR
* track rises at the strobe, clk below vdd/2, when inp exceeds inn by the threshold, and holds
* through its own level until clk rises. better follows track while clk is low and keeps its
* value while clk is high, as the latch does; 1 GOhm gives it a level at the operating point.
.subckt pa_cmp inp inn clk track better vdd vss threshold=7m
bdecide decided vss v = ((v(clk) < v(vdd)/2) && (v(inp) - v(inn) + v(track) > {threshold})) ? v(vdd) : 0
rdelay decided track 1k
cdelay track vss 1p
bnext next vss v = (v(clk) < v(vdd)/2) ? v(track) : v(better)
rlatch next better 1k
clatch better vss 100f
rdefine better vss 1G
.ends pa_cmp
