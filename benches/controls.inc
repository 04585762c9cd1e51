* sequencer outputs as logic levels through the cells' output resistance
.param bias_on=1 amp_on=1 hold_on=0 short_on=0 test_on=0

* range in GOhm: 1 switches the wide string in, 10 and 100 keep the string
* alone and differ only in the output read
.param range=10
.param wide_on={range < 5 ? 1 : 0}
vbias bias_src vss {bias_on*vdd}
rbias bias_src bias_en 2k
vamp amp_src vss {amp_on*vdd}
rampamp amp_src amp_en 2k
vhold hold_src vss {hold_on*vdd}
rhold hold_src hold 2k
vshort short_src vss {short_on*vdd}
rshort short_src short 2k
vtest test_src vss {test_on*vdd}
rtest test_src test_en 2k
vwide wide_src vss {wide_on*vdd}
rwide wide_src wide 2k
* settle timer held in reset: running, its node stands where only gmin holds
* it, which cost the cold operating point at ss_30C_1v08; it moves no node
* of the converter
vtimer_run timer_run_src vss 0
rtimer_run timer_run_src timer_run 2k
ctimer_done timer_done vss 10f
