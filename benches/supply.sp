supply: supply current asleep, awake and in test mode

.include converter.inc
.param edge=10n

* sleep to 2 ms, awake to 6 ms, test mode to 10 ms
vbias bias_src vss pwl(0 0 2m 0 {2m+edge} {vdd})
rbias bias_src bias_en 2k
vamp amp_src vss pwl(0 0 2.5m 0 {2.5m+edge} {vdd})
ramp amp_src amp_en 2k
vhold hold_src vss pwl(0 {vdd} 2.5m {vdd} {2.5m+edge} 0)
rhold hold_src hold 2k
vshort short_src vss pwl(0 {vdd} 3m {vdd} {3m+edge} 0)
rshort short_src short 2k
vtest test_src vss pwl(0 0 6m 0 {6m+edge} {vdd})
rtest test_src test_en 2k

.control
set num_threads=1
tran 10u 10m
meas tran sleep_current avg i(vdd) from=1m to=2m
meas tran normal_current avg i(vdd) from=5m to=6m
meas tran test_current avg i(vdd) from=9m to=10m
let powerdown_na = -sleep_current*1e9
let normal_ua = -normal_current*1e6
let test_ua = -test_current*1e6
let active_ua = normal_ua
if test_ua > normal_ua
  let active_ua = test_ua
end
echo powerdown_na = $&powerdown_na
echo normal_ua = $&normal_ua
echo test_ua = $&test_ua
echo active_ua = $&active_ua
echo "note: the sequencer's own leakage is not counted; its cells are simulated as logic"
.endc
.end
