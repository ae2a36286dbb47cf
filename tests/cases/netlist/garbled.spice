* garbled: a device line with no length parameter
.subckt garbled bl wl vdd vss
Mal bl wl q vss nlv w={w_access}
.ends garbled
