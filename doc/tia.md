# tia

`tia` is a fully differential shunt-feedback transimpedance amplifier for a 10 Gbit/s photodiode on a 3.3 V supply. Each half is a common-emitter stage (T1, T2) with RC and a diode-connected npn13G2 (D1, D2) as its collector load, a feedback follower (T3, T4) from the load node back through RF to the base, and an output follower (T5, T6) with D5, D6 and R5, R6 in its collector. The photodiode drives T1 alone. A 100 fF cap_cmim on `inr` replicates it for T2. The block is drawn at the plan's starting values. The engine's sizing chooses new values and proves them on a schematic of its own (design notes of the engine, sizing), but the drawn block does not take them yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | input | photodiode anode, photocurrent flows into the block |
| inr | input | replica input, left open in normal use |
| outp | output | rises with input current |
| outn | output | falls with input current |
| vcc | supply | 3.3 V |
| vss | ground | substrate and ground |

Every figure holds with 100 fF on each output. Into 50 Ohm through 30 Ohm series resistors, the output followers' VCE exceeds 1.5 V at slow_125 with 400 uApp.

## Devices

| Group | Devices | Values |
|---|---|---|
| input pair | T1, T2 | npn13G2 Nx=4 |
| collector diodes | D1, D2, D5, D6 | npn13G2 Nx=2, diode-connected |
| loads and feedback | RC1, RC2 / RF1, RF2 | rppd 150 Ohm (6u x 3.33u) / 800 Ohm (1u x 2.96u) |
| followers | T3, T4 / T5, T6 | npn13G2 Nx=2 / Nx=4 |
| follower collectors | R3, R4 / R5, R6 | rppd 130 Ohm / 50 Ohm |
| replica | CR | cap_cmim 8.1u x 8.1u |
| sinks | MT / M3, M4 / M5, M6 | sg13_hv_nmos l=0.5u, w=240u / 60u / 80u, with rppd degeneration RT, RS3 to RS6 (31.7 / 122 / 93 Ohm) |
| PTAT cell | Q1, Q2, RP | npn13G2 Nx=1 against Nx=8, rppd 537 Ohm |
| mirror | MP1 to MP4 | sg13_hv_pmos 40u/2u (MP4 80u/2u) |
| helper | QH, DH, DS1, DS2, RH | npn13G2 Nx=1, rppd 0.5u x 400u |
| cascode, reference | MC, MN, RR | sg13_hv_nmos 40u/0.5u and 4u/0.5u, rppd 1.76 kOhm |
| start-up | MPU, MND, MSU, CSU | sg13_hv_pmos 0.5u/8u, sg13_hv_nmos 4u/2u and 0.5u/2u, cap_cmim 18u x 18u (0.49 pF) |

The schematic design/tia/tia.sch was written by design/tia/draw_schematic.py from design/tia/tia_start.spice, so a change of value is made in the .spice file and the schematic is written again. `make` turns the schematic into build/netlist/tia.spice with xschem and draws the layout from that netlist.

## Bias

The PTAT cell holds Q1 and Q2 at equal currents with the pmos mirror, so RP carries VT ln 8 and the reference is about 100 uA at 27 C. MP3 copies it into MN, which sets the sink gate line `nb`. The sinks are ratioed to MN (60, 15 and 20) with rppd degeneration.

Where the plan left the helper's collector and the cascode's gate open, we put both on h2, a stack of two diode-connected npn13G2 fed by MP4. QH then runs at about one VBE, and Q2's collector sits at h2 minus VGS(MC). With the helper's collector on vcc its VCE would be about 2.5 V.

