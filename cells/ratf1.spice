* ratf1: 8T one-sided feedback-switched bitcell, kit-neutral (sizes in um, rendered by lowrad netlist)
.subckt ratf1 bl blb wl rl rlb vdd vss

* inverter A, plain
Mpa q qb vdd vdd plv w={w_inv_p} l={l_inv_p}
Mna q qb vss vss nlv w={w_inv_n} l={l_inv_n}

* inverter B
Mpb qb xpb vdd vdd plv w={w_inv_p} l={l_inv_p}
Mnb qb xnb vss vss nlv w={w_inv_n} l={l_inv_n}

* switches into B
Mspb q rlb xpb vdd plv w={w_sw_p} l={l_sw_p}
Msnb q rl xnb vss nlv w={w_sw_n} l={l_sw_n}

* access
Mal bl wl q vss nlv w={w_access} l={l_access}
Mar blb wl qb vss nlv w={w_access} l={l_access}
.ends ratf1
