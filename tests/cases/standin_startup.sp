* Input stage for the start-up bench. The gate's mean goes from start to level with the time
* constant settling, plus a slow drift of height drift and time constant drift_time; early and
* late are 5 ns disturbances at 60 and 150 ns. The 0.6 V swing at 2.44 GHz stands for the RF
* source, which the bench's running mean has to average away.
.subckt pa_input in out vdd vss level=0.85 start=0 settling=20n early=0 late=0 drift=0 drift_time=1u
bgate gate vss v = {level} + ({start} - {level})*exp(-time/{settling}) + {drift}*exp(-time/{drift_time})
+ + {early}*(time > 60n)*(time < 65n) + {late}*(time > 150n)*(time < 155n)
+ + 0.6*sin(2*pi*2.44e9*time)
rgate gate vss 1k
eout out vss gate vss 1
.ends pa_input
