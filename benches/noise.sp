* tia noise: input-referred noise averaged to 7 GHz and sensitivity to 14 GHz
Vcc vcc 0 {vdd}
Xdut in inr outp outn vcc 0 tia
Cpd in 0 100f
Iin 0 in dc 0 ac 1
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
* A dec sweep stops at its last whole step below the stop frequency, so it runs past 14 GHz
* and the band edges are interpolated. ngspice's own inoise_total is not used, because it
* read 8.6 % high on a flat density at 10 points a decade and 0.5 % at 100.
noise v(outp,outn) Iin dec 100 1e6 20e9
setplot noise1
let freq = real(frequency)
let power = inoise_spectrum * inoise_spectrum
let n = length(freq)

* BAND
let fstart = 1e6
let fband = 7e9
let fwide = 14e9
let q = 7.035
let first = freq[0]
let last = freq[n - 1]
echo "sweep from $&first to $&last Hz, $&n points"
if abs(first - fstart) > 1e-6 * fstart
  echo "sweep does not start at 1 MHz"
  quit 1
end
if last < fwide
  echo "sweep ends below 14 GHz"
  quit 1
end

* TRAPEZOIDS OF THE DENSITY SQUARED, CUT AT EACH EDGE
* The density is taken as linear in frequency inside a step, so the cut step uses the
* interpolated density at the edge.
let band = 0
let wide = 0
let k = 1
while k < n
  let fa = freq[k - 1]
  let fb = freq[k]
  let pa = power[k - 1]
  let pb = power[k]
  if fb <= fband
    let band = band + (fb - fa) * (pa + pb) / 2
  else
    if fa < fband
      let pe = pa + (pb - pa) * (fband - fa) / (fb - fa)
      let band = band + (fband - fa) * (pa + pe) / 2
    end
  end
  if fb <= fwide
    let wide = wide + (fb - fa) * (pa + pb) / 2
  else
    if fa < fwide
      let pe = pa + (pb - pa) * (fwide - fa) / (fb - fa)
      let wide = wide + (fwide - fa) * (pa + pe) / 2
    end
  end
  let k = k + 1
end

* FIGURES
* A zero or nan power means that no noise source reaches the output, which no working circuit
* gives, so the run is refused rather than printed as a pass.
if band > 0
else
  echo "no noise power in the band"
  quit 1
end
if wide > 0
else
  echo "no noise power up to 14 GHz"
  quit 1
end
let in_avg_pa = sqrt(band / (fband - fstart)) * 1e12
let sens_uapp = 2 * q * sqrt(wide) * 1e6
echo "in_avg_pa = $&in_avg_pa"
echo "sens_uapp = $&sens_uapp"
.endc
.end
