* the sequencer in Icarus through d_cosim, with its clock, reset and requests
* through their source impedance; a deck moves a request by setting its time
* after this include (a time past the record leaves it idle)
.param enable_at=1m test_at=10 range_back=20

* range in GOhm: 1 requests the wide string (RANGE 10) before EN
.param range=10
.param wide_on={range < 5 ? 1 : 0}
.param range_at={range < 5 ? 0.1m : 10}

vclk clk_source vss pulse(0 {vdd} 0.5m 10u 10u 490u 1m)
rclk clk_source clk 1k
cclk clk vss 1p
vrst rst_source vss pwl(0 0 0.2m 0 {0.2m+10u} {vdd})
rrst rst_source rst_n 1k
crst rst_n vss 1p
ven en_source vss pwl(0 0 {enable_at} 0 {enable_at+10u} {vdd})
ren en_source en 1k
cen en vss 1p
vtestreq test_source vss pwl(0 0 {test_at} 0 {test_at+10u} {vdd})
rtestreq test_source test 1k
ctestreq test vss 1p
vrange1 range1_source vss pwl(0 0 {range_at} 0 {range_at+10u} {vdd} {range_back} {vdd} {range_back+10u} 0)
rrange1 range1_source range1 1k
crange1 range1 vss 1p
vrange0 range0_source vss 0
rrange0 range0_source range0 1k
crange0 range0 vss 1p

* the bridges work against node 0, the virtual ground, so their levels are
* those of vss and vdd taken from there
.model seq_in adc_bridge(in_low={vdd/2-vg} in_high={vdd/2-vg})
* the same threshold for the decks that pause on READY's edges
vready_level ready_level_node 0 {vdd/2 - vg}
rready_level ready_level_node 0 1
.model seq_out dac_bridge(out_low={-vg} out_high={vdd-vg} t_rise=10n t_fall=10n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
aseq_in [clk rst_n en test range1 range0 timer_done] [clk_d rst_n_d en_d test_d range1_d range0_d timer_done_d] seq_in
aseq [clk_d rst_n_d en_d test_d range1_d range0_d timer_done_d] [bias_d amp_d ~hold_d ~short_d test_en_d wide_d ready_d timer_run_d] seq_logic
aseq_out [bias_d amp_d hold_d short_d test_en_d wide_d ready_d timer_run_d] [bias_cell amp_cell hold_cell short_cell test_cell wide ready timer_run_cell] seq_out

* cell outputs into the core's drivers
rbias bias_cell bias_en 2k
ramp amp_cell amp_en 2k
rhold hold_cell hold 2k
rshort short_cell short 2k
rtest test_cell test_en 2k
rtimer_run timer_run_cell timer_run 2k
* the sequencer's timer input
ctimer_done timer_done vss 10f
cwide wide vss 10f
cready ready vss 10f
