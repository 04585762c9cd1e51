testentry: test mode requested in ready, output error when READY rises again

.include converter.inc
iin 0 we dc -5p

* test lead with the bench current source at zero
itest 0 test_lead dc 0
rtest_lead test_lead test_in 1k
ctest_lead test_lead vss 100p

* READY first rises near 98 ms, and the second READY comes about 92 cycles
* after TEST
.param test_start=100m entry_stop=200m
ventry_stop entry_stop_node 0 {entry_stop}
rentry_stop entry_stop_node 0 1

* clock and requests through their source impedance
vclk clk_source vss pulse(0 {vdd} 0.5m 10u 10u 490u 1m)
rclk clk_source clk 1k
cclk clk vss 1p
vrst rst_source vss pwl(0 0 0.2m 0 {0.2m+10u} {vdd})
rrst rst_source rst_n 1k
crst rst_n vss 1p
ven en_source vss pwl(0 0 1m 0 {1m+10u} {vdd})
ren en_source en 1k
cen en vss 1p
vtestreq test_source vss pwl(0 0 {test_start} 0 {test_start+10u} {vdd})
rtestreq test_source test 1k
ctestreq test vss 1p
vrange1 range1_source vss 0
rrange1 range1_source range1 1k
crange1 range1 vss 1p
vrange0 range0_source vss 0
rrange0 range0_source range0 1k
crange0 range0 vss 1p

* sequencer, bridged against node 0 as in the wake-up bench
.model seq_in adc_bridge(in_low={vdd/2-vg} in_high={vdd/2-vg})
.model seq_out dac_bridge(out_low={-vg} out_high={vdd-vg} t_rise=10n t_fall=10n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
aseq_in [clk rst_n en test range1 range0] [clk_d rst_n_d en_d test_d range1_d range0_d] seq_in
aseq [clk_d rst_n_d en_d test_d range1_d range0_d] [bias_d amp_d ~hold_d ~short_d test_en_d ~thru_d div_d wide_d ready_d] seq_logic
aseq_out [bias_d amp_d hold_d short_d test_en_d thru_d div_d wide_d ready_d] [bias_cell amp_cell hold_cell short_cell test_cell thru_cell div_cell wide ready] seq_out

* cell outputs into the core's drivers
rbias bias_cell bias_en 2k
ramp amp_cell amp_en 2k
rhold hold_cell hold 2k
rshort short_cell short 2k
rtest test_cell test_en 2k
rthru thru_cell thru 2k
rdiv div_cell div 2k
cwide wide vss 10f
cready ready vss 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell ln -sf $ROOT/build/cosim/sequencer.vvp sequencer.vvp

* transient first, because d_cosim runs its sequencer once a session
save vout ready test vss
let entry_stop = @ventry_stop[dc]
tran 100u $&entry_stop 0 100u
let vout = v(vout) - v(vss)
let ready = v(ready) - v(vss)
let test = v(test) - v(vss)
wrdata testentry.dat vout ready test

* settled loop at -5 pA in test mode, on the netlist without the sequencer
shell sh $ROOT/benches/settled_deck.sh run.sp settled.cir
source settled.cir
op
let supply = v(vdd_source) - v(vss)
let offset = 1000*(v(we) - v(vg))
set normal_offset = $&offset
alter vready_test dc = $&supply
op
let level = v(vout) - v(vss)
let ground = v(vg) - v(vss)
let offset = 1000*(v(we) - v(vg))
set test_offset = $&offset
set final = $&level
set ground = $&ground
echo final vg > testentry_levels.dat
echo $final $ground >> testentry_levels.dat

* the offsets tie a mismatch sample to the same draw in the offset bench
echo normal_offset_mv = $normal_offset
echo test_offset_mv = $test_offset
.endc
.end
