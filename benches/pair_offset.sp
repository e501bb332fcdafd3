* pmos_pair_centroid input-referred offset

* supply and tail
vsupply vdd 0 {vdd}
itail vdd s 250u

* gates split about vdd/2
vcm cm 0 {vdd/2}
vdiff diff 0 0
ega ga cm diff 0 0.5
egb gb cm diff 0 -0.5

* drains held equal
vda da 0 0.5
vdb db 0 0.5

xdut da db ga gb s vdd 0 pmos_pair_centroid

.control
set num_threads=1
set numdgt=8

* offset is v(ga) - v(gb) where the drain currents are equal
dc vdiff -0.1 0.1 0.001
let unbalance = i(vda) - i(vdb)
meas dc offset_v when unbalance=0
let offset_mv = offset_v * 1000
print offset_mv
.endc

.end
