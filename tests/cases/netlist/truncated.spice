* truncated: no .ends
.subckt truncated bl wl vdd vss
Mal bl wl q vss nlv w={w_access} l={l_access}
