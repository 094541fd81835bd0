* tia ac: transimpedance, bandwidth and group delay
Vcc vcc 0 {vdd}
Xdut in inr outp outn vcc 0 tia
Cpd in 0 100f
Iin 0 in dc 0 ac 1
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
* LOW BAND, 1 MHZ TO 100 MHZ
* A dec sweep from 1 MHz does not land on 100 MHz, so the band is split there.
ac dec 50 1e6 100e6
let delay = -deriv(cph(v(outp) - v(outn))) / (2 * pi)
let lowmax = vecmax(delay)
let lowmin = vecmin(delay)
set lowmax = "$&lowmax"
set lowmin = "$&lowmin"

* MAIN BAND FROM EXACTLY 100 MHZ
ac dec 200 100e6 50e9
let zt = v(outp) - v(outn)
let mag = mag(zt)
let freq = real(frequency)
let delay = -deriv(cph(zt)) / (2 * pi)
let n = length(freq)
let fref = freq[0]
echo "reference point at $&fref Hz"

let inphase = real(zt[0])
if inphase < 1
  let inphase = 1
end
let zt_dbohm = 20 * log10(inphase)
echo "zt_dbohm = $&zt_dbohm"

* -3 DB POINT, FIRST CROSSING ABOVE 100 MHZ
let target = mag[0] / sqrt(2)
let cross = -1
let k = 1
while k < n
  if cross < 0
    if mag[k] < target
      let cross = k
    end
  end
  let k = k + 1
end
if cross < 0
  echo "no -3 dB crossing below 50 GHz"
  let bw_ghz = 0
  echo "bw_ghz = $&bw_ghz"
else
  let f1 = log10(freq[cross - 1])
  let f2 = log10(freq[cross])
  let m1 = mag[cross - 1]
  let m2 = mag[cross]
  let fx = f1 + (f2 - f1) * (m1 - target) / (m1 - m2)
  let bw_ghz = 10^fx / 1e9
  echo "bw_ghz = $&bw_ghz"

* GROUP-DELAY VARIATION UP TO THE -3 DB POINT
  let gdmax = delay[0]
  let gdmin = delay[0]
  let k = 1
  while k < cross
    if delay[k] > gdmax
      let gdmax = delay[k]
    end
    if delay[k] < gdmin
      let gdmin = delay[k]
    end
    let k = k + 1
  end
  let lfmax = $lowmax
  let lfmin = $lowmin
  if gdmax > lfmax
    let lfmax = gdmax
  end
  if gdmin < lfmin
    let lfmin = gdmin
  end
  let gd_var_ps = (gdmax - gdmin) * 1e12
  let gd_var_lf_ps = (lfmax - lfmin) * 1e12
  echo "gd_var_ps = $&gd_var_ps"
  echo "gd_var_lf_ps = $&gd_var_lf_ps"
end
.endc
.end
