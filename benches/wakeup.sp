wakeup: whole converter with the sequencer, enable to settled output at -5 pA

.include converter.inc
iin 0 we dc -5p

* clock and requests through their source impedance
vclk clk_source 0 pulse(0 {vdd} 0.5m 10u 10u 490u 1m)
rclk clk_source clk 1k
cclk clk 0 1p
vrst rst_source 0 pwl(0 0 0.2m 0 {0.2m+10u} {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 1p
ven en_source 0 pwl(0 0 1m 0 {1m+10u} {vdd})
ren en_source en 1k
cen en 0 1p
vtestreq test_source 0 0
rtestreq test_source test 1k
ctestreq test 0 1p

* sequencer
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
aseq_in [clk rst_n en test] [clk_d rst_n_d en_d test_d] seq_in
aseq [clk_d rst_n_d en_d test_d] [bias_d amp_d ~hold_d ~short_d test_en_d ready_d] seq_logic
aseq_out [bias_d amp_d hold_d short_d test_en_d ready_d] [bias_cell amp_cell hold_cell short_cell test_cell ready] seq_out

* cell outputs into the core's drivers; the series sources stay at zero in
* the transient and force the ready state for the settled operating points,
* where d_cosim holds its outputs at their reset values
vforce_bias bias_cell bias_forced dc 0
rbias bias_forced bias_en 2k
vforce_amp amp_cell amp_forced dc 0
ramp amp_forced amp_en 2k
vforce_hold hold_cell hold_forced dc 0
rhold hold_forced hold 2k
vforce_short short_cell short_forced dc 0
rshort short_forced short 2k
rtest test_cell test_en 2k
cready ready 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell ln -sf $ROOT/build/cosim/sequencer.vvp sequencer.vvp

* the transient comes first: d_cosim runs its sequencer once a session
save vout we ready hold short vdd_source vg bias_en amp_en
tran 100u 106m 0 100u
let vout = v(vout)
let ready = v(ready)
wrdata wakeup.dat vout ready

* settled loop at -5 pA and at zero, ready state forced by the series sources
let supply = v(vdd_source)[0]
let minus_supply = -supply
alter vforce_bias dc = $&minus_supply
alter vforce_amp dc = $&minus_supply
alter vforce_hold dc = $&supply
alter vforce_short dc = $&supply
op
let forced = v(bias_en) > 0.9*supply & v(amp_en) > 0.9*supply & v(hold) < 0.1*supply & v(short) < 0.1*supply
if forced = 0
  echo "error: the settled operating point is not in the ready state"
  quit 1
end
let level = v(vout)
let ground = v(vg)
set final = $&level
set ground = $&ground
alter iin dc = 0
op
let level = v(vout)
set zero = $&level
echo final zero vg enable > wakeup_levels.dat
echo $final $zero $ground 1e-3 >> wakeup_levels.dat
.endc
.end
