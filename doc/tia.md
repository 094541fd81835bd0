# tia

`tia` is a fully differential shunt-feedback transimpedance amplifier for a 10 Gbit/s photodiode on a 3.3 V supply. Each half is a common-emitter stage (T1, T2) with RC and a diode-connected npn13G2 (D1, D2) as its collector load, a feedback follower (T3, T4) from the load node back through RF to the base, and an output follower (T5, T6) with D5, D6 and R5, R6 in its collector. The photodiode drives T1 alone. A 100 fF cap_cmim on `inr` replicates it for T2. The block is drawn at the plan's starting values; nothing has been sized yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | input | photodiode anode, photocurrent flows into the block |
| inr | input | replica input, left open in normal use |
| outp | output | rises with input current |
| outn | output | falls with input current |
| vcc | supply | 3.3 V |
| vss | ground | substrate and ground |

## Devices

| Group | Devices | Values |
|---|---|---|
| input pair | T1, T2 | npn13G2 Nx=4 |
| collector diodes | D1, D2, D5, D6 | npn13G2 Nx=2, diode-connected |
| loads and feedback | RC1, RC2 / RF1, RF2 | rppd 150 Ohm (6u x 3.33u) / 800 Ohm (1u x 2.96u) |
| followers | T3, T4 / T5, T6 | npn13G2 Nx=2 / Nx=4 |
| follower collectors | R3, R4 / R5, R6 | rppd 130 Ohm / 50 Ohm |
| replica | CR | cap_cmim 8.1u x 8.1u |
| sinks | MT / M3, M4 / M5, M6 | sg13_hv_nmos l=0.5u, w=240u / 60u / 80u, with rppd degeneration RT, RS3 to RS6 |
| PTAT cell | Q1, Q2, RP | npn13G2 Nx=1 against Nx=8, rppd 537 Ohm |
| mirror | MP1 to MP4 | sg13_hv_pmos 40u/2u (MP4 80u/2u) |
| helper | QH, DH, DS1, DS2, RH | npn13G2 Nx=1, rppd 0.5u x 400u |
| cascode, reference | MC, MN, RR | sg13_hv_nmos 40u/0.5u and 4u/0.5u, rppd 2.5 kOhm |
| start-up | MPU, MND, MSU | sg13_hv_pmos 0.5u/8u, sg13_hv_nmos 1u/2u and 0.5u/2u |

The schematic design/tia/tia.sch was written by design/tia/draw_schematic.py from design/tia/tia_start.spice, so a change of value is made in the .spice file and the schematic is written again. `make` turns the schematic into build/netlist/tia.spice with xschem and draws the layout from that netlist.

## Bias

The PTAT cell holds Q1 and Q2 at equal currents with the pmos mirror, so RP carries VT ln 8 and the reference is about 100 uA at 27 C. MP3 copies it into MN, which sets the sink gate line `nb`. The sinks are ratioed to MN (60, 15 and 20) with rppd degeneration.

Where the plan left the helper's collector and the cascode's gate open, we put both on h2, a stack of two diode-connected npn13G2 fed by MP4. QH then runs at about one VBE, and Q2's collector sits at h2 minus VGS(MC). With the helper's collector on vcc its VCE would be about 2.5 V.

RH pulls the helper's emitter down with a few microamps. Without it, ngspice's operating point diverged at every corner above about 70 C, and it also failed with nodesets and other solver options. The price is that the zero-current state is now stable, so the start-up alone starts the cell. MSU pulls the mirror's gate `pg` down while `su` is high, and MND releases it once `nb` rises. After start, MSU carries under 1 nA, and MPU and MND keep drawing 4 to 9 uA.

The sinks were first drawn at l=1u as in the starting values. At 125 C nb reaches 2.4 V and the tail and output sinks left saturation (VDS 0.64 V against vdss 0.96 V at slow_125), so they are now l=0.5u at twice the width. With 400 uA steady into `in` at slow_125, M5 still sits at the edge (VDS 3 mV below vdss).

## Layout

The device cells are drawn by the kit's KLayout PCells from layout/devices.py, which reads every size from the netlist. layout/tia.tcl places them in Magic with `getcell`, wires them and labels the ports, and writes build/gds/tia.gds. RH is drawn as four 100 um segments in series. R5 and R6 are 0.635 um long, the nearest length on the 5 nm grid.

The input pair sits on the mirror axis with RF and RC beside it, the followers and outputs on the outer edges, and the sinks and the bias cell along the bottom. The input pair is drawn as two whole devices; the common-centroid quad, its dummies and the guard ring are not drawn yet.

The extracted capacitance of `in` is within its budget:

| From `in` to | Extracted | Budget |
|---|---|---|
| vss | 0.88 fF | 3 fF |
| c1 | 0.067 fF | 0.5 fF |
| a1 | 0.018 fF | 0.5 fF |
| f1 | 0.025 fF | 0.5 fF |

## Figures after extraction

These are the figures of the first whole sign-off run on the RC-extracted layout, made by `bash .ci/run` (which runs `make test`, and so `signoff run signoff/tia.toml`) on a fresh clone of commit 9cb0c2d. The rows as signoff judged them:

