* beta-multiplier bias, weak inversion, with start-up and power-down
.subckt beta_bias vdd vss en en_n ibias1 ibias2 ibias3 ibias4

* core, I = n Vt ln(4) / R, about 0.5 uA a branch
xcore_d nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
xcore_k1 pgate nbias deg vss sg13_lv_nmos w=4u l=2u ng=1
xcore_k2 pgate nbias deg vss sg13_lv_nmos w=4u l=2u ng=1
xcore_k3 pgate nbias deg vss sg13_lv_nmos w=4u l=2u ng=1
xcore_k4 pgate nbias deg vss sg13_lv_nmos w=4u l=2u ng=1
xdegen deg vss vss rhigh w=0.5u l=66u
xmirror_d pgate pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmirror_o nbias pgate vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* start-up: while nbias is low, kick pulls the pmos gate down
xstart_pull1 pull en_n vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1
xstart_pull2 kick en_n pull vdd sg13_lv_pmos w=0.15u l=40u ng=1
xstart_sense kick nbias vss vss sg13_lv_nmos w=10u l=1u ng=2
xstart_kick pgate kick vss vss sg13_lv_nmos w=0.3u l=4u ng=1

* power-down
xoff_p pgate en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff_n nbias en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xoff_kick kick en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* outputs, one for each op-amp, half that for x10_amp and a quarter for the
* settle timer's comparator
xout1 ibias1 nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
xout2 ibias2 nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
xout3 ibias3 nbias vss vss sg13_lv_nmos w=2u l=2u ng=1
xout4 ibias4 nbias vss vss sg13_lv_nmos w=1u l=2u ng=1
.ends beta_bias
