leakage: electrode node awake with no signal and the test path open

.include controls.inc
.include converter.inc

* reference unit for the string conductance at this corner; the unit as the
* schematic draws it, since the extracted array has no unit subcircuit
.include ../cells/reference_unit.spice
vref_low ref_low vss {vg}
vref_high ref_high ref_low 10u
xref ref_low ref_high reference_unit
.include ../cells/reference_unit_wide.spice
vref_wide ref_wide ref_low 10u
xref_wide ref_low ref_wide reference_unit_wide

* the wide string joins the array in the 1 GOhm range
vwide_flag wide_flag 0 {wide_on}
rwide_flag wide_flag 0 1

.control
set num_threads=1
* the figure is a voltage of about a microvolt across the first unit times
* its conductance, so the nodes are solved to a nanovolt here; gmin is a
* conductance across every junction: at 1e-15 S the figure moves 1.1 fA at
* ff_45C_1v32 when gmin falls tenfold, at 1e-16 S 0.11 fA
option gmin=1e-16 reltol=1e-4 vntol=1e-9
op

* unit conductance from 10 uV, far inside the linear range
let unit_siemens = -i(vref_high)/10e-6
let wide_siemens = -i(vref_wide)/10e-6

* currents into the electrode node: array ends, electrode, everything else;
* in the 1 GOhm range the wide string's first well, behind T wide, leaks
* into the electrode too, so its first unit is the array's end there
let array_in = unit_siemens*(v(xcore.xfeedback.s1) - v(we))
if v(wide_flag) > 0.5
  let array_in = array_in + wide_siemens*(v(xcore.xfeedback_wide.s1) - v(xcore.xfeedback_wide.near))
end
let electrode_in = (v(vg) - v(we))/1e12
let leak_in = -(array_in + electrode_in)
let output_in = unit_siemens*(v(xcore.xfeedback.s279) - v(vout))

let input_leakage_fa = abs(leak_in)*1e15
let input_leakage_signed_fa = leak_in*1e15
let output_end_current_fa = output_in*1e15
let electrode_current_fa = -electrode_in*1e15
echo input_leakage_fa = $&input_leakage_fa
echo input_leakage_signed_fa = $&input_leakage_signed_fa
echo output_end_current_fa = $&output_end_current_fa
echo electrode_current_fa = $&electrode_current_fa
.endc
.end
