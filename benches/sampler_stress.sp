sample_dac, full-scale 500 kHz sine, largest oxide voltage of the bootstrap devices and input switches
xdut vinp vinn topp topn vcm phs pht phv vdda 0 sample_dac
vdda vdda 0 {vdd}
vcm vcm 0 {vdd/2}

* full scale is 1.6 V peak on each input; the peaks fall in the middle of tracking, then in the middle of hold
.param amplitude=1.6 frequency=500k
vinp vinp 0 sin({vdd/2} {amplitude} {frequency} 0 0 63)
vinn vinn 0 sin({vdd/2} {-amplitude} {frequency} 0 0 63)

vphs phs 0 pulse(0 {vdd} 0 0.2n 0.2n 249.8n 1u)
vpht pht 0 pulse(0 {vdd} 41n 0.2n 0.2n 211.8n 1u)
vphv phv 0 pulse({vdd} 0 40n 0.2n 0.2n 213.8n 1u)

.control
set num_threads=1
option method=gear
let stress = 0
let run = 0
while run < 2
  * the second run moves the peaks to 600 ns, the middle of hold, about the common mode of the first
  if run = 1
    alter @vinp[sin] = [ $common 1.6 500k 0 0 -18 ]
    alter @vinn[sin] = [ $common -1.6 500k 0 0 -18 ]
  end
  tran 0.1n 5u 0 2n
  let centre = v(vcm)[0]
  set common = $&centre
  let trk = v(xdut.trk)
  let trkb = v(xdut.trkb)
  let vdda = v(vdda)
  let vss = 0 * vdda
  * side P: gate-source, gate-drain and gate-bulk of the nine bootstrap devices
  let vin = v(vinp)
  let g = v(xdut.gp)
  let ct = v(xdut.xbootp.ct)
  let cb = v(xdut.xbootp.cb)
  let zg = v(xdut.xbootp.zg)
  let x = v(xdut.xbootp.x)
  let candidate = vecmax(abs(g - ct))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - vdda))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(zg - g))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(zg - ct))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - cb))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - vin))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trk - zg))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trk - cb))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trk - vss))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trkb - cb))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trkb - vss))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(vdda - x))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(vdda - vss))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trkb - x))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  * input switches of side P, gate to each bottom plate
  let candidate = vecmax(abs(g - v(xdut.bp9)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bp8)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bp7)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bp6)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bp5)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bp4)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bp3)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bp2)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bp1)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bp0)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bpp)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bph)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  * side N: gate-source, gate-drain and gate-bulk of the nine bootstrap devices
  let vin = v(vinn)
  let g = v(xdut.gn)
  let ct = v(xdut.xbootn.ct)
  let cb = v(xdut.xbootn.cb)
  let zg = v(xdut.xbootn.zg)
  let x = v(xdut.xbootn.x)
  let candidate = vecmax(abs(g - ct))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - vdda))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(zg - g))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(zg - ct))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - cb))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - vin))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trk - zg))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trk - cb))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trk - vss))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trkb - cb))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trkb - vss))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(vdda - x))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(vdda - vss))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(trkb - x))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  * input switches of side N, gate to each bottom plate
  let candidate = vecmax(abs(g - v(xdut.bn9)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bn8)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bn7)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bn6)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bn5)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bn4)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bn3)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bn2)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bn1)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bn0)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bnp)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let candidate = vecmax(abs(g - v(xdut.bnh)))
  let stress = (stress + candidate + abs(stress - candidate)) / 2
  let run = run + 1
end
let boot_stress_v = stress
print boot_stress_v
.endc
.end
