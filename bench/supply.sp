KEET locked frequency against supply
.include $ROOT/spice/keet.spice

.param vtest=1.2
vsup vsup 0 PWL 0 0 10u {vtest}
rsup vsup vdd 1
xdut vdd 0 ck vctrl keet
cck_load ck 0 30f

.control
set num_threads=1
save v(ck)

* lock at each supply, measure after 150 us
alterparam vtest=1.08
reset
tran 5n 350u 0 20n
wrdata ck_1v08.txt v(ck)
alterparam vtest=1.20
reset
tran 5n 350u 0 20n
wrdata ck_1v20.txt v(ck)
alterparam vtest=1.32
reset
tran 5n 350u 0 20n
wrdata ck_1v32.txt v(ck)
echo "window_start_us = 150"
echo "window_stop_us = 349"
.endc
.end
