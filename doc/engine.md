# Sizing engine

The engine is the Tcl package `elavi` in lib/elavi, run by bin/elavi with tclsh 8.6 and tcllib. It characterises npn13G2 at every corner of the specification and every crossing as the subcircuit's terminals see it, evaluates the half-circuit model and its noise at each case, compares the predictions with the ngspice benches, and sizes the block: it chooses the input Nx, RF, RC, R3, R5, the load diode, the replica and the sink currents from a front of supply current against worst-case sensitivity, among the candidates that hold every binding row at every case. The sized record goes to build/elavi/sizing.tcl, and nothing in the build reads it yet.

| File | Namespace | Role |
|---|---|---|
| kit.tcl | `elavi::kit` | corners of signoff/tia.limits.toml (read through Python's tomllib into JSON, then tcllib's json), and for a corner the model-library lines of exactly the sections that signoff loads |
| spice.tcl | `elavi::spice` | runs decks, one folder and one thread each, as many at once as the process has cores |
| sizing.tcl | `elavi::sizing` | reads design/tia/sizing.tcl in a safe interpreter and checks every key |
| crossings.tcl | `elavi::crossings` | reads design/tia/crossings.tcl through the sizing record's reader and checks every crossing |
| hbt.tcl | `elavi::hbt` | the characterisation deck, the extraction of the terminal values and the result files |
| check.tcl | `elavi::check` | the hand checks of the extracted values |
| halfcircuit.tcl | `elavi::halfcircuit` | the operating-point deck, the paper's two-pole model, the extended nodal model and the ac bench's figures from either |
| noise.tcl | `elavi::noise` | Eq. 11 to 13, the extended model's noise, the doubling for the full circuit and the noise bench's band figures |
| compare.tcl | `elavi::compare` | the bench decks as signoff builds them, the errors against their targets, the report and the pending list |
| halves.tcl | `elavi::halves` | the DC model of both halves joined through the tail, with the passives of each case |
| size.tcl | `elavi::size` | the probe deck of a case, the AC model of both halves joined through the tail, the checks with their margins, the candidates and the search of a set's sinks, the rounds, the report and the written record |
| front.tcl | `elavi::front` | the sets, their screen, the front, the objective's choice, the list ends and the noise bench on points of the front |
| pool.tcl, worker.tcl | `elavi::pool` | worker processes of tclsh, one a core, that run the front's screens and judgements |
| proof.tcl | `elavi::proof` | the schematic netlist of a sizing record, the signoff configuration that runs it at the corners and crossings, and the table of its figures against the limits |
| command.tcl | `elavi::command` | `bin/elavi characterise`, `table`, `check`, `model`, `compare`, `size` and `prove` |

`make` runs `bin/elavi characterise` once its own sources change (bin/elavi, kit.tcl, spice.tcl, hbt.tcl, sizing.tcl, crossings.tcl, the limits file or design/tia/crossings.tcl), and `make bench-engine` runs it whatever has changed. `make compare` reuses the tables in build/elavi/npn13G2, so a change to the model or a fault planted in it does not characterise again. `make size` runs the comparison and then the sizing, `make size-check` the tests that need the written record (tests/size), and `make prove` the benches on the sized schematic. `make` never sizes.

## Sizing record

design/tia/sizing.tcl holds the block's values as drawn: the Nx of every npn13G2 class, RC, RF, R3 and R5 (and so R4, R6) as rppd width and length, the replica's size, and the drain current of each sink at tt_27 with no input. The engine reads its values only from there. Until the engine writes the schematic, the build reads only design/tia/tia.sch, and tests/sizing.test holds the record equal to tia.sch and tia_start.spice device by device and its currents within 1 % of an operating point of tia_start.spice at tt_27. The file may hold only `dict set` lines of the known keys.

## Crossings

The corners of the limits file move the MOS, resistor, MIM and HBT sections together. design/tia/crossings.tcl holds crossings, cases within the specification's ranges (-40 to 125 C, 3.135 to 3.465 V) where the sections move apart. Its two crossings are where the extracted block at 670b111 missed the group-delay row: slow HBTs against fast passives at -40 C and 3.135 V (11.38 ps against 10 ps), and every section fast at -40 C and 3.135 V (10.08 ps). Each crossing gives mos, res, cap, hbt, dio, temp and vdd, and may not take the name of a corner. signoff runs a crossing as a `[[corner]]`, which has no diode key, so dio must be the section that signoff takes for the process. `bin/elavi characterise` and `table` take every crossing after the corners, and only a run of all of them writes make's stamp. The HBT tables depend only on the hbt section and the temperature, so those of the two crossings equal slow_m40's and fast_m40's row for row.

## Characterisation

The grid covers every point that a candidate of the sizing can ask of any class, at every corner and crossing. It is Nx 1 to 10, collector currents of 0.1, 0.2, 0.5, 1, 1.5, 2, 2.5, 3, 4, 5, 6, 8 and 10 mA, and VCE levels of 0.3, 0.4, 0.55, 0.7, 0.85, 1.1 and 1.4 V. The widest candidate of the next sizing (input Nx 10, a 24-finger tail, the load diode at its largest Nx, the followers at their largest sinks) asks at most 8.4 mA of T1 and D1 (the whole tail of 8.45 mA at fast_125, less half 2, with 400 uA into `in`) and at most 2.85 mA of a follower (an 8-finger output sink at fast_125). The levels reach down to the 0.3 V that the sizing allows T1 at the 400 uA peak (T1 sits near 0.68 V idle at 125 C and near 0.4 V at the peak at slow_125) and up to 1.4 V, the VCE row less its least margin. Points above 3 mA per emitter are left out, because the kit states the model only up to there. Below 0.55 V the cap is 2 mA per emitter, because the wcs device cannot carry 3 mA per emitter at 0.3 V (quasi-saturation), and ngspice then finds no operating point. That leaves 842 points a case.

| VCE levels | Currents | Cap per emitter |
|---|---|---|
| 0.3 and 0.4 V | 0.1 to 10 mA | 2 mA |
| 0.55, 0.7, 0.85, 1.1 and 1.4 V | 0.1 to 10 mA | 3 mA |

The range of each table is stated in its header, one line a level. A lookup outside it, in current or in VCE, stops with a message that names the device, the case and the value (for example "T5 (Nx 4) at tt_27: VCE 3.486 V lies outside the characterised 0.3 to 1.4 V"), and no value is extrapolated. In the sizing such a stop refuses the candidate.

The grid runs in decks of at most 40 points, each at one VCE level, 26 decks a case. At 125 C a deck's time grows faster than its size (a deck of 230 points took 149 s against 43 s for 115, and 36 points about 2 s), so the small decks cost less in all than one deck a case did. One device that finds no operating point fails the deck it shares, and at the extremes of the grid (0.3 V and 1.4 V at 125 C) a deck sometimes fails where each of its points alone does not. A deck that fails, in ngspice or in the extraction, therefore runs again as two halves, down to single points, and a single point that fails stops the characterisation. In the run of the engine notes one deck of the 286 was split (fast_125 at 1.4 V), and both halves passed.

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

