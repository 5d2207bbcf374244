* Switch cells that are plain resistors of known value, for the on-resistance study
.subckt switch_n a b g vss
r a b 1k
.ends switch_n
.subckt switch_tg_in a b g gb vdd vss
r a b 2.2k
.ends switch_tg_in
.subckt switch_tg_ref a b g gb vdd vss
r a b 470
.ends switch_tg_ref
