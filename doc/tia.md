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
