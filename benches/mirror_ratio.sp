pmos mirror 1:4, output current against the reference at equal drain voltages
xdut in out vdd 0 pmos_mirror
vdd vdd 0 {vdd}
iref in 0 20u
* the output is held at the reference drain voltage, so channel-length modulation drops out
eout out 0 in 0 1

.control
set num_threads=1
op
let ratio = i(eout) / 20u
let vgs_v = v(vdd) - v(in)
print ratio vgs_v
.endc
.end
