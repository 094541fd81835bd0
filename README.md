# Elavi

Elavi sizes shunt-feedback transimpedance front ends on IHP SG13G2 and proves the numbers on a real block. The reference block is `tia`, a fully differential 10 Gbit/s photodiode TIA for a 3.3 V supply. It is drawn in xschem with the kit's devices, laid out in Magic from the kit's KLayout PCells, and judged after RC extraction over nine corners by the sign-off command.

The block is at its starting values, with the bias repaired after the first review. The sizing engine and the noise, eye and s22 benches are not built yet. signoff/pending lists every part of the specification that is open, with its reason.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the netlist of `tia` from its xschem schematic and draws its layout into build/gds/ |
| `make test` | runs the unit tests, builds the netlist and the layout, runs `signoff run signoff/tia.toml` and prints signoff/pending |

## Required tools

- `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending.
- ngspice 45, xschem, Magic, Netgen and KLayout, with the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`.
- tclsh 8.6 with tcltest, GNU make and patch.

## Layout of the repository

| Path | Contents |
|---|---|
| design/tia/ | schematic (tia.sch), its netlist script, the starting values it is drawn from and the script that draws it |
| layout/ | device cells from the kit's PCells (devices.py), placement and wiring in Magic (tia.tcl) |
| benches/ | ngspice decks and the vce, sinks and startup command benches |
| signoff/ | tia.toml, the locked limits, pending |
| tests/ | tcltest suites, cases/, faults/ |
| doc/ | design notes and the review table |