At 125 C VBIC's thermal node reports a NaN on the way to the operating point, even for one device biased by a fixed VBE, and a deck finds its point only through dynamic gmin stepping. From zero, the first Newton attempt met singular matrices before the stepping began. Newton now starts every device near one VBE and near its self-heating rise (the model card's Rth times IC VCE), given as nodesets, and the warnings that remain come inside a gmin stepping that completes. The runner takes a singular matrix there as part of ngspice's search, and one anywhere else as an error. The reviewer ran the three points named in those warnings alone, without nodesets, and their values agreed with the deck's to ten digits. One deck of the whole narrow grid (460 devices) cost 70 to 95 s at 125 C against 11 to 12 s at the other corners. A deck of 36 to 43 points costs 2 to 6 s at 125 C and about 2 s elsewhere (probe runs on eight busy cores, not kept).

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

`make bench-engine` prints the number of ngspice runs, the points and the wall time. It runs as many decks at once as the process has cores (the CPUs of its affinity, whatever OMP_NUM_THREADS says, because each ngspice run keeps one thread), and `bin/elavi characterise --workers N` sets fewer.

| Run | ngspice runs | Points | Wall time | User CPU time |
|---|---|---|---|---|
| `make bench-engine` on commit 2a81c2f, eight cores | 9 | 2070 (230 a corner) | 98.8 s | 325 s |
| `bin/elavi characterise` in `taskset -c 0,1 bash .ci/run` on commit 89f8968 | 9 | 2070 | 181.2 s | |
| the same on commit f3c723c, with the two crossings | 11 | 2530 | 183.8 s | |
| `tclsh bin/elavi characterise` on commit 47626a2 (the working tree), eight cores, the wide grid in decks of 40 | 286 (one deck split) | 9262 (842 a case) | 231.1 s | 476 s |
| `make` under `taskset -c 6,7` on a clone of commit 47626a2 | 292 (six decks split) | 9262 | 164.3 s | |

The wide grid costs less than the narrow one did, because the 125 C decks of 40 points settle in a few seconds each where one deck of 230 took 70 to 95 s. On eight cores the retried halves, which run after the first round, set the wall time. The `make` target runs the characterisation only when lib/elavi, bin/elavi, the limits file or the crossings file change, behind a stamp (build/elavi/npn13G2/complete) that only a run of every corner and crossing over the whole grid writes. The hand checks in tests/hand.test cost four small decks, about a second.

## Half-circuit model

`bin/elavi model` prints both models at every corner. Each corner has one operating point of the schematic netlist around the dc bench's elements (its source, loads and no input), so `bin/elavi model` runs nine ngspice runs and no bench. It gives IC, IB and VCE of T1, D1, T3, T5 and D5, and probe copies of the record's rppd resistors and replica give their values at the corner, so nothing is read from the netlist but the bias. The terminal values of each device come from its corner's table at the record's Nx, linear between the grid's currents and between its VCE levels. A point outside the characterised range stops the run with the device, the case and the value.

The paper's model takes T1's values into Eq. 4 to 8 and writes Eq. 3 as Ao Reff / (1 + a s + b s^2), with a = Reff (tau_c / R'f + Ct) and b = tau_c Ct Reff. Ct holds the 100 fF photodiode, and tau_c takes T1's Cmu twice, as the paper's 2 Cmu + Ccs does. The engine prints the two poles, the damping, the natural frequency and the exact -3 dB frequency of that polynomial. At the drawn values the damping is 1.22 to 1.29, so the block is overdamped, as the plan says of its starting values. Eq. 10 as the paper prints it, 1.07 Ao / (2 pi Reff Ct), gives 62 to 103 GHz, 6.9 to 8.3 times the exact value, because Reff already carries the loop's 1 + Ao. With RF in place of Reff the same form gives 7.3 to 10.4 GHz, 17 to 20 % under the exact value. The engine prints both beside the exact one. The plan quotes a departure of 27 to 38 % for Eq. 10 at a damping of sqrt(3)/2, which fits the second reading and not the first.

The extended model is the one the sizing uses. It carries both halves, joined through the tail, on its own DC solution, and it is solved by nodes at each frequency. Each half holds T1, D1, T3, T5 and D5 as hybrid-pi devices with rb in series with the base, RC, RF, R3 and R5 at the case's resistance, 100 fF on `outn`, and the sinks' drain admittance on F, the output and the tail. The collector's capacitance to the substrate is set so that the stamped device alone shows the characterised cout at 1 GHz (review row V9), which is 1.5 to 2 fF less than Ccs plus the hybrid-pi's own rb gm Cmu term. With the plan's parasitic budget it adds 3 fF from `in` to ground, 0.5 fF from `in` to A, C1 and F, 5 fF on F and 10 fF on the output, on both halves.

The two halves are equal except at their inputs, where the photodiode is a fixed 100 fF and the replica is cap_cmim at the case's MIM section (89.8 fF at fast_m40 and 109.5 fF at slow_m40 as drawn). The model therefore solves a differential half, with the tail at AC ground, and a common-mode half, whose tail carries half of the tail sink's admittance, both with the photodiode on their input. The replica adds delta = Cr - Cs on `inr` alone, which couples the two modes:

    ZT = -Td (1 + s delta Zc) / (1 + s delta (Zd + Zc) / 2)

Td is the differential half's transimpedance to `outn`, and Zd and Zc are the input impedances of the differential and common-mode halves. With the tail sink's high impedance the input stage has almost no common-mode gain, so Zc is about RF into the follower's emitter at low frequency, and an imbalance turns the photocurrent's common-mode half into a differential current s delta Vcm. That is the mechanism that the review of the sizing plan found (finding S1). Two eliminations a frequency give Td, Zd and Zc, and any replica value then costs nothing more, which the sizing uses. The ac bench's figures are taken from the model's transimpedance exactly as the deck takes them: the in-phase part at 100 MHz, the first -3 dB crossing on the grid that ngspice lays out for `ac dec 200 100e6 50e9` (539 equal steps that end on 50 GHz), interpolated in log frequency, and the peak-to-peak delay from the parabola through each grid point and its neighbours, below the crossing.

The model takes its operating point from a DC solution of its own, the same one the sizing uses for a candidate that has never been simulated. Each sink's current at a case is its current in the record times the case's scale, which a probe run of the drawn block measures (the sinks keep one current density, so the scale holds for any number of fingers). Each half is then solved from T1's collector current and the current into its input: VBE and the current gain of each device from its characterisation at its current and VCE, the nodes from vcc down through RC, D1, T3 and T5, and T3's current reduced by the input current that RF brings to F. The tail current is split between the halves so that both emitters sit on one tail node, which with 400 uA into `in` gives T1 the larger share. The same probe run gives each sink's source voltage and saturation voltage (their sum is the floor that its drain must stay above), its drain admittance at 1 GHz with its degeneration in place, rppd at two lengths of each width, cap_cmim at two sizes, the bias cell's VCE and its supply current. The small-signal current gain gm rpi stands in for the DC one, which the characterisation does not record.

What the extended model leaves out:

- The HBTs' thermal pole near 30 MHz, because the terminal values are fitted at 1 GHz. Its tail lifts the delay at 100 MHz by up to about 0.7 ps in the sized block.
- The replica's imbalance in the noise, which is taken from the differential half alone.
- rbp's thermal noise (below).

## Noise

The extended model's noise carries every source of the nodal model to `outn` and divides by the transimpedance: 4kT/R in each resistor, and for each device the thermal noise of rbx, rbi and re, the base shot noise 2q IB and the collector shot noise 2q IC. The fitted rb and gm are what the terminals see, while the noise comes from inside the device, so two corrections are made. The thermal noise of rbx (the model card's value at the corner), rbi (1/gx from the characterisation) and re (1/gm less the reciprocal of the intrinsic gm) acts as one voltage in series with the base, put into the nodal model as a current across rb. The collector shot noise sits behind re in the device, so it reaches the terminals reduced as the intrinsic gm is, by the square of the terminal gm over the intrinsic one (2.4 for T1 at tt_27). The review found the model without these corrections putting 2.4 times too much of T1's collector noise and too little of its base resistance noise, with the errors cancelling to 5 %. At tt_27 the model now gives T1's base resistance noise 7.71 pA^2/Hz against 8.47 in ngspice's own breakdown (re, rbx and rbi), its collector shot noise 3.24 against 3.50, its base shot noise 2.72 against 2.81, RF 40.1 against 40.4 and RC 1.14 against 1.13 (averaged to 7 GHz, full circuit, the review's ngspice breakdown). The largest source left out is the thermal noise of rbp, the base resistance of VBIC's parasitic pnp, 2.73 pA^2/Hz in ngspice, which is most of the 8.3 % by which the model's noise power falls short there.

