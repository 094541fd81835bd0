* tia ac: transimpedance, bandwidth and group delay
Vcc vcc 0 {vdd}
Xdut in inr outp outn vcc 0 tia
Cpd in 0 100f
Iin 0 in dc 0 ac 1
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
ac dec 50 1e6 50e9
let zt = v(outp) - v(outn)
let mag = mag(zt)
let freq = real(frequency)
let delay = -deriv(cph(zt)) / (2 * pi)

* REFERENCE POINT AT 100 MHZ
let ref = 0
let n = length(freq)
let k = 0
while k < n
  if freq[k] < 100e6
    let ref = k + 1
  end
  let k = k + 1
end
let zref = zt[ref]
let inphase = real(zref)
if inphase < 1
  let inphase = 1
end
let zt_dbohm = 20 * log10(inphase)
echo "zt_dbohm = $&zt_dbohm"

* -3 DB POINT, FIRST CROSSING ABOVE 100 MHZ
let target = mag[ref] / sqrt(2)
let cross = -1
let k = ref + 1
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
  let gdmax = delay[ref]
  let gdmin = delay[ref]
  let lfmax = delay[0]
  let lfmin = delay[0]
  let k = 0
  while k < cross
    if k >= ref
      if delay[k] > gdmax
        let gdmax = delay[k]
      end
      if delay[k] < gdmin
        let gdmin = delay[k]
      end
    end
    if delay[k] > lfmax
      let lfmax = delay[k]
    end
    if delay[k] < lfmin
      let lfmin = delay[k]
    end
    let k = k + 1
  end
  let gd_var_ps = (gdmax - gdmin) * 1e12
  let gd_var_lf_ps = (lfmax - lfmin) * 1e12
  echo "gd_var_ps = $&gd_var_ps"
  echo "gd_var_lf_ps = $&gd_var_lf_ps"
end
.endc
.end
