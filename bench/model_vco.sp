KEET VCO curve for the loop model
.include $ROOT/spice/keet.spice

* vctrl in steps of 0.1 V from 0.3 to 1.0 V, each held for 10 us
* The first level gets 6 us more for the start-up of the bias and the ring.
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias nres keet_bias
vtune tune_src 0 PWL 0 0.3 16u 0.3 16.01u 0.4 26u 0.4 26.01u 0.5 36u 0.5 36.01u 0.6 46u 0.6
+ 46.01u 0.7 56u 0.7 56.01u 0.8 66u 0.8 66.01u 0.9 76u 0.9 76.01u 1.0 86u 1.0
rtune tune_src vctrl 10k
xvco vdd 0 vctrl nbias nres ck keet_vco
xdiv vdd 0 ck p0 p45 p90 p135 p180 p225 p270 p315 sample transfer keet_div
cck_load ck 0 25f

.control
set num_threads=1
save v(ck)
tran 2n 86u 0 10n
wrdata ck.txt v(ck)

* each level's window starts 2 us after its step
echo "vco_window = 0.3 8 16"
echo "vco_window = 0.4 18 26"
echo "vco_window = 0.5 28 36"
echo "vco_window = 0.6 38 46"
echo "vco_window = 0.7 48 56"
echo "vco_window = 0.8 58 66"
echo "vco_window = 0.9 68 76"
echo "vco_window = 1.0 78 86"
.endc
.end
