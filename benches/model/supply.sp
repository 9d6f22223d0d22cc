model supply: load power and drain-rail current of the Verilog-A model against vpa, at code 0 and the kept code
* the model's parameters at this point and the kept code's bits, written by sizing/records.py into the run's folder
.include model_card.spice
.include kept_code.spice

* SUPPLIES
* No series resistance: the swept source is the stage's own vpa.
vdds vdd 0 {vdd}
vpas vpa 0 {vpa}
* Each stage draws its rail through its own 0 V source.
vsense_zero vpa vpa_zero 0
vsense_kept vpa vpa_kept 0

* CODES
vkept0 k0 0 {vdd*kept_b0}
vkept1 k1 0 {vdd*kept_b1}
vkept2 k2 0 {vdd*kept_b2}
vkept3 k3 0 {vdd*kept_b3}

* STAGES
nzero 0 0 0 0 det_zero vpa_zero vdd 0 pload_zero classe_pa_stage
nkept k0 k1 k2 k3 det_kept vpa_kept vdd 0 pload_kept classe_pa_stage

.control
dc vpas 1.1 1.3001 0.02
let vpa = v(vpa)
let pload_zero = v(pload_zero)
let pload_kept = v(pload_kept)
let ipa_zero = i(vsense_zero)
let ipa_kept = i(vsense_kept)
* the currents are written by their bare names
settype notype ipa_zero ipa_kept
write supply.raw vpa pload_zero pload_kept ipa_zero ipa_kept
.endc
.end
