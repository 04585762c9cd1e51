testgain: slope from -0.5 to -2 pA through the electrode and through the test input

.include controls.inc
.include converter.inc
iin 0 we dc 0

* bench current source behind its lead
itest 0 test_lead dc 0
rtest_lead test_lead test_in 1k
ctest_lead test_lead vss 100p

.control
set num_threads=1

* normal mode
alter iin dc = -0.5p
op
let normal_low = v(vout)
set normal_low = $&normal_low
alter iin dc = -2p
op
let normal_high = v(vout)
set normal_high = $&normal_high
alter iin dc = 0

* test mode
let supply = v(vdd_source) - v(vss)
alter vtest dc = $&supply
alter itest dc = -0.5p
op
let test_low = v(vout)
set test_low = $&test_low
alter itest dc = -2p
op
let test_high = v(vout)
set test_high = $&test_high

let normal_slope = ($normal_high - $normal_low)/1.5e-12
let test_slope = ($test_high - $test_low)/1.5e-12
let slope_error_pct = 100*abs(test_slope/normal_slope - 1)
let normal_gain_gohm = normal_slope/1e9
let test_gain_gohm = test_slope/1e9
echo normal_gain_gohm = $&normal_gain_gohm
echo test_gain_gohm = $&test_gain_gohm
echo slope_error_pct = $&slope_error_pct
.endc
.end
