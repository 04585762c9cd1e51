wakeup: whole converter with the sequencer, enable to settled output at -5 pA

.include converter.inc
iin 0 we dc -5p

* record length: 300 ms, three times the 100 ms limit, so that an output that
* enters the 1% band near READY and leaves it again on an overshoot is seen
* (at ss_30C_1v08 the overshoot peaks 150 to 200 ms after EN); a longer record
* (make wakeup-long) follows the slow corner to its settled output
.param wake_stop=300m
vwake_stop wake_stop_node 0 {wake_stop}
rwake_stop wake_stop_node 0 1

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
vtestreq test_source vss 0
rtestreq test_source test 1k
ctestreq test vss 1p
vrange1 range1_source vss 0
rrange1 range1_source range1 1k
crange1 range1 vss 1p
vrange0 range0_source vss 0
rrange0 range0_source range0 1k
crange0 range0 vss 1p

* sequencer; the bridges work against node 0, the virtual ground, so their
* levels are those of vss and vdd taken from there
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

* the transient comes first: d_cosim runs its sequencer once a session
save vout ready vss
let wake_stop = @vwake_stop[dc]
tran 100u $&wake_stop 0 100u
let vout = v(vout) - v(vss)
let ready = v(ready) - v(vss)
wrdata wakeup.dat vout ready

* settled loop at -5 pA and at zero, on the same netlist without the
* sequencer and with its outputs held at the ready state
shell sh $ROOT/benches/settled_deck.sh run.sp settled.cir
source settled.cir
op
let level = v(vout) - v(vss)
let ground = v(vg) - v(vss)
set final = $&level
set ground = $&ground
alter iin dc = 0
op
let level = v(vout) - v(vss)
set zero = $&level
let input_offset_mv = 1000*(v(we) - v(vg))
let output_offset_mv = 1000*(v(vout) - v(vg))
echo input_offset_mv = $&input_offset_mv
echo output_offset_mv = $&output_offset_mv
echo final zero vg enable > wakeup_levels.dat
echo $final $zero $ground 1e-3 >> wakeup_levels.dat
.endc
.end