RH pulls the helper's emitter down with a few microamps. Without it, ngspice's operating point diverged at every corner above about 70 C, and it also failed with nodesets and other solver options. The price is that the zero-current state is now stable, so the start-up alone starts the cell. MSU pulls the mirror's gate `pg` down while `su` is high, and MND releases it once `nb` rises. MPU holds `su` up with a few microamps, most with a fast pmos at the high supply and cold. MND is a 4u/2u copy of MN on `nb`, so in the live cell it sinks MPU's whole current with `su` near ground and MSU off. After start `su` sits at 21 to 54 mV, MSU carries at most 12 pA (fast_125), and MPU and MND keep drawing 3.6 to 8.5 uA (operating points without the bench's leakage on the extracted netlist of commit eb922a3, at the nine corners and at fast_slow_passives_m40).

CSU (0.49 pF from `su` to vss) slows `su`, the one small node of the start-up loop, which runs from `pg` through MP3, `nb`, MND and `su` back to MSU. The loop is closed only while MSU conducts, during a start. Without CSU a slow supply ramp drives `su` through hundreds of cycles before the cell starts (figures below). The loop's gain and phase margin are not measured (bench:loop_gain on the pending list).

The sinks were first drawn at l=1u as in the starting values. At 125 C nb reaches 2.4 V and the tail and output sinks left saturation (VDS 0.64 V against vdss 0.96 V at slow_125), so they are now l=0.5u at twice the width.

With the layout's ground repaired the sinks carry their full ratio, and their drains move down. At slow_125 with 400 uA steady into `in`, M5's margin VDS - vdss fell to -21 mV on the extracted netlist (-2.8 mV on the schematic). A sink's lowest drain voltage is its degeneration drop plus vdss, and a wider sink would gain vdss back only by raising its source, since nb is fixed. We therefore took RR and every sink resistor down to 0.7 of its value, keeping their ratios, which lowers nb and every source by about 0.1 V at slow_125. The schematic's supply current at tt_27 moved from 12.731 to 12.754 mA. The degeneration drop is now about 0.18 V at tt_27.

### Start-up

The startup bench proves the start-up against a stated leakage. A diode from `pg` to vcc with a saturation current of 30 nA and no temperature dependence stands for MP1's drain junction, the only junction on `pg` that pushes the mirror off. The drains of MC and MSU on `pg` leak out of it and help the start. Like the junction, the diode passes its 30 nA once `pg` is a few VT below vcc, and next to nothing while the cell is dead and `pg` sits at vcc. The kit's models give MP1's drain junction, as the schematic draws it, at fast_125 (the worst corner) 11 pA at 50 mV of reverse bias, 0.116 nA at 1 V, 0.164 nA at 1.5 V and 0.59 nA at 3 V. `pg` is at most 1.34 V below vcc in the live cell at fast_125, so the stated leakage is about 190 times the junction at any bias that `pg` reaches, and 50 times the junction with 3 V across it. The leakage lowers the live supply current by about 5 uA.

The start-up has a wide margin over that leakage. With `pg` at full supply, MSU sinks 46 uA at slow_125 and up to 136 uA at fast_m40, 1500 to 4500 times the leakage. A constant pull held on `pg` must be at least 1 uA (3 uA at fast_m40) to start the cell at full supply, and 0.3 uA starts it at no corner. Even with no leakage at all, the cell stays dead at all nine corners while `su` is held low, because RH holds the zero state. The figures of this paragraph come from runs on the extracted netlist of commit fae3eb1.

The start-up lets go once MN carries enough current for MND to sink MPU's. We ran the bench's 1 ms ramp on the schematic of commit eb922a3 with `su` saved. `su` rises above 0.5 V once the supply passes 0.56 to 0.86 V, and it falls below 0.3 V for good between 1.24 V (fast_125) and 1.56 V (slow_125), with v(rs) then at 2.5 to 52 % of its live value. At tt_27, tt_m40, slow_27, slow_m40, fast_27, fast_m40 and fast_slow_passives_m40 it crosses 0.5 V once each way, and at tt_125, slow_125 and fast_125 it crosses it 3 to 7 times each way before it falls. Each run takes 9 to 15 s. The same ramp drives `su` across 0.5 V 864 times at tt_27 and 786 times at fast_m40 on the schematic of commit 03d741e with MND at 4u/2u and no CSU (270 s at tt_27), and 190 times at slow_m40 with that commit's MND at 1u/2u (73 s).

### Sink headroom

benches/sinks.tcl prints the least saturation margin VDS - vdss over every sink finger, with no input and with 400 uA steady into `in`. signoff runs it at the nine corners through the project's stretch row sink_headroom, and a goal on that row's worst figure fails the run when any margin is below zero. The margins of each sink on the extracted netlist, in mV, the least over its fingers, from `signoff run signoff/tia.toml --only spec,goals` on commit 7ab19a4:

| Corner | Input | MT | M3 | M4 | M5 | M6 | Least |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0 uA | 570 | 1457 | 1457 | 638 | 638 | MT 570 |
| tt_27 | 400 uA | 741 | 1314 | 1608 | 493 | 788 | M5 493 |
| tt_m40 | 0 uA | 740 | 1656 | 1655 | 789 | 789 | MT 740 |
| tt_m40 | 400 uA | 913 | 1514 | 1807 | 646 | 940 | M5 646 |
| tt_125 | 0 uA | 306 | 1148 | 1147 | 403 | 403 | MT 306 |
| tt_125 | 400 uA | 473 | 1000 | 1296 | 256 | 550 | M5 256 |
| slow_27 | 0 uA | 396 | 1291 | 1291 | 463 | 463 | MT 396 |
| slow_27 | 400 uA | 582 | 1137 | 1453 | 308 | 624 | M5 308 |
| slow_m40 | 0 uA | 568 | 1489 | 1489 | 616 | 616 | MT 568 |
| slow_m40 | 400 uA | 757 | 1337 | 1652 | 462 | 779 | M5 462 |
| slow_125 | 0 uA | 136 | 989 | 989 | 234 | 234 | MT 136 |
| slow_125 | 400 uA | 314 | 828 | 1144 | 74 | 387 | M5 74 |
| fast_27 | 0 uA | 742 | 1623 | 1623 | 812 | 812 | MT 742 |
| fast_27 | 400 uA | 898 | 1491 | 1763 | 678 | 950 | M5 678 |
| fast_m40 | 0 uA | 911 | 1822 | 1822 | 962 | 962 | MT 911 |
| fast_m40 | 400 uA | 1069 | 1692 | 1962 | 829 | 1101 | M5 829 |
| fast_125 | 0 uA | 475 | 1310 | 1309 | 574 | 574 | MT 475 |
| fast_125 | 400 uA | 629 | 1175 | 1448 | 439 | 711 | M5 439 |

The output sink on the side that falls with input current (M5) is the one with least room, 74 mV at slow_125 with 400 uA. With no input the tail sink is the lowest, 136 mV at slow_125. Note that PSP's vdss lies inside the knee. A hand run of M5 alone on the schematic of commit fae3eb1 at slow_125 with 400 uA held its gate and source at the bench's voltages and swept its drain, and the current was already 7.6 % below its saturated line at VDS = vdss, so a margin near zero is the edge of saturation and not comfortable headroom.

### Supply-current spread under mismatch

The kit draws one area factor for each npn13G2 instance (a sigma of 10 %), whatever its Nx, and the PTAT current goes as VT ln(8 A2/A1)/RP. The area draw of Q1 and Q2 is therefore about 95 % of the supply-current variance. We ran the 30 samples of the dc bench at tt_27 with the mismatch of every device outside one group turned off (`mm_ok=0`, which gives the nominal value):

| Group with mismatch | Sigma of the supply current, schematic | Extracted |
|---|---|---|
| Q1 and Q2 | 6.54 % | 6.59 % |
| RP | 1.11 % | 1.04 % |
| MN | 0.92 % | 0.91 % |
| MP1, MP2 | 0.32 % | 0.26 % |
| RR | 0.28 % | 0.26 % |
| MP3 | 0.22 % | 0.14 % |
| sinks MT, M3 to M6 | 0.20 % | 0.10 % |
| RT, RS3 to RS6 | 0.11 % | 0.10 % |
| every other device | 0.02 % or less each | 0.02 % or less each |

With every device mismatched, 200 samples give 7.61 % on the schematic and 7.29 % on the extracted netlist. The 30-sample runs (1.09 mA on the schematic and 0.67 mA on the extracted netlist) differ only by chance. The two netlists list different numbers of kit devices (47 and 116) in different orders, so the same seed draws different areas for Q1 and Q2. The spread of ln(A2/A1) over seeds 1 to 30 happened to be 0.167 on the schematic and 0.118 on the extracted netlist, against 0.141 expected. These runs were made at commit fae3eb1, before the sink resistors were changed. On a copy of the schematic with Q2 drawn as eight Nx=1 instances, which the kit's model draws independently, 200 samples give 6.01 %. We have not changed the block, because it would only follow the model's way of drawing.

## Layout

The device cells are drawn by the kit's KLayout PCells from layout/devices.py, which reads every size from the netlist. layout/tia.tcl places them in Magic with `getcell`, wires them and labels the ports, and writes build/gds/tia.gds. RH is drawn as four 100 um segments in series. R5 and R6 are 0.635 um long, the nearest length on the 5 nm grid.

`make` draws the device cells and the placement in two steps, so a change to tia.tcl reruns only Magic (0.4 s) and not the PCells (2.1 s).

The input pair sits on the mirror axis with RF and RC beside it, the followers and outputs on the outer edges, and the sinks and the bias cell along the bottom. CSU lies right of the bias cell, with its top plate down on the bias rail and its bottom plate up on the `su` track. The input pair is drawn as two whole devices; the common-centroid quad, its dummies and the guard ring are not drawn yet.

### Ground return and bias wiring

About 11 mA of sink current returns to vss, and a few millivolts between the ground of a sink's degeneration resistor and the ground of RR move that sink's current by about 0.4 % per millivolt, because the degeneration drops are about 0.25 V. The layout therefore keeps the sink return apart from the bias cell and lets the reference sense the sinks' ground.

- The sinks' rail (Metal1 and Metal2, doubled by Metal3 except where MN's risers cross it) meets vss only at a star of two via stacks under MT, symmetric about the mirror axis. From the star a TopMetal1 strap takes the sink current to the vss port.
- The strap comes down onto a via stack on the bias rail where Q1's emitter and RP's foot land side by side, so Q1 and RP share one ground point. The bias rail carries only the bias cell's own current (about 0.4 mA). The vss port is a label on the strap about 18 um above that stack, so the sink current reaches the port without crossing the stack, and in the extracted netlist RP's foot does not sit on a drop made by sink current. The two rails touch nowhere else, and the old Metal3 risers at the block's edges are gone.
- RR's foot goes up to Metal4, which runs over the sinks' resistors and comes down onto the rail's Metal1 in the gap between the two halves of the star, right under RT. The line carries RR's current alone.
- MN's source reaches RR's head on Metal2 with four cuts at each end, in place of two single-cut drops through the bias channel (71.5 Ohm in series with RR before, 13.5 Ohm at commit 537ccae, most of it RR's own contacts). MP3's current reaches MN on one riser, and the sinks' gate bus takes nb from MN on a second riser that carries no current.
- RP's head takes four Via1 cuts in place of one, and Q2's emitter strip is doubled by Metal3.
- The via stack from CR's top plate lands on T2's base strip, so the replica sees no more wire than the photodiode does at T1 (4.0 Ohm between CR and T2's base in the extracted netlist, against 21.0 Ohm before).

At tt_27 the extracted netlist of commit 1f3ffbc puts the ground ends of RT and RS3 to RS6 5.5 to 6.7 mV above the port and RR's at 4.7 mV. Before the change they were 25 to 28 mV and 6.6 mV. The remaining 1 to 2 mV comes from the vias of the star and the rail between the sinks and the star.

The bias cell still has single cuts on gate lines (nb, pg, the bases of Q1 and Q2, the start-up gates) and on collector drops (q1c, q2c, hb, h2, h1). None of them carries a current that sets a bias. A gate line carries none, and a resistance in series with a collector or with a diode-connected level shifter moves a voltage by well under a millivolt and leaves the currents alone. The sinks' sources reach their resistors on Metal1 with no via.

The extracted capacitance of `in` is within its budget:

| From `in` to | Extracted | Budget |
|---|---|---|
| vss | 0.88 fF | 3 fF |
| c1 | 0.067 fF | 0.5 fF |
| a1 | 0.018 fF | 0.5 fF |
| f1 | 0.025 fF | 0.5 fF |

## Figures after extraction

These are the figures of the sign-off run on the RC-extracted layout made by `taskset -c 0,1 bash .ci/run` (which runs `make test`, and so `signoff run signoff/tia.toml`) on a fresh clone of commit 537ccae. The rows as signoff judged them:

| Row | Limit | Worst | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance | at least 55 dBOhm | 56.76 | fast_m40 | 56.76 | 58.14 | met |
| bandwidth | at least 7.5 GHz | 9.00 | slow_m40 | 9.00 | 11.41 | met |
| group_delay | at most 10 ps | 9.91 | fast_m40 | 7.44 | 9.91 | met |
| supply_current | at most 25 mA | 19.00 | fast_125 | 8.56 | 19.00 | met |
| vce | at most 1.5 V | 1.390 | slow_125, ipp 400u | 1.101 | 1.390 | met |
| startup | at most 5 us | 0.066 | slow_27 | 0.055 | 0.066 | met |
| transimpedance_mismatch | at least 55 dBOhm | 57.29 | tt_27, sample 23 | 57.29 | 57.73 | met |
| bandwidth_mismatch | at least 7.5 GHz | 9.41 | tt_27, sample 24 | 9.41 | 10.97 | met |
| vce_mismatch | at most 1.5 V | 1.358 | tt_27, ipp 400u, sample 21 | 1.271 | 1.358 | met |
| area (stretch) | at most 20000 um2 | 14648 | | | | met |
| offset (stretch) | at most 10 mV, 3 sigma | 22.1 | tt_27, 30 samples | -25.4 | 22.1 | missed |
| group_delay_thermal (stretch) | at most 10 ps | 48.1 | fast_125 | 8.80 | 48.1 | missed |
| sink_headroom (the project's own stretch row) | at least 0 V | 0.074 | slow_125 | 0.074 | 0.829 | met |
| noise | at most 15 pA/sqrt(Hz) | 9.47 | slow_125 | 6.98 | 9.47 | met |
| sensitivity (stretch) | at most 15 uApp | 22.00 | slow_125 | 15.03 | 22.00 | missed |

The noise and sensitivity rows come from `signoff run signoff/tia.toml` on commit f40b8bd, on this machine's cores 0 to 2; the design was the same as at 537ccae, and every other row of that run gave the figures above. The stretch rows s22 and the eye rows have no bench yet. On the first whole run (commit 9cb0c2d) the extracted block reached 8.52 GHz at slow_125 and missed the group-delay row at four corners, worst 10.26 ps at slow_m40. The bias repairs gave the sinks their full current, and the group delay is now met at all nine corners, with 0.09 ps to spare at fast_m40.

Per corner, no input unless an ipp is given. The sink margin is the least over both inputs:

| Corner | ZT (dBOhm) | BW (GHz) | GD variation (ps) | Idd (mA) | VCE at 0 (V) | VCE at 15u (V) | VCE at 400u (V) | Start-up (us) | Sink margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 57.51 | 10.21 | 7.44 | 12.59 | 1.147 | 1.153 | 1.312 | 0.062 | 493 |
| tt_m40 | 57.47 | 10.05 | 7.89 | 9.32 | 1.109 | 1.115 | 1.274 | 0.060 | 646 |
| tt_125 | 57.57 | 10.02 | 7.52 | 17.29 | 1.199 | 1.205 | 1.364 | 0.063 | 256 |
| slow_27 | 58.14 | 9.18 | 9.43 | 11.55 | 1.157 | 1.164 | 1.337 | 0.066 | 308 |
| slow_m40 | 58.12 | 9.00 | 9.64 | 8.56 | 1.117 | 1.124 | 1.296 | 0.065 | 462 |
| slow_125 | 58.13 | 9.02 | 9.50 | 15.75 | 1.208 | 1.215 | 1.390 | 0.055 | 74 |
| fast_27 | 56.80 | 11.41 | 8.08 | 13.77 | 1.136 | 1.142 | 1.287 | 0.058 | 678 |
| fast_m40 | 56.76 | 11.29 | 9.91 | 10.18 | 1.101 | 1.106 | 1.251 | 0.056 | 829 |
| fast_125 | 56.88 | 11.18 | 7.81 | 19.00 | 1.188 | 1.193 | 1.338 | 0.060 | 439 |

The largest VCE of each class of npn13G2 over the nine corners and the three ipp values, from the per-device lines that benches/vce.tcl writes into each run's log in the same run:

| Devices | Largest VCE (V) | Device | Corner, ipp |
|---|---|---|---|
| T1, T2 | 0.993 | T2 | slow_m40, 400u |
| D1, D2 | 0.970 | D1 | slow_m40, 400u |
| T3, T4 | 1.349 | T3 | slow_125, 400u |
| T5, T6 | 1.390 | T5 | slow_125, 400u |
| D5, D6 | 0.944 | D5 | slow_m40, 400u |
| Q1 | 0.792 | Q1 | slow_m40, 400u |
| Q2 | 0.815 | Q2 | fast_m40, 400u |
| QH | 0.885 | QH | slow_m40, 400u |
| DH | 0.853 | DH | slow_m40, 400u |
| DS1, DS2 | 0.869 | DS1 | slow_m40, 400u |

The start-up figure at every corner is the release from a held dead state, because the cell starts within both ramps and the supply current is inside 2 % of its reference before the ramps end. The startup bench's reference lies 0.029 to 0.063 % below the dc bench's idd_ma at the same corner, which is the leakage, and its own operating point without the leakage equals idd_ma within 0.001 %. A helper that had no part in the bench checked its settle times against its own script on the waveforms of each corner and found them within 1 ns.

### Start-up release and the project corner

signoff/tia.toml adds the corner fast_slow_passives_m40 (mos ff, npn13G2 bcs, resistors and capacitors wcs, -40 C, 3.465 V), where every row of the specification runs but the mismatch rows, which signoff runs at tt_27, and three rows of its own. startup_release holds v(su) at the live point at 0.2 V or less at every corner. startup_mismatch and startup_release_mismatch hold the startup row and v(su) over 30 mismatch samples at the new corner, on the 10 us ramp alone. The figures below come from `make test` on a fresh clone of commit e9942f1 on six of this machine's cores.

| Corner | v(su) (mV) | Start-up (us) |
|---|---|---|
| tt_27 | 31.0 | 0.205 |
| tt_m40 | 41.9 | 0.180 |
| tt_125 | 24.5 | 0.233 |
| slow_27 | 26.0 | 0.253 |
| slow_m40 | 34.5 | 0.221 |
| slow_125 | 21.0 | 0.296 |
| fast_27 | 35.8 | 0.168 |
| fast_m40 | 49.5 | 0.148 |
| fast_125 | 27.9 | 0.186 |
| fast_slow_passives_m40 | 53.9 | 0.169 |

Over the 30 samples at fast_slow_passives_m40, v(su) lies between 48.6 and 62.9 mV, and the supply current is within 2 % of its reference by the end of the 10 us ramp in every sample. The start-up figure at each corner is again the release from a held dead state. It is longer than the 0.055 to 0.066 us of commit 537ccae, and we have not traced which part of the release CSU slows. It stays far inside the 5 us row. At the new corner the block gives 58.39 dBOhm, 11.10 GHz, 8.15 ps of group-delay variation, 6.30 pA/sqrt(Hz), 8.662 mA, a largest VCE of 1.297 V with 400 uApp and a sink margin of 823 mV. Its sensitivity of 14.05 uApp meets the stretch row, which no locked corner does.

### Noise

The noise row is met at every corner with at least 5.5 pA/sqrt(Hz) to spare. The input-referred density is nearly flat up to about 1 GHz and then rises, because the input node's capacitance turns the input stage's voltage noise into a current that grows with frequency. Sensitivity integrates that rise up to 14 GHz, and about 70 % of its power lies above 7 GHz, so it misses its stretch row at every corner while the averaged row has wide margin. The figures below come from the same run of commit f40b8bd. The density columns were read from each corner's run folder by a copy of the deck that also prints the spectrum at four of its points.

| Corner | in_avg_pa | sens_uapp | Density at 10 MHz | at 1 GHz | at 6.92 GHz | at 13.8 GHz |
|---|---|---|---|---|---|---|---|
| tt_27 | 7.95 | 17.79 | 6.94 | 6.92 | 9.77 | 15.67 |
| tt_m40 | 6.98 | 15.73 | 6.04 | 6.04 | 8.63 | 13.93 |
| tt_125 | 9.31 | 20.73 | 8.21 | 8.14 | 11.40 | 18.21 |
| slow_27 | 8.02 | 18.86 | 6.88 | 6.79 | 10.22 | 17.15 |
| slow_m40 | 7.02 | 16.74 | 5.91 | 5.87 | 9.05 | 15.34 |
| slow_125 | 9.47 | 22.00 | 8.34 | 8.10 | 11.94 | 19.87 |
| fast_27 | 8.03 | 17.06 | 7.10 | 7.14 | 9.54 | 14.44 |
| fast_m40 | 7.05 | 15.03 | 6.22 | 6.25 | 8.39 | 12.75 |
| fast_125 | 9.35 | 19.88 | 8.28 | 8.31 | 11.11 | 16.84 |

Densities are in pA/sqrt(Hz). The low-frequency density was checked by hand at tt_27. Each half contributes 4kT/RF (800 Ohm), the shot noise of T1's base current (3.99 uA at that corner's operating point) and the input stage's voltage noise over RF, which is about 2qIC/gm^2 + 4kT rb with gm about 50 mS and rb about 18 Ohm. That gives 2.30e-23 A^2/Hz a half. The photocurrent enters one half, and the other half's noise reaches the differential output with the same transimpedance, so the two powers add to 6.78 pA/sqrt(Hz) against 6.94 pA/sqrt(Hz) from ngspice at 10 MHz (2.3 % apart). One half alone would give 4.80 pA/sqrt(Hz). The rest is mainly RC, D1 and the followers, which the hand sum leaves out.

### The emitter_cut fault

The fault emitter_cut draws T1 and T2 whole as single Nx=1 devices at the same currents, in the starting values, the schematic and the layout. The layout copy moves each collector via onto the narrower collector strip and stretches the tail strap to both emitter plates, and it passes DRC, LVS and pex. The review of the plan expected the noise row to survive this cut, and it does. The figures are from `signoff sim` of the noise and ac benches on the extracted netlists of a clean clone of commit cb5491f and of a copy with the patch of commit 58d9b0b applied:

| Corner | in_avg_pa, clean | in_avg_pa, cut | sens_uapp, cut | ZT (dBOhm), cut | BW (GHz), cut | GD variation (ps), cut |
|---|---|---|---|---|---|---|---|
| tt_27 | 7.95 | 9.86 | 24.79 | 56.24 | 8.21 | 10.25 |
| tt_m40 | 6.98 | 8.71 | 22.27 | 56.15 | 7.79 | 13.00 |
| tt_125 | 9.31 | 11.65 | 28.80 | 56.27 | 8.39 | 9.09 |
| slow_27 | 8.02 | 10.45 | 27.49 | 56.68 | 7.23 | 11.79 |
| slow_m40 | 7.02 | 9.24 | 24.83 | 56.62 | 6.82 | 12.37 |
| slow_125 | 9.47 | 12.45 | 31.90 | 56.61 | 7.43 | 11.15 |
| fast_27 | 8.03 | 9.46 | 22.50 | 55.74 | 9.55 | 11.41 |
| fast_m40 | 7.05 | 8.34 | 20.04 | 55.64 | 9.13 | 14.26 |
| fast_125 | 9.35 | 11.12 | 26.23 | 55.82 | 9.68 | 8.87 |

The cut raises the averaged noise by 18 to 31 %, to 12.45 pA/sqrt(Hz) at worst, which is inside the 15 pA/sqrt(Hz) row. The fault entry against spec:noise therefore stays as the listed miss tia:faults:emitter_cut, and signoff's fault run of the copy reported that no item of spec:noise went from pass to fail (noise at 12.45 pA/sqrt(Hz) there). The same copy misses bandwidth at three corners and group delay at seven, and the transimpedance row still holds (55.64 dBOhm at fast_m40). We did not change the design to catch the cut.

The second entry, emitter_cut_compare, runs `make compare` on the same copy. The engine predicts from the sizing record, which keeps Nx=4, while the ac and noise benches run on the cut schematic, so the drawn circuit's extra noise shows as a miss. In the two-core CI run of commit b07fc61 the copy printed an unlisted noise miss at all nine corners, from 32.0 % (fast_125) to 47.4 % (slow_m40) less predicted noise power than the cut schematic gives, and also transimpedance misses at slow_m40 and slow_125 (1.52 and 1.58 dB) and a bandwidth miss at fast_m40 (26.1 %). The fault noise_factor, which drops the factor of 2 in the engine's noise, printed noise misses of 53.3 to 55.4 % at every corner. Both were caught, and the clean `make compare` that signoff runs first passed with no miss.

### Supply current, extracted against schematic

At tt_27 the extracted block draws 12.587 mA and the schematic 12.754 mA (`signoff sim signoff/tia.toml dc --corner tt_27`, with and without `--schematic`, on commit 537ccae). The extracted netlist at commit 7b38fa0 drew 11.78 mA against 12.73 mA. To split the remaining 0.167 mA (1.3 %), we took the extracted netlist and its dc deck from that run and ran the operating point again while undoing the extraction one part at a time, in the order below. Undoing a part means setting its wire resistors to 1 uOhm and its rppd resistors back to postsim=0, which the schematic uses. The kit's rppd model takes part of the contact resistance of each head off the device when postsim=1, since the extraction is expected to supply it.

| Part undone | Supply current (mA) | Step (mA) |
|---|---|---|
| none, extracted netlist | 12.587 | |
| RP: 9.6 Ohm from Q2's emitter to RP's head, 11.5 Ohm from RP's foot to the port | 12.726 | +0.139 |
| RR: 13.5 Ohm from MN's source, the sense line at its foot | 12.711 | -0.015 |
| RT and RS3 to RS6 with the sinks' source wiring | 12.692 | -0.020 |
| the rest of vss: the sinks' rail and star against RR's sense point, the bias rail | 12.731 | +0.039 |
| every other wire and rppd (collectors, nb, pg, vcc, RC, RF, R3, R5) | 12.754 | +0.023 |

The schematic's 12.754 mA is reached exactly when every part is undone, so no device differs. RP's ends account for 0.139 mA (1.1 %). Magic books 15 Ohm for each contact on poly, and the two heads of RP (1 um wide) come to 21.1 Ohm with their metal, while postsim=1 takes only 9 Ohm off the model. The extra 12 Ohm in series with RP's 540 Ohm lowers the PTAT current and every current copied from it. We removed check:idd_extracted from the pending list, because the gap is below 2 % and each part of it is accounted for above.

The 30-sample mismatch run of the same dc bench at tt_27 gives a supply-current sigma of 0.698 mA on the extracted netlist and 1.10 mA on the schematic. The section on the supply-current spread under mismatch explains the difference.

### Wire resistance at the HBTs

Magic extracts no resistance in the wires to an npn13G2 (signoff's pex prints this as a note), so an HBT's base and emitter land on the main node of their net. The pending row check:hbt_wires holds this open. As a stand-in we estimated the wire at the base and emitter of T1, T2, T5 and T6 from the drawn layout at commit a21a0aa, with the typical sheet and cut values of the kit's Magic extraction rules (Metal1 110 mOhm/sq, Metal2 and Metal3 88 mOhm/sq, 15 Ohm a contact on poly, 9 Ohm a Via1 or Via2 cut). We could not read the kit's process specification here, because this machine has no PDF reader. Cuts were counted in the GDS. A strip that collects current along its fingers counts one third of its end-to-end resistance.

| Terminal | Path | Estimate (Ohm) |
|---|---|---|
| T1 base | `in` label along the input wire, base strip, 20 contacts | 3.24 |
| T2 base | `inr` label to CR's stack on the base strip, strip beyond it, 20 contacts | 2.21 |
| T1, T2 emitter | 32 Via1 cuts, Metal2 plate to the middle of the tail bar | 0.68 |
| T5, T6 emitter | 32 Via1 cuts, Metal2 plate, 6 Via2 cuts, Metal3 to the output label | 3.11 |
| T5, T6 base | 20 contacts, base strip, 4 Via1 cuts, Metal2, 4 Via2 cuts, the f1 riser to RF's via | 7.45 |

The same rules applied to four wires that Magic did extract (from `outn` to M5's trunk, from `tail` to MT's trunk, from f1 to RF's via, from `in` to RF1's head) agree with Magic within 0.3 %, and a finite-difference solve of three strips on a 10 nm grid agrees within 7 %. On commit 1f3ffbc the output followers' bases went through one Via2 cut and two Via1 cuts (16.8 Ohm), so commit a21a0aa gave both vias four cuts. The contacts and the emitter Via1 cuts lie inside the device cell, and we do not know whether the model card already holds them.

The eight resistors went in series with their pins in a copy of the extracted netlist of commit a21a0aa. The same copy lands Q1's emitter on the bias rail's Metal2 where its strap arrives, a node 0.27 Ohm from the port, which Magic's reduced network does not keep. The copy was written by a script outside the repository that rebuilds the vss network from Magic's unreduced resistor file, and was run with signoff's ac and dc decks of the same commit:

| Netlist | Corner | ZT (dBOhm) | BW (GHz) | GD variation (ps) | GD from 1 MHz (ps) | Idd (mA) |
|---|---|---|---|---|---|---|---|
| extracted | tt_27 | 57.516 | 10.232 | 7.433 | 8.953 | 12.567 |
| with the wires | tt_27 | 57.394 | 10.140 | 7.345 | 8.927 | 12.570 |
| extracted | slow_125 | 58.118 | 8.954 | 9.477 | 31.704 | 15.570 |
| with the wires | slow_125 | 57.994 | 8.866 | 9.346 | 31.421 | 15.562 |

The wires cost 0.12 dB of transimpedance and 0.09 GHz of bandwidth, and the group-delay variation falls by 0.1 ps. Q1's landing on the rail adds 0.007 mA at tt_27. The copy of commit 1f3ffbc, with 16.8 Ohm at the output followers' bases, gave 10.245 GHz and 7.32 ps at tt_27, because the larger base resistance peaks the followers slightly. benches/hbt_wires.tcl now writes the same eight resistors into a copy of whatever extracted netlist signoff hands it. It finds T1, T2, T5 and T6 by their base and emitter nets rather than by name, runs the ac and noise decks on the copy and on the extracted netlist, and prints the copy's figures with the differences. No row names it, so signoff runs it only on request (`signoff sim signoff/tia.toml hbt_wires --corner tt_27`). It leaves Q1's landing out, because that moves only the supply current. On commit c876f6b it gave:

| Netlist | Corner | ZT (dBOhm) | BW (GHz) | GD variation (ps) | GD from 1 MHz (ps) | in_avg_pa | sens_uapp |
|---|---|---|---|---|---|---|---|---|
| extracted | tt_27 | 57.514 | 10.206 | 7.441 | 8.804 | 7.951 | 17.790 |
| with the wires | tt_27 | 57.476 | 10.032 | 7.372 | 8.960 | 8.071 | 18.184 |
| extracted | slow_125 | 58.133 | 9.015 | 9.503 | 33.013 | 9.473 | 21.996 |
| with the wires | slow_125 | 58.093 | 8.875 | 9.495 | 33.114 | 9.604 | 22.439 |

The wires add 0.12 and 0.13 pA/sqrt(Hz) to the averaged noise, against 5.5 pA/sqrt(Hz) of margin. As a hand check, T1's and T2's base wires alone (5.45 Ohm, 0.30 nV/sqrt(Hz)) referred to the input through RF at low frequency and through about 100 fF at high frequency add 0.86 pA/sqrt(Hz) in power over the band, or 0.05 pA/sqrt(Hz) on 7.95. A run with only those two resistors gave +0.047 pA/sqrt(Hz).

The committed script does not reproduce the ac differences of the earlier copy. Run on a clone of commit a21a0aa, it gives the extracted figures of the table above exactly, but the copy loses 0.038 dB and 0.17 GHz where the earlier copy lost 0.12 dB and 0.09 GHz. Runs with one group of resistors at a time put -0.19 GHz on the input pair's emitters, -0.13 GHz on the output followers' emitters, and +0.07 and +0.09 GHz on the input and follower bases. The earlier script also rebuilt the vss network from Magic's unreduced resistor file, and it was not kept, so we could not tell which part of it made the difference. Both copies cost under 0.2 GHz against 1.5 GHz of bandwidth margin at slow_125.

## Benches

- benches/ac.sp prints the part of (v(outp) - v(outn)) / i(in) at 100 MHz that is in phase with a correct output, floored at 0 dBOhm, so a swapped or shorted output prints a failing figure. The band is swept in two parts split at 100 MHz, because a decade sweep from 1 MHz has no point at 100 MHz, and the part above it runs at 200 points a decade so that the delay at its ends is taken closely. The -3 dB point is the first crossing above 100 MHz, interpolated on a log scale, and a response with no crossing prints a bandwidth of 0. The group-delay variations run from 100 MHz and from 1 MHz to that point.
- benches/noise.sp runs `.noise` of v(outp, outn) with the photocurrent source as input, the 100 fF source and the 100 fF loads of the ac bench, at 100 points a decade from 1 MHz to 20 GHz. It integrates the square of ngspice's input-referred density with trapezoids in the deck, cutting the step that holds each band edge at the density interpolated there. in_avg_pa is the square root of that power from 1 MHz to 7 GHz over the band, and sens_uapp is 2 Q times the square root of the power from 1 MHz to 14 GHz, with Q = 7.035. Two hazards set this form, and we checked both with probe decks on the one-resistor case of the bench's tests. A `noise ... dec` sweep stops at its last whole step below the stop frequency (13.80 GHz at 100 points a decade and 12.59 GHz at 10 for a 14 GHz stop, where `ac` ends on 14 GHz), so the sweep runs past 14 GHz and the deck refuses one that does not start on 1 MHz or end above 14 GHz. ngspice's own inoise_total was 0.5 % above the exact integral to 14 GHz on the flat case at 100 points a decade and 8.6 % above it at 10 points, and it is not used. The deck refuses a run whose noise power is zero or not a number, because a netlist line that ngspice drops with a warning, or outputs with no gain, would otherwise print a zero that meets the row.
- benches/dc.sp prints the supply current and the differential offset at the operating point with no input.
- benches/vce.tcl finds every npn13G2 in the netlist it is given, in nested subcircuits too, and writes a deck that holds the mean photocurrent (ipp/2) at the operating point and then runs a PRBS7 burst of 127 bits at 10 Gbit/s between 0 and ipp, starting from that point. Each device's VCE at the operating point is the first point of the transient, and its peak is the largest value over the whole run. The transient uses the trapezoidal rule at a 5 ps maximum step. Gear at the same step read the output follower's peak 4 mV high at slow_125. The bench refuses a run whose supply current at the operating point is below 1 mA, because the bias cell's zero-current state is also a DC solution (row D3 of the review table) and a live block draws at least 8 mA.

The bench used to ramp vdd over 10 us from zero with `uic` and settle to 14 us at a 1 ns step before the burst, which took 46 s a run on a quiet core against 7 to 9 s now. We ran the new bench on the header and extracted netlist of each of the 57 vce runs (27 corner and ipp points and 30 mismatch samples) of the two-core run on commit 7b38fa0 below, and compared it with the old bench's per-device lines in the same folders. Every one of the 16 devices agrees within 1.61 mV at every point, both at the operating point (within 0.01 mV) and at the peak, and the new figure is never lower. The largest difference is T5's peak at fast_27 with 400u. Against a 1 ps step at that point the new bench reads 2.0 mV high and the old one 0.4 mV high.

- benches/sinks.tcl finds every sg13_hv_nmos finger whose gate is on nb and whose drain is on `tail`, f1, f2, `outn` or `outp`, in nested cells and in the pieces of an extracted net. It runs two operating points in one ngspice run, with no input and with 400 uA into `in`, reads each finger's vds, vdss and current from the PSP model and prints the least VDS - vdss as sink_margin_v, with one line per finger in its log. It refuses a run with no sink on one of the five drain nets, a value that is not a number, or a supply current below 1 mA.

- benches/startup.tcl runs three transients per corner with the 30 nA leakage into `pg`: the 10 us ramp of vdd, a 1 ms ramp, and the 10 us ramp with `su` held low through a 1 mS conductance for 20 us after it and then released. Each run goes on for 20 us after the end of its ramp or its release. The settling reference is the supply current at an operating point held on the live state. A first operating point pulls 10 uA from `pg`, which starts the cell at every corner, and its bias nets seed the nodesets of the reference, with the leakage, and of the dc bench's operating point, without it. The reference must lie within 0.5 % of the latter, and v(rs) at both points must be above 50 mV (the dead state has none). A run counts as started only when v(rs) ends above half its value at the reference. The held run fails if v(rs) reaches 5 % of that value while `su` is held. A run that ngspice aborts, interrupts or cuts short fails. Any failure prints a settle time of 1000 us. Otherwise the bench prints the longest time from the end of a ramp or the release until the supply current stays within 2 % of the reference. The transients use backward Euler at reltol 1e-5 with a 100 ns step bound. The trapezoidal rule stopped with "Timestep too small" 10 to 30 ns after the release at the hot corners, and at the default reltol, or with a 200 ns bound, the slow ramp stopped where the start-up let go with MND at 1u/2u.
- At the live reference without the leakage benches/startup.tcl also prints su_v, the voltage on `su`, which the project's row startup_release holds at 0.2 V or less at every corner. MSU alone at 2.3 V of drain voltage passes 0.41 nA at 0.2 V of gate voltage with the ff section at 125 C, the most of the nine mos sections and temperatures (a one-device sweep on this machine, not kept), so a start-up that meets the row draws less from `pg` than the stated leakage. With ramp_only = 1 (SIGNOFF_RAMP_ONLY) the bench runs the 10 us ramp alone, the startup row's own run, which the mismatch rows at fast_slow_passives_m40 ask for because the release and the slow ramp cost several times the 10 us ramp. Backward Euler at a 100 ns step damps any ring of the start-up loop, so the settle time does not show one. On the extracted block of commit 03d741e (MND at 1u/2u) at fast_slow_passives_m40 every one of the 30 samples settled on the 10 us ramp, while su_v was 0.31 to 1.12 V, and only su_v failed its row.

tests/bench_ac.test runs the ac deck on two netlists with known answers (one pole at 5 GHz, and two poles with Q = 1 whose delay peaks inside the band) and checks that the reference point is 100 MHz, that transimpedance, bandwidth and group-delay variation lie within 2 % of the hand calculation, and that swapped outputs print a failing transimpedance.

tests/bench_noise.test runs the noise deck on netlists with known answers, each within 2 % of a hand calculation: one 1 kOhm resistor as the only noise source (4.071 pA/sqrt(Hz), 6.778 uApp), two halves that both reach the differential output while the signal enters one input (twice the power, where a reading of outp alone gives once), and an input whose voltage noise is referred through the 100 fF source, so the density rises as f. On the last case a band that stops at the last sweep point below 7 or 14 GHz reads 1.8 or 2.1 % low, so both figures are held to 0.3 % there. Copies of the deck with the sweep ending just past and just below 14 GHz, or starting above 1 MHz, pass and fail as they must, and a missing, a garbled and a dead netlist fail. The tests judge ngspice's output by the engine runner's error rules, so a netlist line that ngspice drops with a warning fails even where the rest of the case still prints a figure. Copies of the deck with the edge interpolation left out, with a single-ended output, with the average taken over the wide band or with the sensitivity 3 % high each fail at least one test (tried by hand, not kept as tests).

tests/vce.test checks the vce bench's parsing (split nets, nested cells, comments, short lines and an npn13G2 that is not an instance), its worst pick, the deck's source and loads, and the supply floor on both sides. It runs the whole bench on five netlists:

| Case | Expected |
|---|---|
| VCE held at vdd - 2.0 V | 1.300 V |
| a device in a nested cell held at 1.6 V | 1.6 V, that device named worst |
| VCE equal to the photocurrent through 1 kOhm, ipp 400u | 0.200 V at the operating point, 0.400 V at the peak |
| 0.5 mA from vcc | refused by the supply floor |
| two unequal sources on one node | refused, ngspice finds no operating point |

## Faults

Each fault is a patch applied by signoff to a copy of the project, and each entry must turn a passing check into a failing one. The build reads only design/tia/tia.sch (drawn from tia_start.spice) and the engine reads only design/tia/sizing.tcl, and tests/sizing.test holds the two equal. A fault in the drawn block therefore patches the schematic and its source netlist, and the layout where it must be extracted, and never sizing.tcl, whose values the engine predicts from.

| Entry | Patch | Touches | Must fail |
|---|---|---|---|
| rf_tripled | rf_tripled.patch | RF1, RF2 at three times their length in tia.sch and tia_start.spice | spec:bandwidth |
| diode_shorted | diode_shorted.patch | D1 shorted in the schematic and the layout | spec:vce |
| rf_shorted_layout | rf_shorted_layout.patch | a metal strap across RF1 in the layout only | lvs |
| rf_shorted_layout_zt | rf_shorted_layout.patch | the same | spec:transimpedance |
| startup_weak | startup_weak.patch | MSU's drain on vss in the schematic and the layout | spec:startup |
| emitter_cut | emitter_cut.patch | T1, T2 at Nx=1 in tia.sch, tia_start.spice and the layout | spec:noise (listed miss, not caught) |
| emitter_cut_compare | emitter_cut.patch | the same, sizing.tcl untouched | `make compare`, which must print "unlisted miss of noise" |
| noise_factor | noise_factor.patch | lib/elavi/noise.tcl takes the full circuit's noise as one half's | `make compare`, which must print "unlisted miss of noise" |
| swing_wrong_half | swing_wrong_half.patch | lib/elavi/size.tcl puts the input current on half 2 of the DC model once the tail is split | `make compare`, which must print "unlisted miss of vce_t1_peak" |
| vce_largest_min | vce_largest_min.patch | lib/elavi/compare.tcl takes the probe's largest VCE with min | `make compare`, which must print "unlisted miss of vce at" |
| vce_t5_sum | vce_t5_sum.patch | lib/elavi/size.tcl adds the output node to T5's collector node for its VCE | `make compare`, which must print "lies outside the characterised" |

## CI time and CPU budget

CI must end within 60 minutes on a two-core machine, and we hold each change to 40 minutes there so that a slower machine still fits. The figures below come from whole `taskset -c 0,1 bash .ci/run` runs on fresh clones, on this machine with no other simulation on those two cores: commit 7b38fa0, before the vce bench was changed, commit 4ee7a78 after it, commit 537ccae with the bias repairs, the sinks and startup benches and the fault startup_weak, commit 89f8968 with the engine's characterisation (in an emptied environment, with a review's ngspice runs on cores 4 to 7 for part of it), commit 8303024 with the noise bench and the fault emitter_cut (in an emptied environment, with other ngspice runs on cores 2 to 4), commit b07fc61 with the engine's model and comparison and the faults emitter_cut_compare and noise_factor (in an emptied environment, with another CI run on cores 4 and 5 for most of it), and commit f3c723c with the crossings, the sizing, its checks and the proof of the sized record (in an emptied environment, with a test run on cores 4 and 5 for a minute of it). Run time is taken from each run folder's command and log files. Every ngspice run is single-threaded and has a core to itself, so run time is CPU time. signoff runs the spec benches two at a time, and runs the faults and their simulations two at a time.

| Part | 7b38fa0 | 4ee7a78 | 537ccae | 89f8968 | 8303024 | b07fc61 | f3c723c | a00f8a8, again | 70c333a |
|---|---|---|---|---|---|---|---|---|---|
| whole run, wall time | 2602 s (43.4 min) | 489 s (8.2 min) | 796 s (13.3 min) | 984 s (16.4 min) | 998 s (16.6 min) | 987 s (16.5 min) | 1158 s (19.3 min) |2278 s (38.0 min) | 2509 s (41.8 min) |
| whole run, user CPU time | 3987 s | 793 s | 1518 s | not taken | not taken | not taken | not taken |not taken | not taken |
| engine characterisation, 9 runs (11 with the crossings), wall time | | | | 181 s | 168 s | 182 s | 184 s |383 s | 234 s (292 runs of the wide grid) |
| spec stage, wall time | 1362 s | 276 s | 537 s | 549 s | 576 s | 532 s | 533 s |1074 s | 1112 s |
| vce, 57 runs | 2601 s (45.6 s a run) | 422 s (7.4 s a run) | 403 s (7.1 s a run) | 428 s (7.5 s a run) | 465 s (8.1 s a run) | 409 s (7.2 s a run) | |798 s | 832 s |
| ac, 39 runs | 88 s | 90 s | 86 s | 95 s | 89 s | 92 s | |158 s | 166 s |
| dc, 39 runs | 20 s | 21 s | 22 s | 24 s | 24 s | 19 s | |31 s | 39 s |
| noise, 9 runs | | | | | 11 s (0.9 to 1.6 s a run) | 12 s | |18 s | 19 s |
| startup, 9 runs | | | 537 s (34 to 142 s a run) | 522 s | 532 s | 504 s | |1101 s | 1120 s |
| sinks, 9 runs | | | 10 s | 9 s | 12 s | 7 s | |14 s | 17 s |
| drc, lvs and pex | 16 s | 22 s | 16 s | 19 s | 16 s | 20 s | || 35 s |
| fault stage, wall time | 1232 s | 204 s | 250 s | 237 s | 240 s | 237 s | 262 s |473 s | 620 s |
| diode_shorted (build, pex and 27 vce runs) | 1231 s | 204 s | 213 s wall, 404 s of simulation | 198 s wall, 377 s of simulation | 213 s wall, 402 s of simulation | 182 s wall | |367 s wall | 381 s wall |
| startup_weak (build, pex and 9 startup runs) | | | 199 s wall, 367 s of simulation | 185 s wall, 339 s of simulation | 186 s wall, 338 s of simulation | 175 s wall | |354 s wall | 429 s wall |
| rf_tripled (build, pex and 9 ac runs) | 25 s | 26 s | 27 s | 27 s | 30 s | 24 s | |44 s | 41 s |
| rf_shorted_layout_zt (build, pex and 9 ac runs) | 21 s | 19 s | 21 s | 21 s | 20 s | 19 s | |33 s | 33 s |
| emitter_cut (build, pex and 9 noise runs) | | | | | 18 s wall, 22 s of simulation | 16 s wall | |27 s | 29 s |
| rf_shorted_layout (build and lvs) | 4 s | 2 s | 2 s | 2 s | 2 s | 1 s | |3 s | 2 s |
| clean `make compare` that signoff runs for the command faults | | | | | | 17 s | || |
| emitter_cut_compare (netlist and `make compare`) | | | | | | 17 s | |37 s | 48 s |
| noise_factor (`make compare`) | | | | | | 17 s | |36 s | 49 s |
| swing_wrong_half, vce_largest_min and vce_t5_sum (`make compare` each) | | | | | | | | | 50 s, 58 s and 41 s |
| `make compare` after signoff, 27 runs | | | | | | 14 s (9 s of ngspice) | 19 s (10 s of ngspice) |35 s (16 s of ngspice) | 62 s in 45 runs (31 s of ngspice) |
| `make size`, 99 runs | | | | | | | 72 s |150 s | 298 s in 121 runs |
| `make size-check`, 8 ac and 8 probe runs | | | | | | | 16 s |53 s | 54 s |
| `make prove`, 11 probes and 55 bench runs | | | | | | | 43 s |55 s | 60 s |

The last two columns are one session's machine, which ran a00f8a8 in 38.0 minutes where the machine of its own session took 19.3 minutes, so the two are compared with each other and not with the columns before them. Both ran at the same time on their own two cores (cores 2 and 3, and cores 0 and 1, of eight), with a timing run of 47626a2 on cores 6 and 7 for most of it. For f3c723c only the stages and the engine's steps were taken, from CI's output and the times of the build folders. All seven runs ended SIGNOFF OPEN with every open item on the pending list, and 46, 46, 135, 280, 298, 416 and 567 unit tests passed (the last four with one listed miss). In the seventh, `make size-check` passed 7 tests with two listed misses and `make prove` found every binding row held at every corner and crossing. Every fault was caught in the first four. In the fifth and sixth, emitter_cut was not caught, as the review of the plan expected, and it is listed on the pending list. The vce figures of the second run lie within 1.61 mV of the first and never below them. The third run's figures are in the section on the figures after extraction.

Before the vce bench changed, diode_shorted ran its 27 vce runs one after another on one core for 20 minutes, while the other three faults ended within a minute on the other. The builds of the fault copies redo only what the patch touched, and the layout faults skip the device cells (0.5 s against 2.6 s).

In the run of commit 537ccae, with MND at 1u/2u, the startup bench cost 34 to 43 s a corner, except at the cold and slow corners, where the cell and the start-up went through a relaxation oscillation on the 1 ms ramp before the cell started (tt_m40 65 s, slow_27 104 s, slow_m40 142 s). It took 537 s for nine corners against the 360 s it was allowed. startup_weak takes 19 to 48 s a corner (367 s), because the dead cell neither snaps on nor oscillates.

The project corner fast_slow_passives_m40 and its mismatch rows add one corner to every bench and 30 runs of the startup bench's 10 us ramp. We took their cost from the spec stage of a two-core run of commit 200c981 on a fresh clone (`taskset -c 0,1 bash .ci/run` in an emptied environment, alone on the machine), which was stopped in that stage to run the final commit. This machine was slower that day than in the runs above: the vce bench took 14.4 s a run (866 s for 60 runs) against 7.2 to 8.1 s before. The startup bench took 74 to 117 s a corner (95 s at the new corner), where the ramps no longer cycle at the cold corners, and 22 to 31 s a sample on the ramp alone (491 s for the first 21 samples). The new corner costs about 150 s of CPU in the spec stage (startup 95 s, three vce runs 43 s, ac, dc and noise about 10 s) and about as much again in the faults that run the startup, vce and ac rows there. The 30 samples cost about 700 s. Together that is about 1000 s of CPU, or 8 to 9 minutes of wall time on two cores. The whole run's time on the final commit is not in these notes, because that run was made after they were written.

### Budget

Each bench and fault still to come is charged below. The estimates for the new benches come from one-core runs on the extracted netlist at slow_125 on commit 4ee7a78: a `.noise` sweep of 431 points took 1.6 s, and a transient of two PRBS7 patterns from the operating point at a 5 ps step took 17 s.

| Part | Runs | Allowed CPU time | Two-core wall time |
|---|---|---|---|
| now, whole run (537ccae) | | 1518 s | 13.3 min |
| noise bench (built, 8303024) | 9 | 11 s | 0.1 min |
| s22 bench | 9 | 60 s | 0.5 min |
| eye bench, 15u and 400u | 18 | 400 s | 3.5 min |
| engine characterisation (built, 89f8968) | 9 | 362 s | 3 min |
| engine hand checks (built) | 4 | 2 s | |
| engine comparison, `make compare` after signoff (built, b07fc61) | 27 | 28 s | 0.2 min |
| emitter_cut against the noise row (built, 8303024) | 9 | 25 s | in the fault stage |
| emitter_cut_compare and noise_factor, and the clean `make compare` that signoff runs before them (built, b07fc61) | 81 | 100 s | in the fault stage |
| characterisation of the two crossings (built, f3c723c) | 2 | 4 s of wall time on two cores, set by the 125 C decks | |
| `make size`, `make size-check` and `make prove` (built, f3c723c) | 181 | 262 s | 2.2 min |
| total | | about 2780 s | about 24 min |
| wide characterisation, 842 points a case in decks of 40 (built, 70c333a) | 286 to 292 | 149 s less wall time than the narrow grid on the same two cores | -2.5 min |
| `make compare` with the probes at 400 uA and the vce bench's operating point, after signoff and in the seven command-fault runs (built, 70c333a) | 18 a run more | about 27 s more a run | about 1.5 min |
| swing_wrong_half, vce_largest_min and vce_t5_sum (built, 70c333a) | 45 each | about 150 s | in the fault stage, 2.5 min with the longer compare |
| `make size` with the burst of the vce bench in each round and the wider margins (built, 70c333a) | 22 more | 148 s more | 2.5 min |
| total on the machine of 70c333a | | | 41.8 min, against 38.0 min for a00f8a8 there |

The range of the engine's characterisation (0.3 to 1.4 V and up to 10 mA) costs less than the narrow grid did, because decks of 40 points settle at 125 C in a few seconds where one deck of 230 points took minutes. The comparison's hold on the operating point and the three faults that guard it cost about 4 minutes of two-core wall time on the machine of 70c333a, and the sizing's burst margin 2.5 minutes, most of it in a second search whose wider margins refuse 175 more candidates one by one in Tcl. The whole run there took 41.8 minutes, 1.8 minutes over the 40 that we hold to, on a machine that takes 38.0 minutes for the code before the change. That stood on the pending list as budget:ci until the runs of commits 555eeb7, 81de880 and 3786828 on a quieter machine took 21.8, 22.0 and 29.2 minutes. The startup bench, 1120 s of it, is the largest share, and the sizing's search is replaced by the screened front of the next issue, whose aim is 5 minutes on two cores.

The sizing's front replaces the least-current search. In the two-core CI run of commit 3786828 on a fresh clone (1750 s, 29.2 min, in an emptied environment, with a noise-breakdown run and the session's tests on other cores for part of it) `make size` took 615 s of wall time against 175 s for the search in the run of commit 81de880 on the same machine (1321 s, 22.0 min), so the front adds about 7.3 minutes. The run of commit 555eeb7 there took 1309 s. The front's 2232 full judgements and 24785 case evaluations are Tcl on the two workers, and its 72 ngspice runs (11 probes, two rounds of 55 less the second round's, and 6 noise runs on the window's points) cost little. Its aim of 5 minutes on two cores is missed, and stands on the pending list as budget:size. The counts differ by one set and about 0.4 % of the case evaluations from the eight-core run of the same code, because each worker tries first the case that last refused on it, and which figure refuses first decides whether a set is refused at once.

| Part | 555eeb7 | 81de880 | 3786828 |
|---|---|---|---|
| whole run, wall time | 1309 s (21.8 min) | 1321 s (22.0 min) | 1750 s (29.2 min) |
| engine characterisation | 167 s | 160 s | 151 s |
| spec stage | 490 s | 497 s | 491 s |
| fault stage | 328 s | 335 s | 336 s |
| `make size` | 169 s, 121 runs | 175 s, 121 runs | 615 s, 72 runs, 2232 sets judged in full |

The noise bench adds 11 s of CPU to the spec stage and emitter_cut about 25 s to the fault stage (3 s of build, pex and 22 s in nine noise runs), so together they add about 0.3 minutes of two-core wall time. The fault stage is set by its longer lane. diode_shorted and startup_weak now fill about 3.5 minutes each, and the faults still to come add about 3 minutes of CPU.

The characterisation's CPU time is taken as about twice its two-core wall time. In the CI run of commit b07fc61, `make compare` took 14 s of wall time after signoff, 9 s of it in 27 ngspice runs on the two cores and the rest in the engine's own Tcl for both models at nine corners (26.7 s of wall time and 32.9 s of CPU in a run of commit 2474dfe on two cores that other runs shared). signoff runs a command fault's command once on a clean copy and once on each patched copy, so the two engine faults cost three such runs of 17 s each, about 100 s of CPU in the fault stage at most, against the 300 s they were allowed. The copies reuse the characterisation tables, because make remakes them only from the characterisation's own sources. The sizing, its checks and the proof add 131 s of wall time after `make compare` in the CI run of commit f3c723c, about twice that in CPU time because their ngspice runs fill both cores: 72 s for `make size` (11 probes, then two rounds of 44 runs, and the model in Tcl), 16 s for the replica sweep of `make size-check` and 43 s for `make prove` (11 probes and five benches at eleven cases through `signoff sim`, the vce bench 21 s of it). The two crossings add two characterisation decks at -40 C, which run beside the 125 C decks that set the stage's time. These times are for this machine's cores. A slower two-core machine stretches every line in proportion, and the 24-minute total leaves room for a machine about one and a half times as slow inside 40 minutes, and more than twice as slow inside 60.
