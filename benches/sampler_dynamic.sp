sample_dac, a coherent sine held at transistor level, 32 points at 1 MS/s
xdut vinp vinn topp topn vcm phs pht phv vdda 0 sample_dac
vdda vdda 0 {vdd}
vcm vcm 0 {vdd/2}

* -1 dBFS differential, 15 cycles in 32 samples
.param amplitude=1.426 frequency={15/32*1e6}
vinp vinp 0 sin({vdd/2} {amplitude} {frequency} 0 0 0)
vinn vinn 0 sin({vdd/2} {-amplitude} {frequency} 0 0 0)

* reset 40 ns, track 210 ns, top plates open at 250 ns, inputs 3 ns later, bottom plates to VCM at 254 ns
vphs phs 0 pulse(0 {vdd} 0 0.2n 0.2n 249.8n 1u)
vpht pht 0 pulse(0 {vdd} 41n 0.2n 0.2n 211.8n 1u)
vphv phv 0 pulse({vdd} 0 40n 0.2n 0.2n 213.8n 1u)

.control
set num_threads=1
option method=gear
tran 0.1n 33u 0 5n

* bootstrap recharge and phase drivers, from VDDA alone; VCM and the inputs carry the array's charge
meas tran supply_current avg i(vdda) from=1u to=33u
let sampler_power_uw = -supply_current * v(vdda)[0] * 1e6
print sampler_power_uw

* the first period only charges the bootstrap capacitors; each point is read 50 ns after the top plates open
linearize v(topp) v(topn)
set uniform = $curplot
let difference = v(topp) - v(topn)
let points = vector(32)
let k = 0
while k < 32
  let points[k] = difference[((k + 1) * 1u + 300n) / 0.1n]
  let k = k + 1
end

setplot new
let index = vector(32)
let held = {$uniform}.points
setscale index
wrdata held.data held
.endc
.end