| Row | Limit | Worst | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|
| transimpedance | at least 55 dBOhm | 56.72 | fast_m40 | 56.72 | 58.11 | met |
| bandwidth | at least 7.5 GHz | 8.52 | slow_125 | 8.52 | 10.67 | met |
| group_delay | at most 10 ps | 10.26 | slow_m40 | 7.90 | 10.26 | missed |
| supply_current | at most 25 mA | 17.58 | fast_125 | 8.13 | 17.58 | met |
| vce | at most 1.5 V | 1.354 | slow_125, ipp 400u | 1.084 | 1.354 | met |
| transimpedance_mismatch | at least 55 dBOhm | 57.26 | tt_27, sample 23 | 57.26 | 57.70 | met |
| bandwidth_mismatch | at least 7.5 GHz | 8.92 | tt_27, sample 24 | 8.92 | 10.29 | met |
| vce_mismatch | at most 1.5 V | 1.329 | tt_27, ipp 400u, sample 21 | 1.249 | 1.329 | met |
| area (stretch) | at most 20000 um2 | 14648 | | | | met |
| offset (stretch) | at most 10 mV, 3 sigma | 21.7 | tt_27, 30 samples | -24.7 | 21.7 | missed |
| group_delay_thermal (stretch) | at most 10 ps | 41.0 | fast_125 | 7.90 | 41.0 | missed |

Noise and startup have no bench yet, and neither have the stretch rows sensitivity, s22 and the eye rows. Group delay misses by up to 0.26 ps at four corners (slow_m40, fast_m40, slow_27 and slow_125), as the plan expected of the starting values.

Per corner, no input unless an ipp is given:

| Corner | ZT (dBOhm) | BW (GHz) | GD variation (ps) | Idd (mA) | VCE at 0 (V) | VCE at 15u (V) | VCE at 400u (V) |
|---|---|---|---|---|---|---|---|
| tt_27 | 57.48 | 9.61 | 7.90 | 11.78 | 1.12 | 1.13 | 1.28 |
| tt_m40 | 57.44 | 9.50 | 8.06 | 8.79 | 1.09 | 1.10 | 1.26 |
| tt_125 | 57.53 | 9.43 | 8.07 | 16.09 | 1.16 | 1.17 | 1.32 |
| slow_27 | 58.11 | 8.70 | 10.10 | 10.87 | 1.13 | 1.14 | 1.31 |
| slow_m40 | 58.09 | 8.57 | 10.26 | 8.13 | 1.10 | 1.11 | 1.28 |
| slow_125 | 58.10 | 8.52 | 10.07 | 14.73 | 1.17 | 1.18 | 1.35 |
| fast_27 | 56.77 | 10.67 | 8.51 | 12.81 | 1.11 | 1.12 | 1.26 |
| fast_m40 | 56.72 | 10.59 | 10.20 | 9.55 | 1.08 | 1.09 | 1.23 |
| fast_125 | 56.84 | 10.45 | 7.93 | 17.57 | 1.15 | 1.16 | 1.29 |

The largest VCE of each class of npn13G2 over the nine corners and the three ipp values, from the per-device lines that benches/vce.tcl writes into each run's log in the same run:

| Devices | Largest VCE (V) | Device | Corner, ipp |
|---|---|---|---|
| T1, T2 | 0.989 | T2 | slow_m40, 400u |
| D1, D2 | 0.967 | D1 | slow_m40, 400u |
| T3, T4 | 1.321 | T3 | slow_125, 400u |
| T5, T6 | 1.354 | T5 | slow_125, 400u |
| D5, D6 | 0.941 | D5 | slow_m40, 400u |
| Q1 | 0.792 | Q1 | slow_m40, 400u |
| Q2 | 0.817 | Q2 | fast_m40, 400u |
| QH | 0.884 | QH | slow_m40, 400u |
| DH | 0.852 | DH | slow_m40, 400u |
| DS1, DS2 | 0.868 | DS2 | slow_m40, 400u |

The extracted block draws 11.78 mA at tt_27, against 12.73 mA for the schematic in a `signoff sim ... dc --schematic` run, although the load and sink node voltages of the two agree within 3 %. We have not found the cause yet, and it stands on the pending list.

## Benches

- benches/ac.sp prints the part of (v(outp) - v(outn)) / i(in) at 100 MHz that is in phase with a correct output, floored at 0 dBOhm, so a swapped or shorted output prints a failing figure. The band is swept in two parts split at 100 MHz, because a decade sweep from 1 MHz has no point at 100 MHz, and the part above it runs at 200 points a decade so that the delay at its ends is taken closely. The -3 dB point is the first crossing above 100 MHz, interpolated on a log scale, and a response with no crossing prints a bandwidth of 0. The group-delay variations run from 100 MHz and from 1 MHz to that point.
- benches/dc.sp prints the supply current and the differential offset at the operating point with no input.
- benches/vce.tcl finds every npn13G2 in the netlist it is given, ramps vdd and the mean photocurrent (ipp/2) together over 10 us from zero with `uic`, takes each VCE at the settled operating point at 14 us, then runs a PRBS7 burst of 127 bits at 10 Gbit/s between 0 and ipp and takes the peak. It does not use `.op`, because the operating point of this cell is fragile in ngspice during a start from zero at 125 C.

tests/bench_ac.test runs the ac deck on two netlists with known answers (one pole at 5 GHz, and two poles with Q = 1 whose delay peaks inside the band) and checks that the reference point is 100 MHz, that transimpedance, bandwidth and group-delay variation lie within 2 % of the hand calculation, and that swapped outputs print a failing transimpedance. tests/vce.test checks the vce bench's parsing and worst pick, and runs it on a netlist whose VCE is held at vdd - 2.0 V, where it must report 1.300 V.

## CI time

The whole `bash .ci/run` on a fresh clone of commit 9cb0c2d took 1060 s on this 8-core machine, of which the spec check took 408 s and the four faults 646 s. An earlier run on commit b44ce46, while other simulations shared the machine, took 1463 s. An earlier local `make test` used 107 minutes of CPU time, so a 2-core machine would need about an hour, which is the limit. That case has not been run.
