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

One deck a corner holds the whole grid, so the nine corners are nine ngspice runs. The grid is Nx 1 to 10, collector currents of 0.1, 0.2, 0.5, 1, 1.5, 2, 2.5, 3, 4, 5, 6 and 8 mA, and VCE of 0.85 V (the input pair and D1 at tt_27) and 1.1 V (the followers). Points above 3 mA per emitter are left out, because the kit states the model only up to there. That leaves 230 points a corner. VCE is the same at every corner, although T1's VCE follows its VBE (about 0.89 V at -40 C in the plan's budget).

Each point has two copies of the lone subcircuit. The emitter current is forced by a current source and the emitter is held at AC ground by 1 F, so the operating point needs no servo loop. A CCCS adds the base current (read in the base's 0 V meter) to the forced current, so the collector carries the grid's current exactly. The collector and substrate sources ride on the emitter through a unity VCVS, and the substrate sits 1.1 V below the emitter, as T1's substrate sits below the tail. Copy a has 1 V AC on its base and gives y11 and y21. Copy b has 1 V AC on its collector and gives y12, y22 and the current in the substrate lead. One `.op` gives the operating point and the intrinsic VBIC values, and one `ac dec 1 1e9 10e9` gives the admittances at 1 GHz and 10 GHz.

The terminal values come from a hybrid-pi with rb in series with the base, fitted to the admittances at 1 GHz. That is thirty times the self-heating pole (about 30 MHz at every Nx) and inside the TIA's band. rb is the real part of the input impedance at 10 GHz less what gpi and Cpi + Cmu still leave there, found together with the intrinsic input admittance in a few rounds. gm, Cpi and Cmu are flat from 0.5 to 10 GHz, and rb taken with a 1 GHz band point lies 1.8 % above the value that higher band points settle to at slow_125 (Nx 4, 3 mA) and 3.4 % above at Nx 1 and 3 mA (the reviewer's sweeps). With y' the admittances behind rb:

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

Ccs is taken from the substrate lead rather than from y22 less Cmu. At Nx 4 and 1 mA (tt_27) the collector admittance less Cmu is 5.2 fF (cout less Cmu in the table below), and with the fit's rb correction it was 2.0 fF at 1 GHz, moving between 1.8 and 2.6 fF from 0.6 to 6 GHz, in a prototype deck run by hand with the substrate on the emitter (not committed). The substrate lead gives 3.1 fF, because a single rb cannot place the base-collector capacitance that VBIC splits across cbco at the terminal, cbep behind rbx and cbc behind rbi. The collector's own admittance is kept in the table as cout. Built from the table's own columns at that point, the hybrid-pi puts Im(y22)/omega at 14.2 fF where the device shows 12.7 fF (the reviewer's figures, from the fixture of tests/hbt.test), so the model step should load the collector with cout and not with Ccs plus the hybrid-pi's rb gm Cmu term.

Each point's operating point also gives the intrinsic gm, 1/gx, cbe, cbc + cbcx + cbep and cbcp, printed beside the terminal values as a cross-check and never used by the model.

The results are in build/elavi/npn13G2/CORNER.tsv, one row a point, with the columns nx, ic_a, vce_v, vbe_v, gm_s, rpi_ohm, rb_ohm, cpi_f, cmu_f, ccs_f, cout_f, go_s, ft_hz and the intrinsic gm_op_s, rbi_op_ohm, cpi_op_f, cmu_op_f and ccs_op_f. ic_a is the collector current that the run found, which must lie within 1 % of the grid's. Every value but go must be positive. Every corner is extracted before any file is written, and each file is written to a temporary name and renamed, so a failed run leaves the earlier tables as they were.

### Starting the operating point

At 125 C VBIC's thermal node reports a NaN on the way to the operating point, even for one device biased by a fixed VBE, and the deck of 460 devices finds its point only through dynamic gmin stepping. From zero, the first Newton attempt met singular matrices before the stepping began. Newton now starts every device near one VBE and near its self-heating rise (the model card's Rth times IC VCE), given as nodesets, and the warnings that remain come inside a gmin stepping that completes. The runner takes a singular matrix there as part of ngspice's search, and one anywhere else as an error. The reviewer ran the three points named in those warnings alone, without nodesets, and their values agreed with the deck's to ten digits. A deck at 125 C costs 70 to 95 s against 11 to 12 s at the other corners.

## Terminal values

The terminal values of Nx 4 at 1 and 3 mA and VCE 0.85 V, from `tclsh bin/elavi table` after `make bench-engine` on commit 2a81c2f:

