# Elavi

Elavi sizes shunt-feedback transimpedance front ends on IHP SG13G2 and proves the numbers on a real block. The reference block is `tia`, a fully differential 10 Gbit/s photodiode TIA for a 3.3 V supply. It is drawn in xschem with the kit's devices, laid out in Magic from the kit's KLayout PCells, and judged after RC extraction by the sign-off command over nine corners and a corner of the project's own, fast transistors against slow passives at -40 C and the high supply, where the start-up's rows run over mismatch.

The block is drawn at its starting values, with the bias repaired after the first review. Its benches cover transimpedance, bandwidth, group delay, noise and sensitivity, supply current, VCE, start-up and sink headroom. The sizing engine (`bin/elavi`) characterises npn13G2 at every corner and at the crossings of design/tia/crossings.tcl (VCE 0.3 to 1.4 V, up to 10 mA, each table stating its range), evaluates the model of both halves and its noise, compares them with the ngspice benches, and sizes the block from a front of supply current against worst-case sensitivity over the candidates that hold every binding row at every case, with the 400 uA peak held by named checks and by the PRBS burst's excess as a margin. By default it takes the least current within 5 % of the best sensitivity on the noise bench (`bin/elavi size --objective sensitivity`); `--objective current` takes the least current. The sized record (build/elavi/sizing.tcl) is proved on its schematic at every corner and crossing, but it is not drawn yet, and the eye and s22 benches are not built. signoff/pending lists every part of the specification that is open, with its reason.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the netlist of `tia` from its xschem schematic, draws its layout into build/gds/ and characterises npn13G2 at every corner into build/elavi/ |
| `make test` | runs the unit tests, does all that `make` does, runs `signoff run signoff/tia.toml`, prints signoff/pending, and runs `make compare`, `make size-check` and `make prove` |
| `make compare` | runs the ac and noise benches, the vce bench's operating point and probes with no input and with 400 uA on the schematic at every corner beside the engine's model, writes build/elavi/compare.md and fails on a miss that signoff/pending does not list (each device's VCE and each sink node are held within 30 mV) |
| `make size` | runs `make compare` and then the sizing, which writes build/elavi/sizing.tcl and build/elavi/size.md; `make` never sizes |
| `make size-check` | sizes, then runs the tests in tests/size that need the written record and the characterisation |
| `make prove` | sizes, then runs `bin/elavi prove` on the written record and fails on a binding row missed at any corner or crossing |
| `make bench-size` | sizes and prints its ngspice runs, the sets screened and judged in full for the front, and its wall time against a brute-force grid |
| `tclsh bin/elavi prove ?--record PATH?` | writes the schematic netlist of a sizing record, runs the ac, dc, noise, vce and sinks benches on it at every corner and crossing with `signoff sim`, and writes build/elavi/proof.md |
| `make bench-engine` | runs the engine's whole characterisation and prints its ngspice runs, points and wall time |

## Required tools

- `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending.
- ngspice 45, xschem, Magic, Netgen and KLayout, with the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`.
- tclsh 8.6 with tcltest and tcllib, Python 3.11 or later (its tomllib reads the limits file), GNU make and patch.

## Layout of the repository

| Path | Contents |
|---|---|
| bin/elavi, lib/elavi/ | the sizing engine: kit and corners, ngspice runner, sizing record reader, characterisation of npn13G2 and its hand checks, half-circuit model, noise, comparison, the sizing with its front and worker pool, and the proof of a record (`bin/elavi model`, `compare`, `size`, `prove`) |
| design/tia/ | sizing record (sizing.tcl), crossings (crossings.tcl), schematic (tia.sch), its netlist script, the starting values it is drawn from and the script that draws it |
| layout/ | device cells from the kit's PCells (devices.py), placement and wiring in Magic (tia.tcl) |
| benches/ | ngspice decks, the vce, sinks and startup command benches, and hbt_wires, the stand-in for the wire resistance at the HBTs that the extraction leaves out |
| signoff/ | tia.toml, the locked limits, pending |
| tests/ | tcltest suites (a test listed in signoff/pending as test:FILE:NAME is a listed miss), cases/, fixtures/, faults/ |
| doc/ | design notes of tia and of the engine, and the review table |
