# Sizing engine

The engine is the Tcl package `elavi` in lib/elavi, run by bin/elavi with tclsh 8.6 and tcllib. Its first step characterises npn13G2 at every corner of the specification, as the subcircuit's terminals see it. The half-circuit model, the noise expressions, the sizing and the comparison against ngspice come next and are on the pending list.

| File | Namespace | Role |
|---|---|---|
| kit.tcl | `elavi::kit` | corners of signoff/tia.limits.toml (read through Python's tomllib into JSON, then tcllib's json), and for a corner the model-library lines of exactly the sections that signoff loads |
| spice.tcl | `elavi::spice` | runs decks, one folder and one thread each, as many at once as the process has cores |
| hbt.tcl | `elavi::hbt` | the characterisation deck, the extraction of the terminal values and the result files |
| check.tcl | `elavi::check` | the hand checks of the extracted values |
| command.tcl | `elavi::command` | `bin/elavi characterise`, `table` and `check` |

`make` runs `bin/elavi characterise` once its sources change, and `make bench-engine` runs it whatever has changed.

## Characterisation

One deck a corner holds the whole grid, so the nine corners are nine ngspice runs. The grid is Nx 1 to 10, collector currents of 0.1, 0.2, 0.5, 1, 1.5, 2, 2.5, 3, 4, 5, 6 and 8 mA, and VCE of 0.85 V (the input pair and D1 at tt_27) and 1.1 V (the followers). Points above 3 mA per emitter are left out, because the kit states the model only up to there. That leaves 230 points a corner.

Each point has two copies of the lone subcircuit. The emitter current is forced by a current source and the emitter is held at AC ground by 1 F, so the operating point needs no servo loop. The collector and substrate sources ride on the emitter through a unity VCVS, and the substrate sits 1.1 V below the emitter, as T1's substrate sits below the tail. Copy a has 1 V AC on its base and gives y11 and y21. Copy b has 1 V AC on its collector and gives y12, y22 and the current in the substrate lead. One `.op` gives the operating point and the intrinsic VBIC values, and one `ac dec 1 1e9 10e9` gives the admittances at 1 GHz and 10 GHz.

The terminal values come from a hybrid-pi with rb in series with the base, fitted to the admittances at 1 GHz. That is thirty times the self-heating pole (about 30 MHz at every Nx) and inside the TIA's band. rb is the real part of the input impedance at 10 GHz less what gpi and Cpi + Cmu still leave there, found together with the intrinsic input admittance in a few rounds. With y' the admittances behind rb:

| Value | From |
|---|---|
| gm | Re(y21') |
| r_pi | 1 / Re(y11' + y12') |
| Cpi | Im(y11' + y12') / omega |
| Cmu | -Im(y12') / omega |
| go | Re(y22' + y12') |
| Ccs | -Im(y_sub) / omega, the substrate lead's current with the collector driven |
| cout | Im(y22) / omega, the whole collector admittance with base and emitter grounded |
| fT | gm / (2 pi (Cpi + Cmu)) |

Ccs is taken from the substrate lead rather than from y22 less Cmu. At Nx 4 and 1 mA (tt_27) the collector admittance less Cmu is 5.2 fF (cout less Cmu in the table below), and with the fit's rb correction it was 2.0 fF at 1 GHz, moving between 1.8 and 2.6 fF from 0.6 to 6 GHz, in a prototype deck run by hand with the substrate on the emitter (not committed). The substrate lead gives 3.1 fF, because a single rb cannot place the base-collector capacitance that VBIC splits across cbco at the terminal, cbep behind rbx and cbc behind rbi. The collector's own admittance is kept in the table as cout.

Each point's operating point also gives the intrinsic gm, 1/gx, cbe, cbc + cbcx + cbep and cbcp, printed beside the terminal values as a cross-check and never used by the model.

The results are in build/elavi/npn13G2/CORNER.tsv, one row a point, with the columns nx, ic_a, vce_v, vbe_v, gm_s, rpi_ohm, rb_ohm, cpi_f, cmu_f, ccs_f, cout_f, go_s, ft_hz and the intrinsic gm_op_s, rbi_op_ohm, cpi_op_f, cmu_op_f and ccs_op_f. ic_a is the collector current that the run found, within 1 % of the grid's. Every value but go must be positive. Every corner is extracted before any file is written, and each file is written to a temporary name and renamed, so a failed run leaves the earlier tables as they were.

### Starting the operating point

Newton starts every device near one VBE and near its self-heating rise (the model card's Rth times IC VCE), given as nodesets. From zero, VBIC's thermal node reached NaN on the first iteration at 125 C, even for one device biased by a fixed VBE, and the whole deck then found its operating point only through dynamic gmin stepping, with singular-matrix warnings on the way. With the nodesets the 125 C decks still go through gmin stepping, and two or three warnings remain inside it. The runner takes a singular matrix inside a dynamic gmin stepping that completes as part of ngspice's search and any other as an error. A deck at 125 C costs about 72 s against 11 to 12 s at the other corners.

## Terminal values

The terminal values of Nx 4 at 1 and 3 mA and VCE 0.85 V, from `tclsh bin/elavi table` after `tclsh bin/elavi characterise` on commit 89f8968:

| Corner | IC (mA) | gm (mS) | r_pi (kOhm) | rb (Ohm) | Cpi (fF) | Cmu (fF) | Ccs (fF) | fT (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.999 | 27.62 | 27.08 | 17.82 | 17.55 | 7.44 | 3.12 | 176 |
| tt_27 | 2.996 | 55.07 | 10.43 | 17.97 | 23.91 | 7.55 | 3.13 | 279 |
| tt_m40 | 0.999 | 33.04 | 43.23 | 16.71 | 17.20 | 7.36 | 3.07 | 214 |
| tt_m40 | 2.998 | 60.99 | 18.02 | 16.54 | 22.26 | 7.44 | 3.08 | 327 |
| tt_125 | 0.998 | 21.95 | 19.69 | 19.31 | 17.59 | 7.59 | 3.20 | 139 |
| tt_125 | 2.992 | 47.16 | 6.96 | 19.82 | 25.16 | 7.76 | 3.21 | 228 |
| slow_27 | 0.998 | 26.20 | 16.07 | 20.80 | 19.46 | 8.12 | 3.46 | 151 |
| slow_27 | 2.992 | 49.78 | 6.49 | 20.66 | 25.35 | 8.26 | 3.48 | 236 |
| slow_m40 | 0.999 | 30.85 | 26.12 | 19.43 | 18.78 | 8.02 | 3.41 | 183 |
| slow_m40 | 2.996 | 54.01 | 11.47 | 18.89 | 23.16 | 8.13 | 3.42 | 275 |
| slow_125 | 0.996 | 21.12 | 11.47 | 22.60 | 19.78 | 8.30 | 3.55 | 120 |
| slow_125 | 2.986 | 43.58 | 4.22 | 22.91 | 27.25 | 8.52 | 3.57 | 194 |
| fast_27 | 0.999 | 29.19 | 47.80 | 14.82 | 15.56 | 6.77 | 2.77 | 208 |
| fast_27 | 2.998 | 61.56 | 17.42 | 15.30 | 22.40 | 6.85 | 2.78 | 335 |
| fast_m40 | 1.000 | 35.55 | 74.91 | 13.95 | 15.50 | 6.70 | 2.73 | 255 |
| fast_m40 | 2.999 | 70.03 | 29.32 | 14.17 | 21.37 | 6.76 | 2.74 | 396 |
| fast_125 | 0.999 | 22.83 | 35.41 | 16.02 | 15.36 | 6.89 | 2.84 | 163 |
| fast_125 | 2.996 | 51.32 | 11.97 | 16.77 | 22.97 | 7.02 | 2.86 | 272 |

T1's point, Nx 4 at 3 mA and tt_27, beside the intrinsic operating point, from `tclsh bin/elavi check --ic 3e-3` on the same commit:

| Value | Terminal | Intrinsic VBIC |
|---|---|---|
| gm | 55.07 mS | 90.17 mS |
| rb | 17.97 Ohm | 14.59 Ohm (1/gx, without rbx) |
| Cpi | 23.91 fF | 29.75 fF (cbe) |
| Cmu | 7.55 fF | 5.19 fF (cbc + cbcx + cbep, without cbco) |
| Ccs | 3.13 fF | 3.13 fF (cbcp) |
| fT from gm, Cpi and Cmu | 278.6 GHz | 410.8 GHz |
| fT from an AC current-gain run | 279.9 GHz | |

The terminal gm is the intrinsic gm in series with re (7.13 Ohm at Nx 4), as the plan expects. The intrinsic values would put fT 47 % high, which is the error that finding 4 of the design review saw in the model's bandwidth. The terminal Cmu equals cbc + cbcx + cbep plus the overlap cbco (2.36 fF at Nx 4), which VBIC books as a model constant and does not print. The terminal rb lies between 1/gx and 1/gx + rbx (6.93 Ohm at Nx 4), because the overlap capacitances and the split of the base-collector capacitance bypass part of the extrinsic base at 10 GHz.

## Hand checks

`tclsh bin/elavi check` runs the engine's deck for one point beside three hand decks of its own, all four at once, and tests/hand.test holds each result. On commit 89f8968, at Nx 4, 0.999 mA, VCE 0.85 V and tt_27:

| Check | Engine | Hand | Ratio | Within | Wrong input, which must miss |
|---|---|---|---|---|---|
| gm against IC/(VT + IC re) | 27.62 mS | 30.28 mS | 0.912 | 5 % | gm without re (34.39 mS): misses |
| gm against the intrinsic gm in series with re | 27.62 mS | 27.62 mS | 1.000 | 5 % | gm without re: misses |
| fT against an AC current-gain run | 175.9 GHz | 176.3 GHz | 0.998 | 20 % | fT of the intrinsic gm and capacitances (238 GHz): misses |
| Cmu against a common-emitter stage at two loads | 7.44 fF | 7.44 fF | 1.001 | 15 % | Cpi taken for Cmu: misses |
| Ccs against the substrate-lead current | 3.12 fF | 3.12 fF | 1.000 | 10 % | the whole collector admittance (12.7 fF): misses |

- The current-gain run drives the base with an AC current through a 1 H choke, shorts the collector, and takes fT as ten times the frequency where |h21| falls to 10.
- The common-emitter stage runs at 100 and 500 Ohm loads with the same bias and VCE, and Cmu is the change of Cin = Im(Yin)/omega over the change of the measured gain. Cpi + Cmu alone cannot tell the two apart, and tests/hand.test shows that the fT check passes with Cpi and Cmu swapped.
- The substrate-lead run drives the collector with base and emitter at AC ground, and reads the AC current in a 0 V source in the substrate lead.

The textbook check misses by 8.8 %. The intrinsic gm at 1 mA is already 11 % under IC/VT (34.39 against 38.63 mS), from the high-injection knee (ikf is 9 mA at Nx 4), nf of 1.018 and 2.7 K of self-heating, so IC/(VT + IC re) is 10 % high for this device before re enters. The same formula with the intrinsic gm in place of IC/VT agrees within 0.01 %. The textbook case stays in tests/hand.test as a listed miss (row `test:hand:gm-textbook` in signoff/pending), and tests/all.tcl prints it without failing and fails once it passes.

## Bad input

Each of these stops with a message that names the corner and the value, and leaves the earlier tables untouched (tests/hbt.test, with a stand-in ngspice that hands back a real run's values, edited): a values file cut after the operating point, a garbled value, a value that ngspice did not print, an ngspice error on standard error, a non-zero exit, a negative Cmu, an Nx outside 1 to 10, an unknown corner. tests/spice.test covers the runner's own cases, and tests/kit.test the limits file, the kit and the model sections against four decks that signoff wrote.

## Run time

`make bench-engine` prints the number of ngspice runs, the points and the wall time.
