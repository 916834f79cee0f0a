decap_rail: decap bank of tx_analog behind the package model
* ------------------------------------------------------------------------------
* decap_rail.sp       decap bank capacitance, damping and rail impedance
* ------------------------------------------------------------------------------
.include build/xschem/decap.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Bank alone, driven at the rail's bias
* ------------------------------------------------------------------------------

vbank bank 0     dc {vdd} ac 1
xb0   bank 0     decap
xb1   bank 0     decap
xb2   bank 0     decap
xb3   bank 0     decap
xb4   bank 0     decap
xb5   bank 0     decap
xb6   bank 0     decap
xb7   bank 0     decap
xb8   bank 0     decap
xb9   bank 0     decap
xb10  bank 0     decap
xb11  bank 0     decap

* ------------------------------------------------------------------------------
* Bank behind 1 nH and 0.1 ohm in each rail, probed by a 1 A ac current
* ------------------------------------------------------------------------------

vip      vip_p    0        {vdd}
lpkg_vdd vip_p    pkg_vdd  1n
rpkg_vdd pkg_vdd  rail_vdd 0.1
lpkg_vss 0        pkg_vss  1n
rpkg_vss pkg_vss  rail_vss 0.1
iprobe   rail_vdd rail_vss dc 0 ac 1
xr0      rail_vdd rail_vss decap
xr1      rail_vdd rail_vss decap
xr2      rail_vdd rail_vss decap
xr3      rail_vdd rail_vss decap
xr4      rail_vdd rail_vss decap
xr5      rail_vdd rail_vss decap
xr6      rail_vdd rail_vss decap
xr7      rail_vdd rail_vss decap
xr8      rail_vdd rail_vss decap
xr9      rail_vdd rail_vss decap
xr10     rail_vdd rail_vss decap
xr11     rail_vdd rail_vss decap

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac dec 100 1e6 1e10

* bank capacitance at 10 MHz, damping from the real part at 100 MHz
let bank_z  = -1 / i(vbank)
let bank_c  = -1 / (2 * pi * frequency * imag(bank_z))
let decap_pf      = real(bank_c[100]) * 1e12
let decap_esr_ohm = real(bank_z[200])

* rail impedance peak, found by scanning the sweep
let rail_z = mag(v(rail_vdd) - v(rail_vss))
let peak = 0
let index = 0
while index < length(rail_z)
  if rail_z[index] > rail_z[peak]
    let peak = index
  end
  let index = index + 1
end
let rail_z_peak_ohm   = rail_z[peak]
let rail_f_peak_mhz   = real(frequency[peak]) / 1e6
let rail_z_251mhz_ohm = rail_z[240]

* highest impedance from 100 to 300 MHz, the repeat rates of the rail bench
let band = -1
let index = 0
while index < length(rail_z)
  let hertz = real(frequency[index])
  if (hertz >= 100e6) & (hertz <= 300e6)
    if band < 0
      let band = index
    end
    if rail_z[index] > rail_z[band]
      let band = index
    end
  end
  let index = index + 1
end
let rail_z_band_ohm = rail_z[band]
let rail_f_band_mhz = real(frequency[band]) / 1e6

if (decap_pf > 0) & (decap_esr_ohm > 0) & (peak > 0) & (peak < length(rail_z) - 1) & (band >= 0)
  echo "decap_pf = $&decap_pf"
  echo "decap_esr_ohm = $&decap_esr_ohm"
  echo "rail_z_peak_ohm = $&rail_z_peak_ohm"
  echo "rail_f_peak_mhz = $&rail_f_peak_mhz"
  echo "rail_z_251mhz_ohm = $&rail_z_251mhz_ohm"
  echo "rail_z_band_ohm = $&rail_z_band_ohm"
  echo "rail_f_band_mhz = $&rail_f_band_mhz"
else
  echo "error: decap bank or rail impedance not measured"
  quit 1
end
.endc
.end