| Corner | IC (mA) | gm (mS) | r_pi (kOhm) | rb (Ohm) | Cpi (fF) | Cmu (fF) | Ccs (fF) | fT (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.000 | 27.65 | 27.05 | 17.82 | 17.56 | 7.44 | 3.12 | 176 |
| tt_27 | 3.000 | 55.11 | 10.41 | 17.97 | 23.92 | 7.55 | 3.13 | 279 |
| tt_m40 | 1.000 | 33.06 | 43.21 | 16.71 | 17.20 | 7.36 | 3.07 | 214 |
| tt_m40 | 3.000 | 61.02 | 18.01 | 16.54 | 22.26 | 7.44 | 3.08 | 327 |
| tt_125 | 1.000 | 21.99 | 19.65 | 19.31 | 17.60 | 7.59 | 3.20 | 139 |
| tt_125 | 3.000 | 47.23 | 6.94 | 19.82 | 25.18 | 7.76 | 3.21 | 228 |
| slow_27 | 1.000 | 26.25 | 16.04 | 20.80 | 19.47 | 8.12 | 3.46 | 151 |
| slow_27 | 3.000 | 49.85 | 6.47 | 20.65 | 25.37 | 8.26 | 3.48 | 236 |
| slow_m40 | 1.000 | 30.87 | 26.10 | 19.43 | 18.79 | 8.02 | 3.41 | 183 |
| slow_m40 | 3.000 | 54.04 | 11.46 | 18.89 | 23.17 | 8.13 | 3.42 | 275 |
| slow_125 | 1.000 | 21.19 | 11.43 | 22.60 | 19.80 | 8.30 | 3.55 | 120 |
| slow_125 | 3.000 | 43.69 | 4.20 | 22.91 | 27.29 | 8.52 | 3.57 | 194 |
| fast_27 | 1.000 | 29.20 | 47.77 | 14.82 | 15.57 | 6.77 | 2.77 | 208 |
| fast_27 | 3.000 | 61.59 | 17.40 | 15.30 | 22.40 | 6.85 | 2.78 | 335 |
| fast_m40 | 1.000 | 35.56 | 74.88 | 13.95 | 15.51 | 6.70 | 2.73 | 255 |
| fast_m40 | 3.000 | 70.05 | 29.31 | 14.17 | 21.37 | 6.76 | 2.74 | 396 |
| fast_125 | 1.000 | 22.85 | 35.37 | 16.02 | 15.37 | 6.89 | 2.84 | 163 |
| fast_125 | 3.000 | 51.37 | 11.95 | 16.77 | 22.98 | 7.02 | 2.86 | 272 |

T1's point, Nx 4 at 3 mA and tt_27, beside the intrinsic operating point, from `tclsh bin/elavi check --ic 3e-3` on the same commit:

| Value | Terminal | Intrinsic VBIC |
|---|---|---|
| gm | 55.11 mS | 90.28 mS |
| rb | 17.97 Ohm | 14.59 Ohm (1/gx, without rbx) |
| Cpi | 23.92 fF | 29.77 fF (cbe) |
| Cmu | 7.55 fF | 5.19 fF (cbc + cbcx + cbep, without cbco) |
| Ccs | 3.13 fF | 3.13 fF (cbcp) |
| fT from gm, Cpi and Cmu | 278.7 GHz | 411.0 GHz |
| fT from an AC current-gain run | 280.0 GHz | |

The terminal gm is the intrinsic gm in series with re (7.13 Ohm at Nx 4), as the plan expects. The intrinsic values would put fT 47 % high, which is the error that finding 4 of the design review saw in the model's bandwidth. The terminal Cmu equals cbc + cbcx + cbep plus the overlap cbco (2.36 fF at Nx 4), which VBIC books as a model constant and does not print. The terminal rb is the resistance that the input sees at high frequency (Re(1/y11) at 100 GHz is within 0.3 % of it at this point, in a sweep of the reviewer's). It is below 1/gx + rbx (rbx is 6.93 Ohm at Nx 4), and at fast_m40 below 1/gx alone (13.95 against 15.01 Ohm at 1 mA), because cbeo, cbco and cbep sit in front of rbi or rbx and bypass part of the base at 10 GHz. It is the right value for the input pole. The base's thermal noise comes from rbx and rbi themselves, so the noise step must not take 4kT rb from this column without a check against ngspice's noise.

## Hand checks

`tclsh bin/elavi check` runs the engine's deck for one point beside three hand decks of its own, all four at once, and tests/hand.test holds each result. On commit 2a81c2f, at Nx 4, 1 mA, VCE 0.85 V and tt_27:

