KEET locked frequency under supply ripple
.include $ROOT/spice/keet.spice

* 50 mV peak-to-peak, 10 MHz square ripple with 1 ns edges on the supply
.param ripple=0
vsup vsup 0 {vdd}
vrip vdd_src vsup PULSE {-ripple/2} {ripple/2} 0 1n 1n 49n 100n
rsup vdd_src vdd 1
xdut vdd 0 ck vctrl keet
cck_load ck 0 10f

* start the integrator and both hold capacitors near the lock point
.ic v(vctrl)=0.6 v(xdut.xota.xcore.hold)=0.6 v(xdut.xota.out)=0.6

.control
set num_threads=1
save v(ck)

* clean run, then the same with ripple
tran 5n 60u 0 20n
wrdata ck_clean.txt v(ck)
alterparam ripple=0.05
reset
tran 5n 60u 0 20n
wrdata ck_ripple.txt v(ck)
echo "window_start_us = 40"
echo "window_stop_us = 59.9"
.endc
.end
