loop: converter loop gain in normal, follow and test mode, broken at the op-amp output

.include fixture.inc

* the converter loop built from its blocks, with the break after the op-amp
von on vss {vdd}
voff off vss 0
vshort short_ctl vss 0
vtest test_ctl vss 0

* range in GOhm: 1 switches the wide string in beside the first
.param range=10
.param wide_on={range < 5 ? 1 : 0}
vwide wide_on vss {wide_on*vdd}
vwide_n wide_off vss {(1 - wide_on)*vdd}
xbias vdd vss on off ibias ibias_spare ibias_x10 ibias_timer beta_bias
xamp vg we amp_out vdd vss ibias on off on off miller_opamp
xfeedback we vout vss feedback_network
xfeedback_wide we vout vg wide_on wide_off vdd vss feedback_network_wide
xx10 vout x10_feedback vout_x10 vdd vss vg ibias_x10 on off x10_amp
xdivider vout_x10 x10_feedback vg_ret vss range_divider
cout_x10 vout_x10 vss 2p
xhold we vg vg off vdd vss t_switch
xshort we vout vg short_ctl vdd vss t_switch
xtest we test_in vg test_ctl vdd vss t_switch
cwire_we we vss 20f
cwire_vout vout vss 30f

* test lead: a bench current source (at zero here) behind 1 kOhm and 100 pF,
* later 1 nF, with the core's TEST_IN clamp to VG while the test path is open
ctest_lead test_lead vss 100p
rtest_lead test_lead test_in 1k
itest_source 0 test_lead dc 0
vtest_n test_n vss {vdd}
xclamp test_in test_n vg vss sg13_hv_nmos w=1u l=0.45u ng=1

* double injection at the break
vinject vout amp_out dc 0 ac 0
iinject 0 vout dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let supply = v(on) - v(vss)
set supply = $&supply
set step = 0
foreach mode normal follow follow_test test_100p test_1n
  if $step = 1
    alter vshort dc = $supply
  end
  if $step = 2
    alter vtest dc = $supply
    alter vtest_n dc = 0
  end
  if $step = 3
    alter vshort dc = 0
  end
  if $step = 4
    alter ctest_lead = 1n
  end
  op
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 20 10m 100meg
  set voltage_run = $curplot
  let tv = -v(amp_out)/v(vout)
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 20 10m 100meg
  let ti = i(vinject)/(1 - i(vinject))
  let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_{$mode}.dat loop_re loop_im
  let next = $step + 1
  set step = $&next
end
.endc
.end