| Check | Engine | Hand | Ratio | Within | Wrong input, which must miss |
|---|---|---|---|---|---|
| gm against IC/(VT + IC re) | 27.65 mS | 30.31 mS | 0.912 | 5 % | gm without re (34.43 mS): misses |
| gm against the intrinsic gm in series with re | 27.65 mS | 27.65 mS | 1.000 | 5 % | gm without re: misses |
| fT against an AC current-gain run | 176.0 GHz | 176.4 GHz | 0.998 | 20 % | fT of the intrinsic gm and capacitances (238.6 GHz): misses |
| Cmu against a common-emitter stage at two loads | 7.44 fF | 7.44 fF | 1.001 | 15 % | Cpi taken for Cmu: misses |
| Ccs against the substrate-lead current | 3.12 fF | 3.12 fF | 1.000 | 10 % | the whole collector admittance (12.7 fF): misses |
| Ccs against the collector admittance that a following substrate removes | 3.12 fF | 3.12 fF | 1.000 | 10 % | the whole collector admittance: misses |

- The current-gain run drives the base with an AC current through a 1 H choke, shorts the collector, and takes fT as ten times the frequency where |h21| falls to 10. It sees the same ratio y21/y11 that the fit reads (rb cancels in it), so it guards gm and the sum Cpi + Cmu, and the Cmu check guards their split.
- The common-emitter stage runs at 100 and 500 Ohm loads with the same bias and VCE, and Cmu is the change of Cin = Im(Yin)/omega over the change of the measured gain. Cpi + Cmu alone cannot tell the two apart, and tests/hand.test shows that the fT check passes with Cpi and Cmu swapped.
- The substrate-lead run drives the collector with base and emitter at AC ground, and reads the AC current in a 0 V source in the substrate lead. That is the engine's own route in a deck of its own, so it guards the deck writer's signs and indices and not the route. A second copy in the same deck has its substrate follow the collector in AC through a VCVS, and the collector admittance that this removes is Ccs by a route the engine does not use.
- re in both gm checks is the model card's 7.13 Ohm at Nx 4, scaled by the corner's vbic_re and by VBIC's temperature exponent (-0.42) at the corner's temperature. At fast_m40 and slow_125 the check with the intrinsic gm gives 1.0006 and 0.9990 (`bin/elavi check --corner NAME`).

The textbook check misses by 8.8 %. The intrinsic gm at 1 mA is already 11 % under IC/VT (34.43 against 38.68 mS), from the high-injection knee (ikf is 9 mA at Nx 4), nf of 1.018 and 2.7 K of self-heating, so IC/(VT + IC re) is 10 % high for this device before re enters. The same formula with the intrinsic gm in place of IC/VT agrees within 0.01 %. The reviewer took the intrinsic gm apart on copies of the model card: 34.39 mS as drawn, 34.73 mS without self-heating, 37.73 mS with ikf also out of the way, 38.43 mS with nf = 1 too, against 38.61 mS for IC/VT (runs at 0.999 mA, before the base current was added back). The textbook case stays in tests/hand.test as a listed miss (row `test:hand:gm-textbook` in signoff/pending), and tests/all.tcl prints it without failing and fails once it passes.

## Bad input

Each of these stops with a message that names the corner and the value, and leaves the earlier tables untouched (tests/hbt.test, with a stand-in ngspice that hands back a real run's values, edited): a values file cut after the operating point, a garbled value, a value that ngspice did not print, an ngspice error on standard error, a non-zero exit, a negative Cmu, an Nx outside 1 to 10, an unknown corner. tests/spice.test covers the runner's own cases, and tests/kit.test the limits file, the kit and the model sections against four decks that signoff wrote.

## Run time

`make bench-engine` prints the number of ngspice runs, the points and the wall time. It runs as many decks at once as the process has cores, and `bin/elavi characterise --workers N` sets fewer.

| Run | ngspice runs | Points | Wall time | User CPU time |
|---|---|---|---|---|
| `make bench-engine` on commit 2a81c2f, eight cores | 9 | 2070 (230 a corner) | 98.8 s | 325 s |
| `bin/elavi characterise` in `taskset -c 0,1 bash .ci/run` on commit 89f8968 | 9 | 2070 | 181.2 s | |

The three 125 C decks set the wall time on eight cores. The `make` target runs the characterisation only when lib/elavi, bin/elavi or the limits file change, behind a stamp (build/elavi/npn13G2/complete) that only a run of every corner and the whole grid writes. The hand checks in tests/hand.test cost four small decks, about a second.
