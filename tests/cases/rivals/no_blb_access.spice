* dice with a1 and a3 left out, so no access device reaches blb (written directly for tests/test_rivals.py)
.subckt dice bl blb wl vdd vss
Mp0 x0 x3 vdd vdd plv w={w_inv_p} l={l_inv_p}
Mn0 x0 x1 vss vss nlv w={w_inv_n} l={l_inv_n}
Mp1 x1 x0 vdd vdd plv w={w_inv_p} l={l_inv_p}
Mn1 x1 x2 vss vss nlv w={w_inv_n} l={l_inv_n}
Mp2 x2 x1 vdd vdd plv w={w_inv_p} l={l_inv_p}
Mn2 x2 x3 vss vss nlv w={w_inv_n} l={l_inv_n}
Mp3 x3 x2 vdd vdd plv w={w_inv_p} l={l_inv_p}
Mn3 x3 x0 vss vss nlv w={w_inv_n} l={l_inv_n}
Ma0 bl wl x0 vss nlv w={w_access} l={l_access}
Ma2 bl wl x2 vss nlv w={w_access} l={l_access}
.ends dice