The full differential circuit has twice the half's power, because each half's sources reach the differential output against the same transimpedance. elavi::noise::full does the doubling for both models, and the fault noise_factor removes it. The band figures are taken on the noise bench's grid (100 points a decade from 1 MHz to 20 GHz) with its trapezoids and its edges at 7 and 14 GHz.

Eq. 11 to 13 are evaluated as the paper writes them, with Zpi as rpi against Cpi, Ze as 1/gm and Cp in the rb term as the photodiode. Read that way they give 25 to 32 % less noise power than ngspice. Most of the gap is the collector shot noise of T1, which Eq. 11 refers to the input through Zpi1 alone, while the photodiode's 100 fF sits on the same node. With the photodiode added to Cpi in that term the paper's form gives 7.72 against 8.02 pA/sqrt(Hz) at tt_27 and 9.44 against 9.52 at slow_125 (a probe run, not kept), and reading Zpi1 as the whole input node (rpi, RF and Cpi + Cp + Cmu) gives 1.9 and 8.5 % more power than ngspice (the review's probe). Eq. 13 also charges 4kT RF a second time through T3, which we keep as written.

The terminal rb is the input's high-frequency resistance and not rbx + 1/gx (review row V2), which is why the model takes the base's noise from rbx, rbi and re rather than from rb. The comparison below, with the review's per-source breakdown at tt_27, is the check against ngspice's noise that the characterisation asked for.

tests/model.test checks the device's three noise densities and rbx against hand values, Eq. 11 to 13 at a point worked by hand, the budget's six capacitors on their nodes, the report's two tables (the budgeted model in the extracted one only), the solver on hand cases (a divider, an inverting transconductance, a pole at 45 degrees, a floating node), the device stamp against cout, Eq. 4 to 8 at a point worked by hand, the two-pole -3 dB point against the grid's and at a damping of sqrt(3)/2 against 0.786 of the natural frequency, the bench figures on a single pole, a swapped output and a flat response, the noise figures on a flat and a rising density, Eq. 11 with every source but RF silenced (4kT/RF), the extended model with RF's source alone (4kT/RF within 3 % at 1 MHz), and the full circuit at twice the half in both models.

## Comparison against ngspice

`bin/elavi compare` (and `make compare`) runs two probe runs (the operating point with the sizing's probes, with no input and with 400 uA steady into `in`), the ac bench, the noise bench and the vce bench's operating point on the schematic netlist at each corner, 45 ngspice runs, and compares both models with them. The bench decks are put together as signoff does (its title, the corner's model sections, temperature, supply and the netlist, then the bench's lines), with one `print` line before `.endc` so that the figures come to values.txt with ten digits. The extended model without the budget is held against the schematic, and the extended model with the budget against the extracted figures of the last signoff run in build/signoff/tia/spec/values.csv, where one exists. The budget alone costs 7.5 to 8.8 % of the model's bandwidth, so a table that mixed the two would measure the budget (review finding R3). The extended model here is the sizing's own, on its own DC solution, so the table measures the whole chain that sizes the block. Its supply current, largest VCE and least sink margin with no input are compared with the probe run too.

The targets, which apply to the extended model, are 1.5 dB of transimpedance, 25 % of bandwidth and 20 % of noise power, each either way. Group delay, the supply current and the least sink margin are printed with no target.

The operating point is held device by device. The DC model's VCE of each npn13G2 of both halves (T1 to T6, D1, D2, D5, D6) and its five sink nodes (`tail`, F of each half, `outn`, `outp`) must lie within 30 mV of the probe runs, with no input and with 400 uA. So must the largest VCE with no input, against the probe run and against the operating point of the vce bench, which finds every npn13G2 of the netlist by itself. The 400 uA probe matters because a VCE row with no input sees no swing, so a model that drops Iin RF / 2, or books it on the wrong half, would pass it and show only as a sizing in which nothing holds. Three faults of signoff/tia.toml hold this: swing_wrong_half (the input current on half 2, 45 misses at the nine corners), vce_largest_min (the comparison's largest VCE taken with min, a miss of vce at each corner) and vce_t5_sum (T5's VCE with the output node added, which stops at the first lookup, "VCE 3.486 V lies outside the characterised 0.3 to 1.4 V"). Each fails `make compare` within its own run (about a minute). At 125 C with 400 uA, ngspice finds no operating point of some blocks from its own start. A probe with the input peak that fails is run once more from a .nodeset of the DC model's predicted nodes, with 10 GOhm from every node to ground (`rshunt`, 0.3 nA at 3 V). The sized record of the next section needed the retry at slow_125. The drawn block at commit eb922a3 did not, but its emitter_cut copy failed at tt_27, tt_m40 and slow_m40 from the nodesets alone, where T1's self-heating ran away, and converged at all three with the shunt.

In the two-core CI run of commit 70c333a the drawn block's DC model lies within 2.9 mV of the probe with no input for every device and node, within 15.2 mV at 400 uA (T5 at slow_125, 14.5 mV for T3 there, 11.6 mV for F), and within 0.42 mV of the vce bench's largest VCE with no input. The model's VCE of T3 and T5 at 400 uA runs under the probe at every corner, by 4.9 to 15.2 mV, most at the slow corners.

Two random draws of mutants were made outside the project at commit a00f8a8, as scores and not gates. Of ten mutants of lib/elavi (seed 2026122301), the comparison of that commit missed D5's base current with the wrong sign (ib_d5 as ic5 plus icd5), which moves the predicted noise by at most 2e-7 of its value. Test dc-base-currents of tests/size.test now holds every device's base current against its collector current and D1 and D5 against the current of the device above them, and on a copy with that mutant it fails. Three of eight mutants of the sized record's schematic (seed 2026122302) survived every row, because nothing yet holds the drawn schematic to the record, and they stand on the pending list as `draw:2026122302:*`. The table goes to build/elavi/compare.md, and the schematic part of it, one line a corner and figure with the error in the unit of its target, to build/elavi/compare.tsv, from which the sizing takes its margins. Every figure outside its target must stand in signoff/pending as `engine:CORNER:FIGURE` (with `_extracted` for the second table), and `make compare` exits non-zero, printing "unlisted miss of FIGURE at CORNER", on a miss that is not listed, and also when a listed row of a corner it ran is met.

The whole run, `tclsh bin/elavi compare` in `make bench-size` on commit dd11585 under `taskset -c 0,1`, with the extracted figures of a `signoff run signoff/tia.toml --only spec` of commit 72181a6, whose block is the same:

| Corner | Figure | ngspice, schematic | Paper | Error | Extended | Error | Extracted | Extended with budget | Error |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | transimpedance | 57.2 dBOhm | 57.3 | +0.08 dB | 57.3 | +0.03 dB | 57.5 dBOhm | 57.3 | -0.25 dB |
| tt_27 | bandwidth | 10.1 GHz | 10.7 | +5.4 % | 10.5 | +3.2 % | 10.2 GHz | 9.5 | -6.9 % |
| tt_27 | group_delay | 7.65 ps | 6.84 | -0.81 ps | 7.84 | +0.19 ps | 7.44 ps | 8.61 | +1.17 ps |
| tt_27 | noise | 8.02 pA/sqrt(Hz) | 6.85 | -27.2 % | 7.7 | -7.7 % | 7.95 pA/sqrt(Hz) | 7.77 | -4.4 % |
| tt_m40 | transimpedance | 57.2 dBOhm | 57.3 | +0.08 dB | 57.2 | +0.03 dB | 57.5 dBOhm | 57.2 | -0.24 dB |
| tt_m40 | bandwidth | 9.97 GHz | 10.6 | +6.3 % | 10.2 | +2.3 % | 10 GHz | 9.29 | -7.6 % |
| tt_m40 | group_delay | 9.33 ps | 6.9 | -2.44 ps | 7.98 | -1.35 ps | 7.89 ps | 8.73 | +0.84 ps |
| tt_m40 | noise | 7.03 pA/sqrt(Hz) | 5.93 | -29.0 % | 6.69 | -9.6 % | 6.98 pA/sqrt(Hz) | 6.75 | -6.4 % |
| tt_125 | transimpedance | 57.3 dBOhm | 57.4 | +0.09 dB | 57.3 | +0.03 dB | 57.6 dBOhm | 57.3 | -0.24 dB |
| tt_125 | bandwidth | 9.95 GHz | 10.5 | +5.9 % | 10.6 | +6.1 % | 10 GHz | 9.58 | -4.4 % |
| tt_125 | group_delay | 7.63 ps | 6.82 | -0.81 ps | 7.82 | +0.20 ps | 7.52 ps | 8.53 | +1.01 ps |
| tt_125 | noise | 9.4 pA/sqrt(Hz) | 8.1 | -25.7 % | 9.14 | -5.3 % | 9.31 pA/sqrt(Hz) | 9.22 | -1.9 % |
| slow_27 | transimpedance | 57.9 dBOhm | 58 | +0.09 dB | 57.9 | +0.03 dB | 58.1 dBOhm | 57.9 | -0.22 dB |
| slow_27 | bandwidth | 9.17 GHz | 9.23 | +0.7 % | 9.39 | +2.4 % | 9.18 GHz | 8.58 | -6.5 % |
| slow_27 | group_delay | 9 ps | 7.83 | -1.16 ps | 9.41 | +0.41 ps | 9.43 ps | 10.2 | +0.76 ps |
| slow_27 | noise | 8.06 pA/sqrt(Hz) | 6.77 | -29.4 % | 7.74 | -7.8 % | 8.02 pA/sqrt(Hz) | 7.82 | -5.0 % |
| slow_m40 | transimpedance | 57.9 dBOhm | 58 | +0.09 dB | 57.9 | +0.03 dB | 58.1 dBOhm | 57.9 | -0.22 dB |
| slow_m40 | bandwidth | 8.99 GHz | 9.12 | +1.5 % | 9.11 | +1.4 % | 9 GHz | 8.34 | -7.3 % |
| slow_m40 | group_delay | 9.2 ps | 8 | -1.20 ps | 9.62 | +0.42 ps | 9.64 ps | 10.3 | +0.64 ps |
| slow_m40 | noise | 7.05 pA/sqrt(Hz) | 5.8 | -32.3 % | 6.66 | -10.7 % | 7.02 pA/sqrt(Hz) | 6.73 | -8.1 % |
| slow_125 | transimpedance | 57.9 dBOhm | 58 | +0.12 dB | 57.9 | +0.06 dB | 58.1 dBOhm | 57.9 | -0.19 dB |
| slow_125 | bandwidth | 9.01 GHz | 9.11 | +1.1 % | 9.43 | +4.7 % | 9.02 GHz | 8.62 | -4.4 % |
| slow_125 | group_delay | 9.12 ps | 7.9 | -1.22 ps | 9.45 | +0.33 ps | 9.5 ps | 10.1 | +0.64 ps |
| slow_125 | noise | 9.52 pA/sqrt(Hz) | 8.15 | -26.8 % | 9.33 | -4.1 % | 9.47 pA/sqrt(Hz) | 9.42 | -1.1 % |
| fast_27 | transimpedance | 56.5 dBOhm | 56.6 | +0.07 dB | 56.5 | +0.02 dB | 56.8 dBOhm | 56.5 | -0.28 dB |
| fast_27 | bandwidth | 11.2 GHz | 12.6 | +12.2 % | 11.8 | +4.9 % | 11.4 GHz | 10.6 | -6.8 % |
| fast_27 | group_delay | 9.24 ps | 5.8 | -3.44 ps | 9.62 | +0.38 ps | 8.08 ps | 10.3 | +2.19 ps |
| fast_27 | noise | 8.14 pA/sqrt(Hz) | 7.01 | -25.9 % | 7.76 | -9.1 % | 8.03 pA/sqrt(Hz) | 7.82 | -5.2 % |
| fast_m40 | transimpedance | 56.5 dBOhm | 56.5 | +0.07 dB | 56.5 | +0.02 dB | 56.8 dBOhm | 56.5 | -0.27 dB |
| fast_m40 | bandwidth | 11.1 GHz | 12.5 | +12.8 % | 11.5 | +3.4 % | 11.3 GHz | 10.4 | -8.0 % |
| fast_m40 | group_delay | 11.1 ps | 5.89 | -5.20 ps | 9.75 | -1.35 ps | 9.91 ps | 10.4 | +0.46 ps |
| fast_m40 | noise | 7.15 pA/sqrt(Hz) | 6.11 | -26.9 % | 6.78 | -10.0 % | 7.05 pA/sqrt(Hz) | 6.83 | -6.2 % |
| fast_125 | transimpedance | 56.6 dBOhm | 56.6 | +0.07 dB | 56.6 | +0.02 dB | 56.9 dBOhm | 56.6 | -0.28 dB |
| fast_125 | bandwidth | 11 GHz | 12.4 | +12.6 % | 11.9 | +8.2 % | 11.2 GHz | 10.7 | -4.2 % |
| fast_125 | group_delay | 8.87 ps | 5.91 | -2.96 ps | 9.57 | +0.70 ps | 7.81 ps | 10.3 | +2.45 ps |
| fast_125 | noise | 9.48 pA/sqrt(Hz) | 8.19 | -25.3 % | 9.11 | -7.7 % | 9.35 pA/sqrt(Hz) | 9.18 | -3.6 % |

The operating point of the same run:

| Corner | Supply current, ngspice | Model | VCE with no input, ngspice | Model | Least sink margin, ngspice | Model |
|---|---|---|---|---|---|---|
| tt_27 | 12.75 mA | 12.75 | 1.149 V | 1.149 | 0.6316 V | 0.6313 |
| tt_m40 | 9.422 mA | 9.422 | 1.11 V | 1.109 | 0.7869 V | 0.7871 |
| tt_125 | 17.58 mA | 17.58 | 1.205 V | 1.206 | 0.3859 V | 0.3848 |
| slow_27 | 11.7 mA | 11.7 | 1.159 V | 1.159 | 0.4517 V | 0.4512 |
| slow_m40 | 8.655 mA | 8.655 | 1.118 V | 1.118 | 0.6103 V | 0.6102 |
| slow_125 | 16.02 mA | 16.02 | 1.215 V | 1.216 | 0.2062 V | 0.2039 |
| fast_27 | 13.97 mA | 13.97 | 1.138 V | 1.138 | 0.8099 V | 0.81 |
| fast_m40 | 10.31 mA | 10.31 | 1.101 V | 1.101 | 0.9626 V | 0.963 |
| fast_125 | 19.33 mA | 19.33 | 1.193 V | 1.194 | 0.565 V | 0.5652 |

No figure of the extended model misses its target, so signoff/pending holds no `engine:` row of a corner. Against the schematic its transimpedance lies within +0.02 to +0.06 dB, its bandwidth 1.4 to 8.2 % over, its group delay between 1.35 ps under (tt_m40 and fast_m40) and 0.70 ps over, and its noise power 4.1 to 10.7 % under. Its VCE lies within 1 mV and its sink margin within 2.3 mV of the probe run's. The supply current agrees exactly, because the model takes each sink's current and the bias cell's from the same probe run, so only the sizing's rounds below measure its error. Carrying both halves and the sinks' drain capacitance took the group-delay error at fast_m40 from 4.23 ps under (one half, doubled, on commit dd84cdd) to 1.35 ps under, and at fast_27 and fast_125 from 2.48 and 2.15 ps under to 0.38 and 0.70 ps over. Against the extracted netlist the budgeted model's bandwidth is 4.2 to 8.0 % low, because the drawn block came in under the budget, and its noise power 1.1 to 8.1 % under.

The comparison catches the fault emitter_cut_compare, which draws T1 and T2 at Nx=1 in the schematic while the record keeps Nx=4, and the fault noise_factor. Their figures are in the design notes of tia.

Each run writes its decks under build/elavi/compare/CORNER/{op,ac,noise}, and `bin/elavi model` under build/elavi/model.

## Sizing

`bin/elavi size` (`make size`, after `make compare`) chooses the block's values. One probe run of the drawn block a case (the nine corners and the two crossings) gives the sink scale, floors and drain admittance, the passives' fits, the bias cell's current and VCE. The candidates are every combination of these lists:

| Choice | Values | Lower end |
|---|---|---|
| input Nx | 2 to 10, even (the pair is to be drawn as a common-centroid quad) | physical floor |
| RF at tt_27 | 600 to 1000 Ohm in steps of 50 Ohm | transimpedance refuses 550 Ohm |
| tail sink fingers | 2 to 24 in steps of 2 (0.46 to 5.55 mA) | physical floor |
| load diode Nx | 1, 2, 4, 6, 8 and 10 | physical floor |
| feedback sink fingers | 2 to 6 (0.49 to 1.48 mA each) | physical floor |
| output sink fingers | 2 to 8 (0.47 to 1.87 mA each) | physical floor |
| replica at tt_27 | 92 to 108 fF in steps of 2 fF | |

A sink keeps the drawn block's current density, so its current is the drawn current times its fingers over the drawn fingers, and its degeneration's width scales with it. For each set of input Nx, RF, tail and load diode, RC is solved once, by bisection on the paper's Eq. 3 to 8 at T1's predicted point, for a damping of sqrt(3)/2 at tt_27 with the fewest follower sinks, and its length put on the 5 nm grid. Every candidate of the set keeps that RC. R3 and R5 then take the least length (0.5 um at least) that keeps VCE(T3) and VCE(T5) below 1.5 V less the VCE margin at every case with 400 uA into `in`. The replica is the sizing's to choose: the transimpedance of both halves costs nothing more for a second replica value, so each candidate is judged at every value on the list and keeps those that hold.

### Bound on RF

With 400 uA into `in`, half 1's output falls and half 2's rises by about s = Iin RF / 2, so VCE(T3) of half 1 rises by s and VCB(T4) of half 2 falls by s. R3 moves both the same way. The ceiling binds at slow_125 and the floor at slow_m40, so RF has a bound that no current moves. From the DC model at Nx 4, a 10-finger tail and RF 800 Ohm (the probes of `make size`, read off by tests/size/bound.test's record):

| Figure | Value |
|---|---|
| rise of VCE(T3), half 1, slow_125, per Iin RF / 2 | 1.02 |
| fall of VCB(T4), half 2, slow_m40, per Iin RF / 2 | 1.06 |
| VCE(T3) at slow_125, no input, R3 0.5 um | 1.205 V (room under 1.4 V: 0.195 V) |
| VCB(T4) at slow_m40, no input, R3 0.5 um | 0.228 V |
| slope of VCE(T3) with R3 at slow_125 | -67.4 mV/um |
| slope of VCB(T4) with R3 at slow_m40 | -35.7 mV/um |

Eliminating R3, with u = Iin RF / 2, both hold when 1.02 u + 1.888 x 1.06 u <= 0.195 + 1.888 x 0.228, that is u <= 0.207 V, so RF <= 2 u / Iin = 1035 Ohm at the typical case for the least VCE margin of 0.1 V. The DC model itself holds RF 950 Ohm with some R3 and refuses 1000 Ohm with every R3 from 0.5 to 10 um, at Nx 4 with a 10-finger tail and at Nx 2 with a 6-finger tail alike, 4 to 9 % under the hand figure because T3's VBE rises with the swing. The RF list therefore ends at 1000 Ohm, the first step past the bound, and tests/size/bound.test (`make size-check`) holds the bound against the DC model. At 1000 Ohm T1's own floor of 0.3 V at slow_125 also binds for the smaller load diodes.

### Front and objective

The sizing works out a front of supply current at tt_27 against the worst sensitivity over every case and both models, among the candidates that hold every check below at every case with their margins. The sensitivity is widened by the model's own largest error of it in the prediction table, taken as a power error as the noise is. The front is screened on the four choices that set the sensitivity (input Nx, RF, tail and load diode): each set's sensitivity is worked out with the noise model alone at the case where the drawn block's model sensitivity is worst (slow_125), with its fewest follower sinks, and widened the same way. The sets are taken in order of their least supply current (the fewest follower sinks), the better screen first, and a set is judged in full only when its screen, less 2 %, beats the best sensitivity already held at no more than its least current. Sets are judged in batches of eight, each batch chosen on what the batches before it held, so the count of full judgements does not depend on the number of workers.

A set judged in full takes its candidates in order of supply current. Each is held first to the DC checks at every case and then, the first that passes them, to every check. The set's richest sinks are held to the DC checks first, and a refusal there on a figure that fewer follower sinks cannot mend (transimpedance, noise, damping, bandwidth, the VCE ceilings, T1's VCE and half 2's current at 400 uA, or a lookup outside the characterisation) refuses the set at once, as does a refusal on transimpedance, noise or damping of the first candidate that passes the DC checks. The sets are shared among worker processes (lib/elavi/pool.tcl, one tclsh a core of the process's affinity), each set going to the worker of its place in the batch, so that each worker keeps the figures of its own sets.

`bin/elavi size --objective sensitivity` (the default) takes the least current whose worst-case sensitivity lies within 5 % of the best on the front, judged on the noise bench's figures. The model's sensitivity ran 6 to 12 % under ngspice on the drawn block, and the spread of that error between cases is wider than the 5 % window, so the noise bench runs on the schematic at the worst case of the best point and of every point within 5 % and the spread of the best, and the rule is applied to those runs. `--objective current` takes the least current on the front. The report prints both choices with the front, and an unknown objective stops with a message before any work.

Every widening of a margin in the confirm rounds judges the whole front again: a point keeps its place where its kept figures still hold under the new margins, a point that no longer holds is judged again from its own supply current on, and sets that the old front pruned are screened again against the new one. The choice is then taken again, and the sizing ends only when the choice is the record last confirmed on the schematic and still holds.

A choice must not sit on an end of a list unless a check refuses the next step, or the end is a physical floor (input Nx 2, a 2-finger sink, load-diode Nx 1). The report names every end that the choice touches with its reason, found by judging the candidate with that one value stepped past the end. An end whose next step holds stops the sizing, because the list is cut short.

A candidate holds when, at every case, each figure passes its limit by at least the model's largest error for that figure:

| Figure | Limit | Margin |
|---|---|---|
| transimpedance | at least 55 dBOhm | error in dB, added |
| bandwidth | at least 7.5 GHz | the prediction times 1 less the ratio error |
| averaged noise | at most 15 pA/sqrt(Hz) | the prediction over sqrt(1 less the power error) |
| group-delay variation | at most 10 ps | error in ps, added |
| supply current | at most 25 mA | error in mA, added |
| largest VCE, no input | at most 1.5 V | error in V, added, and never less than 0.1 V |
| largest VCE of each class at 400 uA (input pair, load diodes, feedback followers, output followers, output diodes, bias cell) | at most 1.5 V | the same, plus the class's burst excess |
| least sink margin, no input | at least 0 V | error in V, added |
| least sink margin at 400 uA | at least 0 V | the same, plus the largest burst excess of any class |
| VCE less VBE of T3, T4, T5 and T6 at 400 uA | at least 0 V | the followers' dip in the burst |
| VCE(T1) at 400 uA | at least 0.3 V | none |
| half 2's current at 400 uA over the least at which T2 is characterised | at least 0 | none |
| damping of Eq. 3 | at least 0.707 | none |

The two checks of the 400 uA peak without a margin keep the DC model inside the characterisation. When a pass of the DC model puts T1 below 0.3 V, or when no split of the tail joins the halves with half 2 at or above T2's least characterised current, the model stops with the check's name, the case and the figure, and the candidate is refused by that check. Any other lookup outside the characterisation refuses it as outside the characterisation. The split of the tail is searched from an even split upward, and a share at which the model stops is taken as past the root, so an extreme share tried on the way never refuses a candidate whose own split is inside the range.

Each figure must hold in both the model with the parasitic budget and the one without it, because the budget cuts the band short and so can lower the group-delay variation that the schematic shows. The margins start from build/elavi/compare.tsv, the drawn block's table. Candidates are judged on a coarse ac grid of 50 points a decade, and a case that refuses a candidate is tried first for the next on the same worker. The choice is then held to every check on the benches' own grids and, in a round of its own, simulated on the schematic at every case: a probe with no input, a probe with 400 uA, the ac bench, the noise bench and the vce bench's PRBS7 burst at 400 uApp. The errors of the sizing's own prediction against that run widen the margins, and the front is judged again. A choice that misses on the benches' grid loses only its replica value, and its set is judged again from its own supply current on. A candidate refused once stays refused, since margins only grow.

The burst's excess over the 400 uA probe is a margin of its own. For each npn13G2 the round takes the peak of its VCE in the burst over the higher of its two probes (no input and 400 uA), and the least in the burst under the lower. The largest excess of each class over the cases, never below zero, widens that class's VCE check at 400 uA. The sink drains fall as the VCE above them rises, so the largest excess of any class widens the sink check at 400 uA, and the followers' dip widens the VCB check. The drawn block's comparison runs no burst, so the first round searches with these margins at zero. The report prints them with a table of the excess by class and case. The DC model is also held in each round against both probes device by device, as the comparison holds it, and the report prints the largest VCE of each class with no input and at 400 uA beside the probe's.

The choice is written to build/elavi/sizing.tcl in the form of design/tia/sizing.tcl, with a first line naming the command, and the report to build/elavi/size.md. A missing or garbled characterisation, limits file, record or prediction table stops the sizing with a message, and so does a list in which nothing holds (naming the figure and case of the refusal that came nearest). The old record and report are deleted first, so nothing stale is left beside a failure.

### Front of commit 4fe1927

`tclsh bin/elavi size --workers 6` on eight cores at commit 4fe1927 screened 2370 of the 3240 sets (the rest were refused by their own screen, most of them outside the characterisation or by half 2's current), judged 2233 in full under the comparison's margins and 306 again after the one widening, in 24879 case evaluations, 72 ngspice runs and 384 s of wall time (927 s of CPU). The front has four points, all at slow_125:

| Supply mA | Nx | RF Ohm | Tail | Load diode | Feedback | Output | Model, widened, uApp | Noise bench uApp | Binding figure |
|---|---|---|---|---|---|---|---|---|---|
| 4.318 | 2 | 850 | 6 | 10 | 3 | 2 | 27.97 | | VCE(T3) at 400 uA, slow_125 |
| 4.780 | 4 | 900 | 8 | 10 | 3 | 2 | 24.38 | 22.18 | VCB at slow_m40 |
| 5.243 | 4 | 850 | 10 | 2 | 3 | 2 | 24.11 | 21.98 | VCE(T5) at 400 uA, slow_125 |
| 7.190 | 4 | 850 | 10 | 1 | 6 | 3 | 24.04 | 21.98 | VCE(T3) at 400 uA, slow_125 |

The front is flat above 4.8 mA. The model's figure is widened by its own error (0.225 of the power, from the comparison), so it reads 9 to 10 % over the bench here, where the raw model reads 6 to 12 % under it. The bench ran on the three points within 5 % and the spread (0.064) of the best, and the sensitivity objective took the 4.780 mA point, 0.9 % over the best simulated figure. `--objective current` takes the 4.318 mA point. The choice is bound by VCB at slow_m40, 1.9 mV past the limit and the model's error, and sits on two list ends: load diode Nx 10, whose next step lies outside the characterisation, and 2 output fingers, a physical floor. One confirm round widened the margins (the burst's excess over the probe 123 mV for T1 and T2, 41 mV for T5 and T6, the followers' dip 18 mV), the front was judged again with the same choice, and the sizing ended.

`bin/elavi prove --record` held every binding row of the three points at the nine corners and both crossings (about 30 s each on eight cores):

| Point | Supply, worst | Transimpedance, worst | Bandwidth, worst | Group delay, worst | Noise, worst | VCE at 400 uA | Sink headroom | Sensitivity, ngspice | Model error of sensitivity |
|---|---|---|---|---|---|---|---|---|---|
| least current, 4.318 mA | 6.57 mA | 56.49 dBOhm | 13.32 GHz | 9.22 ps | 10.41 pA/sqrt(Hz) | 1.420 V | 0.294 V | 18.10 to 25.97 uApp | -13.9 to -6.6 % |
| chosen knee, 4.780 mA | 7.29 mA | 57.04 dBOhm | 9.36 GHz | 8.65 ps | 9.33 pA/sqrt(Hz) | 1.374 V | 0.326 V | 15.62 to 22.18 uApp | -11.2 to -4.8 % |
| best sensitivity, 7.190 mA | 10.91 mA | 56.62 dBOhm | 10.62 GHz | 8.27 ps | 9.42 pA/sqrt(Hz) | 1.412 V | 0.218 V | 15.43 to 21.98 uApp | -11.8 to -4.9 % |

The model's error is the raw model's sensitivity less ngspice's over ngspice's, over the eleven cases. The sensitivity row is unmet at every point. `tclsh benches/noise_breakdown.tcl build/elavi/size/front/best.tcl slow_125 FOLDER` puts T1 and T2 of the best point at 61.9 % of the output noise power from 1 MHz to 20 GHz and RF1 and RF2 at 21.2 %, so the input pair alone gives about 17.3 uApp of its 21.98 uApp there (on the drawn block 59.2 % and 24.0 %). The front stops near 22 uApp at slow_125 because every set of a 12-finger tail and more at the higher RF is refused before it is judged: solve_followers starts R3 and R5 at 0.5 um, where T3's VCE lies above the characterised 1.4 V, and the DC model has nothing to solve from (test:size:follower-above on the pending list).

![Front](front.png)

The picture is drawn from the report by `python3 doc/plot_front.py build/elavi/size.md doc/front.png`: supply current in mA across, worst sensitivity in uApp up, the least-current choice ringed in blue and the sensitivity choice in red.

The sizing of commit 47626a2 (`tclsh bin/elavi size` on eight cores) chose input Nx 4, RF 750 Ohm, a tail of 10 fingers (2.31 mA), feedback and output sinks of 3 fingers (0.74 and 0.70 mA) and a replica of 8.275 um square, 5.710 mA at tt_27 with the bias cell. RC came out at 6.415 um and R3 and R5 at their 0.5 um floor. The least margin is group delay at the crossing with slow HBTs and fast passives, 0.03 ps past 10 ps less the model's error, and the runner-up (feedback sinks of 4 fingers, 6.204 mA) is bound by VCB at slow_m40. It took two rounds. The first simulated the least-current record of commit dd11585 (Nx 2, RF 800 Ohm, a 6-finger tail, 4.785 mA) and found the burst's excess at 74 to 134 mV for T1 and T2, 19 to 41 mV for T5 and T6 and up to 13 mV for T3 and T4, and the followers' dip at 52 mV. With those margins that record misses VCB at slow_m40 (2 mV past) and group delay at slow_125, so it is refused, and the second round holds the choice above. The search took 228 case evaluations against 53 before, because the wider margins refuse every candidate below 5.7 mA, most of them by half 2's current at tt_m40 and slow_m40 (133) and by VCB at the cold cases (58).

| Run | ngspice runs | Candidates | Case evaluations | Wall time |
|---|---|---|---|---|
| `make bench-size` on commit dd11585, two cores | 99 (11 probes, and 44 in each of two rounds) | 4800, at 9 replica values | 53 | 109 s |
| `tclsh bin/elavi size` on commit 47626a2, eight cores | 121 (11 probes, and 55 in each of two rounds) | 4800, at 9 replica values | 228 | 294 s |
| `make size` in the two-core run of commit 70c333a | 121 | 4800, at 9 replica values | 228 | 298 s |
| brute-force grid over the same candidates | 686400 (each candidate at each case: ac at each replica value, noise, dc, vce and sinks) | | | |

The DC model of the choice lies within 17 mV of the last round's probes for every class, with no input and with 400 uA (T3 and T4 16.4 mV under at 400 uA, T5 and T6 15.9 mV), and its largest VCE at 400 uA within 25 mV of the vce bench's burst, against the 0.11 to 0.20 V that the model of commit a00f8a8 ran under the burst on wider records. Most of the sizing's time goes to the model in Tcl, one process, so a second core does not shorten it.

`bin/elavi prove` holds every binding row of that record at the nine corners and both crossings on its schematic: 55.43 dBOhm at worst (the crossing with slow HBTs and fast passives), 11.62 GHz at worst (slow_m40), group delay 8.01 ps at worst (the same crossing), noise 9.99 pA/sqrt(Hz) at worst (fast_125), supply 8.7 mA at worst, VCE 1.363 V at 400 uA (slow_125) and a sink headroom of 0.320 V at least (slow_125). The sensitivity (stretch) is 16.1 to 22.6 uApp.

The model is held at one more point by a sweep of the drawn block's replica (tests/size/replica.test, `make size-check`): four replica sides at fast_m40 and slow_m40, the ac bench against the model on each.

| Replica side | fast_m40 replica | model | ngspice | slow_m40 replica | model | ngspice |
|---|---|---|---|---|---|---|
| 7.7 um | 81.3 fF | 12.48 ps | 13.54 ps | 99.0 fF | 9.55 ps | 10.57 ps |
| 8.1 um (drawn) | 89.8 fF | 9.75 ps | 11.10 ps | 109.5 fF | 9.62 ps | 9.20 ps |
| 8.5 um | 98.9 fF | 6.89 ps | 8.55 ps | 120.5 fF | 10.85 ps | 10.30 ps |
| 8.9 um | 108.3 fF | 6.89 ps | 6.69 ps | 132.1 fF | 14.99 ps | 12.34 ps |

The model sees the delay rise away from the match on both sides, as ngspice does, and within 12 fF of the photodiode it stays within 1.66 ps. Two of the sweep's tests stand as listed misses: at slow_m40 the model puts the least delay at 7.7 um (0.07 ps under its figure at 8.1 um) where ngspice puts it at 8.1 um, and at 132 fF the model is 2.65 ps over ngspice.

## Proof of a record

`bin/elavi prove ?--record PATH?` (`make prove`) takes a sizing record (build/elavi/sizing.tcl unless one is named) and simulates the block it describes with the project's own benches. The netlist is design/tia/tia_start.spice with the record's values in place of the reference record's, written to build/elavi/proof/tia.spice. Nx, the rppd sizes and the replica are taken from the record as they stand. Every sink shares the one gate line, so a sink keeps its current density: its fingers are scaled by its current over the reference current, and its degeneration's width by the same ratio on the 5 nm grid. A current that does not give a whole number of fingers is refused. The reference record gives tia_start.spice back exactly.

build/elavi/proof/proof.toml includes signoff/tia.limits.toml, names the netlist as the schematic of tia, adds the crossings of design/tia/crossings.tcl as corners, and copies the ac, dc, noise, vce and sinks benches from signoff/tia.toml together with the rows that stand beside them there (sink_headroom). Each bench is run by `signoff sim build/elavi/proof/proof.toml BENCH --schematic --samples 0`, which leaves its figures in build/signoff/proof.sim.BENCH/spec/values.csv. The mismatch rows are not run. signoff sim exits with 1 both for a missed row and for a run that gave no value, so that exit is accepted only when every row it reports was measured. A bench that leaves no values.csv, a line that does not parse and a case with no figure each stop the command, and so does a missing characterisation, before any bench runs. The table in build/elavi/proof.md gives every row at every case with its limit and margin, and beside it the sizing's prediction without the parasitic budget, with its error. The command fails on a binding row or the sink headroom (which the goal of signoff/tia.toml holds) missed at any case, unless signoff/pending lists it as `proof:CASE:ROW`.

The reference record, run on commit 0530776, gave a netlist that differs from build/netlist/tia.spice only in comment lines, and each of the 108 figures that `signoff sim signoff/tia.toml` gives for build/netlist/tia.spice at the nine corners was the same to the last printed digit. On it group delay misses its 10 ps at fast_m40 (11.10 ps) and at both crossings (12.42 ps with slow HBTs and fast passives, 11.19 ps with all fast at the low supply).

The sized record of commit dd11585, `tclsh bin/elavi prove` under `taskset -c 0,1` after `make bench-size`, 32 s of benches (vce 20 s), with the prediction in parentheses:

| Case | Transimpedance dBOhm | Bandwidth GHz | Group delay ps | Noise pA/sqrt(Hz) | Supply mA | VCE at 400u V | Sink headroom V |
|---|---|---|---|---|---|---|---|
| tt_27 | 56.98 (56.97) | 18.75 (18.51) | 3.74 (1.66) | 9.03 (8.63) | 4.82 (4.78) | 1.300 (1.276) | 0.676 (0.687) |
| tt_m40 | 56.91 (56.92) | 17.89 (17.63) | 2.84 (1.77) | 8.02 (7.56) | 3.57 (3.55) | 1.259 (1.239) | 0.793 (0.798) |
| tt_125 | 57.09 (57.10) | 19.11 (19.89) | 4.73 (3.38) | 10.39 (9.98) | 6.64 (6.57) | 1.357 (1.332) | 0.491 (0.504) |
| slow_27 | 57.69 (57.68) | 16.66 (16.81) | 7.60 (5.50) | 9.10 (8.63) | 4.43 (4.39) | 1.331 (1.298) | 0.491 (0.503) |
| slow_m40 | 57.62 (57.62) | 15.97 (15.97) | 6.41 (3.87) | 8.11 (7.56) | 3.29 (3.26) | 1.285 (1.256) | 0.612 (0.618) |
| slow_125 | 57.79 (57.80) | 16.85 (17.49) | 9.22 (7.36) | 10.45 (10.03) | 6.08 (6.00) | 1.391 (1.354) | 0.305 (0.322) |
| fast_27 | 56.19 (56.18) | 21.06 (20.15) | 5.66 (5.10) | 9.12 (8.69) | 5.27 (5.23) | 1.270 (1.255) | 0.860 (0.869) |
| fast_m40 | 56.13 (56.13) | 19.99 (18.77) | 6.61 (5.46) | 8.06 (7.63) | 3.91 (3.88) | 1.233 (1.220) | 0.974 (0.979) |
| fast_125 | 56.30 (56.30) | 21.64 (22.10) | 4.33 (4.98) | 10.50 (10.03) | 7.29 (7.22) | 1.324 (1.308) | 0.676 (0.687) |
| hbt_slow_passives_fast_m40 | 55.93 (55.93) | 17.87 (17.26) | 6.54 (5.30) | 8.92 (8.08) | 3.90 (3.87) | 1.246 (1.230) | 0.612 (0.618) |
| fast_m40_low_supply | 56.11 (56.11) | 19.63 (18.47) | 6.64 (5.50) | 8.08 (7.65) | 3.83 (3.80) | 1.227 (1.214) | 0.655 (0.661) |

Every binding row holds at every corner and both crossings. The sizing is bound by group delay, and the schematic's is tightest at slow_125 (9.22 ps, 0.78 ps to spare) and slow_27 (7.60 ps). The model's group delay runs 0.6 to 2.5 ps under the schematic's except at fast_125, which the margin of 2.54 ps covers. Its transimpedance lies within 0.02 dB, its bandwidth within 6.1 %, its supply current 0.02 to 0.08 mA low, its VCE at 400 uA 13 to 37 mV low (inside the 0.1 V floor) and its sink headroom 5 to 17 mV high (inside the sink margin of 17 mV). The sensitivity (stretch) is 18.2 to 26.0 uApp on this schematic, against 15.0 to 22.0 uApp on the drawn block's extracted netlist, because the input pair runs at a quarter of the drawn current.

At tt_27 the sized schematic gives 56.98 dBOhm (706 Ohm), 18.75 GHz and 4.82 mA, or 15.9 mW: 833 Ohm GHz/mW. The block as drawn gives 185 Ohm GHz/mW on its extracted netlist (751 Ohm, 10.21 GHz, 41.5 mW) and 175 on its schematic (726 Ohm, 10.13 GHz, 42.1 mW, the reference record's proof above). The sized block is not drawn yet, so its figure has no extraction behind it.
