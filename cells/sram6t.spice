* sram6t: own 6T bitcell, kit-neutral (sizes in um, rendered by lowrad netlist)
.subckt sram6t bl blb wl vdd vss

* inverter A
Mpa q qb vdd vdd plv w={w_inv_p} l={l_inv_p}
Mna q qb vss vss nlv w={w_inv_n} l={l_inv_n}

* inverter B
Mpb qb q vdd vdd plv w={w_inv_p} l={l_inv_p}
Mnb qb q vss vss nlv w={w_inv_n} l={l_inv_n}

* access
Mal bl wl q vss nlv w={w_access} l={l_access}
Mar blb wl qb vss nlv w={w_access} l={l_access}
.ends sram6t
