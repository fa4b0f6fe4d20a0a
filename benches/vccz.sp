vccz bench: impedance at the vcc pin behind the bond wire
* A 1 A AC current into vcc reads the pin's impedance. The LO sources sit at 0 V, so the switching
* pair is at balance.
.include ../ip/lna.spice
.include ../ip/ikamix.spice

* fixture with no signal, test current, floating load off
Vrf rs 0 dc 0
.include rxfix.inc
Iz 0 vcc dc 0 ac 1
Rfl oup oun 1e12
.save v(vcc)

.control
set num_threads=1

* datasheet load: 50 ohm from each side to ground
ac dec 200 10e6 100e9
let z = mag(v(vcc))
let zmax = vecmax(z)
let k = 0
let kmax = 0
while k < length(z)
  if z[k] = zmax
    let kmax = k
  end
  let k = k + 1
end
let fpeak = frequency[kmax]/1e9
echo "z_peak_ohm = $&zmax"
echo "f_peak_ghz = $&fpeak"
meas ac z_if_max_ohm max z from=2e9 to=6e9
meas ac z_rf_max_ohm max z from=24e9 to=28e9
wrdata vccz.txt v(vcc)

* floating load: 100 ohm between the sides
alter rop 1e12
alter ron 1e12
alter rfl 100
ac dec 200 10e6 100e9
let z = mag(v(vcc))
let zmax = vecmax(z)
let k = 0
let kmax = 0
while k < length(z)
  if z[k] = zmax
    let kmax = k
  end
  let k = k + 1
end
let fpeak = frequency[kmax]/1e9
echo "z_peak_float_ohm = $&zmax"
echo "f_peak_float_ghz = $&fpeak"
wrdata vccz_float.txt v(vcc)
rusage time
.endc
.end
