* out_res value and time constant
Vtop vtop 0 2.6
Xdut vtop out 0 out_res
Iread out 0 4u
.control
set num_threads=1
op
let r_kohm = (v(vtop) - v(out)) / 4e-3
print r_kohm
.endc
.end
