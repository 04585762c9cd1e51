array unit: off-state sg13_lv_pmos with gate and well on one terminal

* units, 1 um wide, gate and well at ground, far terminal swept
xl013 d013 0 0 0 sg13_lv_pmos w=1u l=0.13u ng=1
xl020 d020 0 0 0 sg13_lv_pmos w=1u l=0.20u ng=1
xl030 d030 0 0 0 sg13_lv_pmos w=1u l=0.30u ng=1
xl050 d050 0 0 0 sg13_lv_pmos w=1u l=0.50u ng=1
* the array's own unit, 12 fingers of 5.75 um
xunit dunit 0 0 0 sg13_lv_pmos w=69u l=0.2u ng=12
vunit sweep dunit 0
* the wide string's unit, 108 fingers of 5.75 um: nine times the gate width
xwide dwide 0 0 0 sg13_lv_pmos w=621u l=0.2u ng=108
vwide sweep dwide 0

vsweep sweep 0 0
v013 sweep d013 0
v020 sweep d020 0
v030 sweep d030 0
v050 sweep d050 0

* gate tunnelling, 1 um2 input-pair device, gate at 0 and channel at 0.55 V
vox ox 0 0.55
vig ox oxs 0
xgate oxs 0 oxs oxs sg13_lv_pmos w=1u l=1u ng=1

* one well junction, the drawn 7.88 um by 7.17 um well, reverse biased by the virtual ground
vwell well 0 dc {vg} ac 1
viw well wellj 0
xwell wellj 0 ddnwpsub w=7.88u l=7.17u
* and the wide unit's 21.8 um by 20.23 um well
viw_wide well wellj_wide 0
xwell_wide wellj_wide 0 ddnwpsub w=21.8u l=20.23u

* the same wells at the output end of the string with VOUT near its top,
* 0.17 V below the supply, where the reverse bias is largest
vtop top 0 dc {vdd - 0.17} ac 1
viw_top top topj 0
xwell_top topj 0 ddnwpsub w=7.88u l=7.17u
viw_top_wide top topj_wide 0
xwell_top_wide topj_wide 0 ddnwpsub w=21.8u l=20.23u

* thermal voltage, for the off-current density
bvt thermal 0 v=8.617333e-5*(temper + 273.15)

.options gmin=1e-15 abstol=1e-18 reltol=1e-5
.control
set num_threads=1
dc vsweep -2m 2m 0.1m
let vt = v(thermal)[0]

* resistance from the points at -0.1 and +0.1 mV
let unit_mohm = 0.2e-3/(i(vunit)[21] - i(vunit)[19])/1e6
echo r_unit_mohm = $&unit_mohm
let wide_mohm = 0.2e-3/(i(vwide)[21] - i(vwide)[19])/1e6
echo r_wide_mohm = $&wide_mohm
let wide_ratio = unit_mohm/wide_mohm
echo wide_conductance_ratio = $&wide_ratio
foreach len 013 020 030 050
  let cur = i(v$len)
  let rw = 0.2e-3/(cur[21] - cur[19])
  let rwg = rw/1e9
  let density = vt/rw*1e12
  let bend = 100*((cur[40] - cur[20])/(cur[20] - cur[0]) - 1)
  echo r_unit_l{$len}_gohm_um = $&rwg
  echo ioff_l{$len}_pa_per_um = $&density
  echo asymmetry_2mv_l{$len}_pct = $&bend
end
let ig = i(vig)[0]/1e-15
echo gate_current_fa_per_um2 = $&ig
let iw = i(viw)[0]/1e-15
echo well_leakage_fa = $&iw
let iw_wide = i(viw_wide)[0]/1e-15
echo wide_well_leakage_fa = $&iw_wide
ac lin 1 1k 1k
let cw = imag(i(viw))/(2*pi*1e3)/1e-15
echo well_capacitance_ff = $&cw
let cw_wide = imag(i(viw_wide))/(2*pi*1e3)/1e-15
echo wide_well_capacitance_ff = $&cw_wide
let cw_top = imag(i(viw_top))/(2*pi*1e3)/1e-15
echo well_capacitance_top_ff = $&cw_top
let cw_top_wide = imag(i(viw_top_wide))/(2*pi*1e3)/1e-15
echo wide_well_capacitance_top_ff = $&cw_top_wide
.endc
.end
