KEET locked frequency against supply
.include $ROOT/spice/keet.spice

.param vtest=1.2
vsup vsup 0 {vtest}
rsup vsup vdd 1
xdut vdd 0 ck vctrl keet
cck_load ck 0 10f

* start the integrator and both hold capacitors near the lock point
.ic v(vctrl)=0.6 v(xdut.xota.xcore.hold)=0.6 v(xdut.xota.out)=0.6

.control
set num_threads=1
save v(ck)

* lock at each supply, measure over the last 20 us
alterparam vtest=1.08
reset
tran 5n 60u 0 20n
wrdata ck_1v08.txt v(ck)
alterparam vtest=1.20
reset
tran 5n 60u 0 20n
wrdata ck_1v20.txt v(ck)
alterparam vtest=1.32
reset
tran 5n 60u 0 20n
wrdata ck_1v32.txt v(ck)
echo "window_start_us = 40"
echo "window_stop_us = 59.9"
.endc
.end
