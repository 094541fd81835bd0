* tia dc: supply current and output offset with no input
Vcc vcc 0 {vdd}
Xdut in inr outp outn vcc 0 tia
Cpd in 0 100f
Iin 0 in dc 0
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
op
let idd_ma = -i(vcc) * 1e3
let offset_mv = (v(outp) - v(outn)) * 1e3
echo "idd_ma = $&idd_ma"
echo "offset_mv = $&offset_mv"
.endc
.end
