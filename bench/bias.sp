KEET bias start-up

vdd vdd 0 pwl(0 0 {ramp} {vdd})
xbias vdd 0 nbias pbias nres keet_bias

* mirrored reference load
xload load nbias 0 0 sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
vsense vdd load 0

* ramp end for the control block
vramp ramp_end 0 {ramp}

.tran 10n {ramp+40u} 0 50n

.control
set num_threads=1
save vsense#branch ramp_end
run

* find the last time outside the 1 percent band
let reference = vsense#branch
let final = reference[length(reference)-1]
let outside = abs(reference - final) gt 0.01*abs(final)
let last_outside = vecmax(outside*time)
let start = (last_outside - ramp_end[0])*1e6
if start lt 0
  let start = 0
end
echo "start_us = $&start"

* report the settled current, which a reference that never started holds at leakage
let reference_ua = final * 1e6
echo "reference_ua = $&reference_ua"
.endc

.end
