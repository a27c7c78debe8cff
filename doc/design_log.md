# Ingmix design log

This log keeps each design failure met while building Ingmix, with its cause and its fix, and the records that the design reviews asked for. Every figure names the run that made it. The first cut's figures come from the schematic, and its runs name scripts/run_block.sh, the block runner of that release, which `signoff sim signoff/ingmix.toml block_NAME --corner C` has replaced. Each figure of release two says whether it comes from the schematic or the extracted core.

## First cut at the typical corner

### Load VSG at ss_cold

The plan sized the load PMOS for about 0.3 mA at roughly 100 to 130 um of width. The load bench at ss_cold (`scripts/run_block.sh load ss_cold`) gave a VSG of 0.98 V against the 0.95 V budget, because the pfet_01v8 threshold at L = 0.15 um is 0.92 V at ss_cold, not the 0.65 to 0.75 V seen at tt. A longer device does not help, since the threshold rises with L (0.76 V at 0.16 um, 0.90 V at 0.22 um, at tt).

Fix: the load is 320 um wide (ten 32 um instances a side), for a VSG of 0.93 V at ss_cold. Its gm rose to 5.6 mS there, so Cex went from 70 to 90 pF a side to keep gm/(2 pi C) under 10 MHz.

### Low-range peaking of the load

With 10 pF shunt DC blocks the low range showed 0.9 dB of impedance peaking at tt (`scripts/run_block.sh load tt`). The corner of Rsh/2 with its DC block sat near 8 MHz, above the load pole, so the impedance bumped between the two.

Fix: 30 pF DC blocks a side. The worst peaking is now 0.19 dB at ff_hot.

### Switch sizing rule

The plan asked for switches that steer fully with 0.1 V (Vfs = sqrt(2I/beta) at most 0.1 V). At 0.15 mA that needs a gm/Id of about 28, beyond the weak-inversion limit at any width. The quad uses 40 um devices, which steer 85 % of the current at 0.1 V and 94 % at 0.15 V (`scripts/run_block.sh core tt`). The LO chain delivers about 0.55 V peak differential instead, so the rule is not binding.

### Buffer gain margin

With 4 pF input coupling, A_buf read 0.710 at ss_cold (`scripts/run_block.sh if_buffer ss_cold`), because the coupling cap divides against the follower's gate. Fix: 6 pF, for 0.714.

### RF balun bias mirrors

The first PMOS reference mirror of the balun (W = 2 against 4 um at L = 0.15 um) gave 39 uA instead of 50 uA, from narrow-width effects and DIBL at unequal VDS. Fix: the CS device, its reference and the mirror moved to L = 0.3 um with near-equal widths.

### Gm current from its replica

The Gm replica runs at 0.72 V of VDS against 0.28 V on the Gm devices, which left the Gm current 2.5 % low (0.585 mA). Fix: the replica's Rs unit is 4 % longer, which gives 0.600 to 0.603 mA at all three corners (`scripts/run_block.sh gm CORNER`).

### Balun-to-Gm high-pass

The plan's high-pass near 200 MHz was to cost 0.2 dB at 932 MHz. The Gm gates load the coupling cap with 0.38 to 0.44 pF, so a first build with 1.15 pF and 867 ohm lost 2.9 dB at 932 MHz and gave only 9.5 dB of rejection at 40 MHz. Fix: 1 pF with 525 ohm bias resistors, for 14.3 dB at 40 MHz at tt, with the balun loads raised to 200 and 235 ohm so A_b is still 2.0 at the Gm gates. The 932 MHz loss is now 3.4 dB and is made up in the loads. It is not the plan's 0.2 dB, and this is recorded as such.

### LO balun drive imbalance

lo_p and lo_n differ in amplitude (0.545 against 0.646 V peak-to-peak at tt) and their crossings are skewed by 6 to 9.5 degrees (`scripts/run_block.sh lo_balun tt`). The pair is driven from one side with the other gate AC grounded, so the driven device also carries the tail's body-effect and capacitive current. Doubling the pair width reduced the skew from 8.6 to 6.8 degrees at tt. The differential drive is clean (49.6 % duty cycle) and 1.0 to 1.2 V peak-to-peak at every corner, so the imbalance stays as it is.

### Gm in triode at the operating point

The first bias bank set the switch gate bias one replica VGS above 0.13 V, on the reasoning that the LO swing lifts the quad's source node. The headroom run (`make headroom`) then showed the x nodes at 0.18 V at tt with the LO idle, and the Gm devices 35 mV short of saturation. Fix: the replica's resistor went from 1.3 to 2.35 kOhm, so x sits at 0.25 to 0.28 V with the LO idle and every Gm device keeps 54 mV above Vdsat at every corner.

### Range step

The core's first Rd of 720 ohm with its switch gave a Gm step of only 2.3 dB against the Gm block's Rs (`scripts/run_block.sh gm tt`). Fix: Rd halves of 250 ohm, about 550 ohm with the switch, for a 3.0 dB Gm step. The conversion bench then gives a 5.6 dB range step at tt.

### LO feedthrough with mismatch

The first whole-mixer run of the conversion bench (`signoff sim signoff/ingmix.toml conversion --corner tt`, 8 mismatch samples) gave -54 dBc of LO feedthrough on the nominal netlist but -29.8 dBc on the worst sample, against the -40 dBc stretch row. Mismatch of the two quad tails (Gm and bleed devices) leaves an LO-rate current at the IF nodes, where only the node's own 0.37 pF rolled it off, near 550 MHz. Fix: a 0.5 pF differential cap across out_p and out_n, as two MIM units facing opposite ways, puts the pole near 150 MHz. The same run then gives -41.4 dBc on the worst of the 8 samples. The cost is 0.2 dB of gain at 44 MHz in the high range, and the range step at tt fell from 5.64 to 5.42 dB, because the pole takes less from the low range's lower impedance.

### Bench faults

- The load bench first lost its high-range figure when the low-range sweep reset the plot. It now carries the figure in a variable.
- The noise estimate first read only the resistors' entries, because ngspice names the MOSFET entries with dots. It now reads every device's total and fails when the totals do not add up to the whole output noise.
- On the extracted core the noise bench found no entry for the load R, whose name the extraction renumbers, and the CI run of release two's first commit left noise_figure unmeasured. The bench now carries a 1 GOhm reference resistor at out_p, whose noise enters where the load R's does, and the estimate takes the IF transfer from it. At tt on the schematic the figure moved from 15.33 to 15.38 dB (`signoff sim signoff/ingmix.toml noise --corner tt --schematic`, before and after).

## Release two, the drawn core

### One device of each kind first

Before the rest of the core was drawn, one nfet row of two fingers, one pfet row with shorted dummies, one 30 um MIM unit and one res_high_po of each of the five kit widths were drawn alone and put through `signoff extract` and the DRC of signoff. Each passed. What they showed:

- A res_high_po drawn by Magic's generator with the schematic's l extracts under the fixed-width name (res_high_po_1p41 and so on) with that same l, and LVS matches it. The generator adds the heads itself, so no length is added in the schematic.
- The fingers of one device merge in LVS, and a dummy with gate, source and drain joined is dropped.
- The rules that the first devices broke were licon.9 (a poly contact at least 0.235 um from p diffusion), the first-metal minimum area of 0.083 um2, Magic's capm.11 (other third metal at least 1.34 um from a capm), capm.2b (bottom plates 1.2 um apart), the 0.085 um of second metal that a via2 needs on one axis, and Magic's LU.2 (p taps within 15 um of n diffusion).

### Layout faults that LVS found

The whole core first passed DRC but not LVS. Each fault below was found with `signoff run signoff/core.toml --only drc,lvs` and mended in layout/core.py.

| Fault | Cause | Fix |
|---|---|---|
| x_p shorted to x_n | The cross-coupled quad puts x_p above x_n in one column and x_n above x_p in the next, so the two rows' source leaders overlapped between the rows | The lower row is shifted by one strip (0.65 um), so its leaders pass between the upper row's. Every switch has one unit in each row, so the shift moves all four alike and the centroids still coincide |
| out_p shorted to out_n | The same overlap between the two load rows | The same one-strip shift of the lower load row |
| out_n shorted to VSS | The VSS track was placed half a track, not one pitch, below the lower out_n track | One pitch |
| range_low shorted to range_high | Both switch rows dropped their gates at one x | The shunt switch drops 0.8 um further out |
| Csh top plates open from Rsh | The fourth-metal bar from the resistor head stopped 0.4 um short of the array's column | The bar runs 0.4 um into the column |
| The lower load row's VDD reached VDD only through its n-well | Its source strips reach a VDD track that joined the Cex plate only through the well taps, which signoff's LVS refuses | The VDD trunk on fourth metal also lands on the Cex plate |
| out_n shorted to VSS after a pole cap resize | The pole cap's bottom-plate tab sat at its outer corner, where a smaller cap put it on the quad tap's VSS drop | Both tabs sit on the inner side at a fixed place |
| The quad sat 2.1 um left of the centre line, so out_p and out_n were not mirrored | The quad's row length was typed by hand for an older finger count, 6.5 um against the drawn 4.4 um. LVS and DRC passed, and each switch's centroid still coincided, so only a reading of the script found it | Every row length now comes from Row.span, the same count that draws the row |

The script now also refuses to write a layout in which any nwell, diff, tap, poly, li, first or second metal shape touches a MIM unit (review cases L3 and L7).

### Area

The drawn core is 158,930 um2 (core.area_um2 of `signoff run signoff/core.toml`), 0.16 mm2, most of it the 100 Cex units and the two 16-unit Csh arrays beside the devices.

### MIM units and the other blocks' MIM

Cex is 50 units of 30 um (1.82 pF each, 91 pF) a side and Csh 16 units (29.2 pF) a side, each its own instance (review case L1). The other blocks still hold MIM above 30 um on a side. They are to be cut into units when those blocks are drawn.

| Block | Instance | Side | Value at tt |
|---|---|---|---|
| bias | XCnref, XCpref, XCvsw | 31.5 um | 2.00 pF each |
| if_buffer | XCref, XCgate | 31.5 um | 2.00 pF each |
| if_buffer | XCc_p, XCc_n | 54.62 um | 6.00 pF each |
| lo_balun | XCin, XCgate_ref | 31.5 um | 2.00 pF each |
| rf_balun | XCcouple | 32 um | 2.07 pF |

### Resistor widths

Every res_high_po of the IP now has one of the kit's widths (review case L2), with its length solved on a 0.01 um grid for the resistance that an ngspice operating point at tt gave for the old size. Each one lands within 0.1 % of it. Two um bodies became 2.85 um, so that matching gets no worse, and 0.5 um bodies became 0.69 um. The 50 ohm LO termination became four 5.73 um instances in parallel, which keep its 20 um of width. The block benches at tt moved by less than 0.1 % in every figure (`signoff sim signoff/ingmix.toml block_gm --corner tt` and the same for block_bias, block_rf_balun and block_lo_balun, before and after). The RF balun's loads now carry 2 mA in 5.73 um, 0.35 mA per um against 0.25 before. No rule of either deck bounds it.

### Gain step

The step was 5.12 dB at ff_hot against the 4.5 dB floor, and the drawn Csh arrays take gain from the high range only (review case L3). Two routes were run on the schematic with `signoff sim signoff/ingmix.toml conversion --corner C --samples 0`.

| Route | tt | ss_cold | ff_hot | Cost |
|---|---|---|---|---|
| Rsh halves from 1.96 to 1.56 kOhm | 6.09 dB | 6.26 dB | 5.76 dB | low-range peaking at ff_hot rose from 0.31 to 0.85 dB |
| Rdeg halves from 246 to 165 ohm | 6.08 dB | 6.31 dB | 5.70 dB | high-range gain 0.6 to 0.7 dB higher |

The design takes the second route. Rdeg halves of 150 ohm would add about 0.15 dB more. On the extracted core the step is 0.3 to 0.6 dB smaller than on the schematic (5.41 to 5.70 dB), because the Csh arrays' bottom plates hang 0.22 pF on each side of the open shunt switch, behind Rsh.

### Load peaking on the core alone

signoff/core.toml judges the core alone with benches/core_load.sp, whose Gm and buffer are stand-ins of the impedances that an ac run of their schematics gives at tt. Its first version held the quad hard switched (lo_p at 1.2 V, lo_n at 0.9 V). With that, the extracted core peaked 1.14 dB at ss_cold against the 1 dB of load_stability, where the schematic core gave 0.54 dB (`signoff sim signoff/core.toml core_load --corner ss_cold`, with and without `--schematic`). The peak is the plateau near 10 to 20 MHz against the value at 44 MHz, which the IF pole already lowers, and the drawn wiring adds about 0.2 pF a side to that pole.

| Attempt | Pole caps | Quad | ss_cold | Other effect |
|---|---|---|---|---|
| 1 | 0.26 pF | hard switched | 1.14 dB | |
| 2 | 0.21 pF | hard switched | 0.90 dB | LO feedthrough -39.6 dBc on the worst of 8 samples, over the -40 dBc stretch limit |
| 3 | 0.17 pF | hard switched | 0.73 dB | not run for LO feedthrough |
| 4 | 0.26 pF | resting balanced | 0.69 dB | |

The row now rests the quad balanced with both gates at 1.0 V, as the specification's own load bench does with the LO idle, and the pole caps stay at 0.26 pF for the LO feedthrough. The hard-switched figure of 1.14 dB is kept here because the balanced bench judges a quieter state of the quad.

### Extracted core against its schematic

Each bench of signoff/ingmix.toml ran once on the extracted core, in the CI run of release two (`signoff run signoff/ingmix.toml` on a clean clone of commit 92787da). The schematic column holds runs of the same version with `--schematic` or `signoff sim ... --samples 0` on the schematic core. Supply rejection was not rerun on the schematic of this version. Its figure there is the first release's.

| Figure | Corner | Schematic core | Extracted core | Moved |
|---|---|---|---|---|
| Conversion gain, high range | tt | 15.23 dB | 14.82 dB | -0.41 dB |
| Conversion gain, high range | ss_cold | 17.90 dB | 17.37 dB | -0.53 dB |
| Conversion gain, high range | ff_hot | 12.47 dB | 12.18 dB | -0.29 dB |
| Gain step | tt | 6.08 dB | 5.64 dB | -0.44 dB |
| Gain step | ss_cold | 6.31 dB | 5.70 dB | -0.61 dB |
| Gain step | ff_hot | 5.70 dB | 5.41 dB | -0.29 dB |
| IIP3, low range | ss_cold | -6.05 dBm | -6.15 dBm | -0.10 dB |
| S11, high range | ss_cold | -15.42 dB | -15.42 dB | none |
| Load peaking | ss_cold | 0.35 dB | 0.77 dB | +0.42 dB |
| Load peaking | ff_hot | 0.31 dB | 0.37 dB | +0.06 dB |
| Noise figure, estimate | tt | 15.38 dB | 15.43 dB | +0.05 dB |
| Supply rejection, worst of 16 | tt | 49.2 dB (first release) | 45.0 dB | -4.2 dB |
| LO feedthrough, worst of 8 | tt | -41.4 dBc (first release) | -40.7 dBc | +0.7 dB |

The low-range gain hardly moves (9.15 to 9.18 dB at tt), so the high range carries the whole loss. Its cause is the Csh arrays' bottom-plate capacitance, which loads each side through Rsh while the shunt switch is open, as review case L3 foresaw. The load's plateau near 10 to 20 MHz now stands further above its 44 MHz value, because the wiring adds about 0.2 pF a side to the IF pole.

## Release three, the model

The figures below come from `signoff sim signoff/ingmix.toml model --corner tt,ss_cold,ff_hot --samples 0`, the model bench alone, on the core's extraction and the other blocks' schematics, unless a paragraph names another run.

### Model gain from ideal current sources

The first model bench drove the quad with ideal current sources at the x nodes for its switching gain and took the front end's transconductance from an .ac with the quad held switched. The model's gain came out 0.56 dB above the whole chain's in the high range at tt, and 0.48 dB in the low range, against 0.5 dB. A whole-chain transient with ammeters between the Gm and the core showed where it went. During switching the Gm delivers 7.05 mS of RF loop current per pin volt into the core, 0.6 dB less than the 7.58 mS that the .ac gave. The switching gain, referred to that delivered current, agreed with the current-source run to 0.07 dB. The RF current that is lost charges the x nodes while the switches change over, and the Gm's output impedance decides how much of it, which an ideal current source hides.

Fix: the quad run drives the real Gm at its gates, and its switching gain is referred to the Gm's Norton current, the short-circuit transconductance from the .ac times the gate voltage of the run. That left 0.47 dB in the high range. The balun's gain to the Gm gates was 3.91 with the x nodes shorted, 3.75 with the Gm driving the quad held switched and 3.71 in the whole chain, because the x nodes' swing puts Miller load on the gates. The .ac now takes the balun's gain with the quad held switched and the Gm's transconductance with the x nodes shorted. The model's worst error is 0.18 dB, at ss_cold.

### Supply runs with the quad held switched

The first .ac of VDD held the quad switched, as the load and front-end runs do, and gave 36 mV/V of differential ripple at 40 MHz in the high range, 29 dB of rejection. The balun's two sides take the supply differently (a common-gate side and a common-source side), so part of the ripple reaches the Gm gates as a differential signal. A switching quad sends that current to 888 MHz plus and minus 40 MHz, but a quad held one way passes it straight to the IF. Fix: the supply runs hold the quad balanced, which passes the Gm's common mode as the switching quad does on average and sends its differential current to neither output.

### Model against transistors

| Corner | Model, high | Transistors, high | Model, low | Transistors, low | Worse error |
|---|---|---|---|---|---|
| tt | 14.86 dB | 14.83 dB | 9.12 dB | 9.19 dB | 0.07 dB |
| ss_cold | 17.28 dB | 17.37 dB | 11.49 dB | 11.67 dB | 0.18 dB |
| ff_hot | 12.28 dB | 12.19 dB | 6.78 dB | 6.78 dB | 0.10 dB |

The transistor figures are the first window of the bench's own whole-chain transient at -30 dBm. They agree with the conversion bench of the release two CI run to 0.01 dB at tt (14.82 and 9.18 dB).

### Chain transient step

The bench's whole-chain transients cap the time step at 20 ps, where the sign-off decks let it fall to 10 ps. On the schematic at tt the three windows' gains moved by 0.02 dB at a 40 ps cap against 10 ps, and the relative gains by 0.01 dB, because linear interpolation of a 932 MHz tone on a coarse grid reads its amplitude low. A 40 ps cap ran in 71 s where 10 ps took over four minutes. The bench uses 20 ps, where the reading is about 0.01 dB low.

### Compression curve

The model's curve is a cubic that flattens at its peak, with one coefficient a range. The bench fits it to the gains of the whole chain's windows at -18 and -12 dBm, relative to the -30 dBm window. A cubic fits the -12 dBm window within 0.06 dB at every corner and reads 0.02 to 0.24 dB too little compression at -18 dBm, because the chain's gain bends later and then harder than a cubic's.

| Corner | Range | Transistors at -18 dBm | Model at -18 dBm | Transistors at -12 dBm | Model at -12 dBm |
|---|---|---|---|---|---|
| tt | high | -0.68 dB | -0.55 dB | -2.71 dB | -2.72 dB |
| tt | low | -0.38 dB | -0.34 dB | -1.59 dB | -1.59 dB |
| ss_cold | high | -1.12 dB | -0.87 dB | -4.25 dB | -4.31 dB |
| ss_cold | low | -0.54 dB | -0.47 dB | -2.34 dB | -2.36 dB |
| ff_hot | high | -0.49 dB | -0.43 dB | -2.02 dB | -2.04 dB |
| ff_hot | low | -0.29 dB | -0.27 dB | -1.22 dB | -1.22 dB |

`make compression` at tt, which sweeps the whole chain through five levels in ten transients, is compared with the model under Compression record below.

### Supply coefficient

A matched netlist gives almost no differential ripple, and a command bench runs without mismatch at ss_cold and ff_hot (review case L5). The model's coefficient is therefore a bound, stated in model/characterise.py: the matched netlist's differential ripple plus 1 % of the common-mode ripple at the IF pins, both from an .ac of VDD at 40 MHz with the quad balanced. The supply row's worst of 16 samples at tt in the release two CI run, 45.0 dB or 5.6 mV/V, is 0.8 % of the 0.70 V/V of common mode that the extracted netlist shows there, and the 1 % rounds that up.

A transient of the supply bench's stimulus on the extracted netlist at tt, LO switching and no mismatch, gave 0.675 V/V of common mode in both ranges against 0.698 V/V from the .ac, and 3.5 mV/V (high) and 0.1 mV/V (low) of differential ripple against 2.7 and 0.2 mV/V from the .ac.

| Corner | Model, high | Model, low | Supply bench, worst sample |
|---|---|---|---|
| tt | 40.3 dB | 42.9 dB | 45.0 dB |
| ss_cold | 40.3 dB | 43.5 dB | no samples |
| ff_hot | 40.2 dB | 42.2 dB | no samples |

The model's rejection is the coefficient's inverse for a 20 mV tone. It sits 4.8 dB under the worst sample at tt, and 10 dB above the specification's 30 dB at every corner.

### The fault that moves the model

sink_replica_width (tests/faults/sink_replica_width.patch) types the RF balun's sink replica 22.2 um wide for 2.22 um. The balun stays a schematic, so the slip reaches every bench, where a schematic slip in the drawn core would not reach its extraction (review case L6). The balun's block bench at tt (`signoff sim signoff/ingmix.toml block_rf_balun --corner tt` on a patched copy) shows what it does. The common-gate drain rises from 1.41 to 1.76 V, so the common-gate device carries about 0.18 mA for its 2 mA, the balun draws 2.38 mA for 4.16 mA, and S11 rises from -15.6 to -3.3 dB. The match bench reads -3.25, -3.21 and -3.22 dB at tt, ss_cold and ff_hot against -8 dB, so s11_high catches it at every corner in a few seconds. A width typed ten times too small in the common-gate devices left S11 at -11.8 dB, and a decimal slip in the common-gate load resistor at -8.1 dB at ff_hot, so neither serves as the fault.

The model bench on the patched copy at tt (`signoff sim signoff/ingmix.toml model --corner tt`) moves the model as follows:

| Figure | Design | With the fault |
|---|---|---|
| frontend_high_s | 8.46 mS | 5.04 mS |
| frontend_low_s | 5.97 mS | 3.54 mS |
| Balun gain to the Gm gates, high range | 3.75 | 2.23 |
| rf_dc_v | 0.373 V | 0.537 V |
| c3_high_per_v2 | 55.6 | 30.0 |
| c3_low_per_v2 | 34.5 | 25.1 |
| Model gain, high and low | 14.86 and 9.12 dB | 10.34 and 4.57 dB |
| Transistor gain, high and low | 14.83 and 9.19 dB | 10.28 and 4.62 dB |
| gain_error_db | 0.07 dB | 0.06 dB |

The model follows the faulted circuit, as it should, so model_gain still passes, and the row that catches the slip is s11_high.

## Crossings record

The locked corners pair slow with cold and fast with hot. `make crossings` runs the conversion bench once, outside CI, at three corners that they miss, each with the resistors and capacitors set against the transistors. The corners are in crossings/ingmix.toml, which includes signoff/ingmix.toml and adds them. The figures below come from that run on the extracted core of release two, with the other blocks on their schematics and no mismatch.

| Corner | Process, supply, temperature, passives | High range | Low range | Step | LO feedthrough | LO drive |
|---|---|---|---|---|---|---|
| ss_hot_lowvdd | ss, 1.62 V, 85 C, low | 12.73 dB | 6.81 dB | 5.92 dB | -53.9 dBc | 0.87 V pp |
| ff_hot_lowvdd | ff, 1.62 V, 85 C, high | 13.18 dB | 8.07 dB | 5.11 dB | -57.3 dBc | 1.18 V pp |
| ff_cold_highvdd | ff, 1.98 V, -40 C, high | 16.81 dB | 11.43 dB | 5.38 dB | -53.5 dBc | 1.34 V pp |

Each crossing meets conversion_gain_high (at least 9 dB) and gain_step (4.5 to 7.5 dB), so none needed mending. The lowest high-range gain is at ss_hot_lowvdd, 3.7 dB above its limit, where the LO drive at the switch gates falls to 0.87 V peak-to-peak. The smallest step is at ff_hot_lowvdd, 0.6 dB above its floor.

## Headroom record

`make headroom` runs one .op of the whole mixer at each corner, with the LO and RF ports idle in 50 ohm, the high range selected and the IF load in place. It prints VDS minus Vdsat for every device of the signal stack. It simulates the schematics, because it probes devices by name and an extraction renumbers them. The table holds its output for release two, with the kit-width resistors and the lower Rdeg. Against the first release, no margin moved by more than 2 mV.

| Device | Role | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| xrf.xmcg1 | balun common-gate | 936 mV | 806 mV | 1116 mV |
| xrf.xmsink1 | balun source sink | 187 mV | 195 mV | 173 mV |
| xrf.xmcs1 | balun common-source | 1203 mV | 1042 mV | 1387 mV |
| xgm.xmgm_p1, xgm.xmgm_n1 | Gm devices | 54 mV | 54 mV | 55 mV |
| xgm.xmbleed_p1, xgm.xmbleed_n1 | bleed sources | 1357 mV | 1223 mV | 1506 mV |
| xcore.xmsw_pp, xcore.xmsw_nn | quad switches | 748 mV | 387 mV | 1115 mV |
| xcore.xmload_p1, xcore.xmload_n1 | active loads | 635 mV | 856 mV | 419 mV |
| xlo.xmin_a, xlo.xmref_a | LO pair | 1056 mV | 915 mV | 1229 mV |
| xlo.xmtail1 | LO tail | 163 mV | 159 mV | 159 mV |
| xlo.xmfollow_p | LO follower | 1098 mV | 1166 mV | 1016 mV |
| xlo.xmsink_p1 | LO follower sink | 433 mV | 236 mV | 658 mV |
| xbuf.xmsf_p | IF follower | 1418 mV | 1307 mV | 1550 mV |
| xbuf.xmsink_p1 | IF follower sink | 155 mV | 130 mV | 166 mV |

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| out_p, the output common mode | 1.077 V | 0.692 V | 1.458 V |
| x_p, the quad's source | 0.270 V | 0.251 V | 0.281 V |
| s_p, the Gm source | 0.115 V | 0.119 V | 0.106 V |
| lo_p, the switch gate bias | 0.987 V | 1.068 V | 0.907 V |
| Load VSG | 0.723 V | 0.928 V | 0.522 V |

Every device is in saturation at every corner at the operating point. The Gm devices have the least margin, 54 mV, and their VDS grows with the LO running, because the LO swing lifts the quad's source node. The .op does not show the LO swing itself. The LO block bench (`scripts/run_block.sh lo_balun ss_cold`) shows the LO follower sinks leaving saturation at the bottom of each LO swing at ss_cold, where the follower output reaches 0.06 V. The differential drive at the switch gates still reaches 1.19 V peak-to-peak there.

## Compression record

`make compression` sweeps the available RF power at tt in both ranges through the whole chain (transistors, LO running, the core's extraction) and prints the conversion gain at each level. The run below was made on release three's design, and took 18 minutes of CPU on one core. The model column runs model/sweep_tb.sv on the parameters that the model bench wrote at tt, at the pin amplitude that the bench's own chain transient measured at each level (interpolated between its three windows).

| Available power | High range, transistors | High range, model | Low range, transistors | Low range, model |
|---|---|---|---|---|
| -30 dBm | 14.82 dB | 14.86 dB | 9.18 dB | 9.12 dB |
| -24 dBm | 14.69 dB | 14.75 dB | 9.11 dB | 9.05 dB |
| -20 dBm | 14.41 dB | 14.53 dB | 8.96 dB | 8.92 dB |
| -16 dBm | 13.72 dB | 13.93 dB | 8.57 dB | 8.55 dB |
| -12 dBm | 12.10 dB | 12.14 dB | 7.58 dB | 7.53 dB |

The high range compresses by 1 dB near -16 dBm and the low range near -13 dBm. The model follows the transistors within 0.21 dB at every level, and its worst is at -16 dBm in the high range, where the chain's gain bends harder than a cubic's. A DC sweep of the Gm half alone would place the clipping of the 0.6 mA Gm current near -12.5 dBm in the high range. Each switch pair carries only the 0.3 mA that the bleed sources leave, so the whole chain compresses about 3.5 dB earlier, which is why the model takes its curve from the whole chain.

## CPU time record

The table below comes from the CI run of release two on a clean clone (commit 92787da), on eight cores. Each run is one ngspice process on one thread, timed from its deck to the last file of its folder, with up to eight at a time, so each is close to its CPU time. They include about 10 s of model loading. Every bench simulates the core's extraction.

| Bench | Runs | Transients a run | Longest run | Mean run | Sum |
|---|---|---|---|---|---|
| conversion | 11 (3 corners, 8 samples) | 2 of 600 ns | 222 s | 202 s | 2225 s |
| supply | 16 (samples) | 2 of 600 ns | 238 s | 215 s | 3445 s |
| twotone | 3 | 1 of 600 ns | 118 s | 116 s | 347 s |
| current | 1 | 1 of 350 ns | 60 s | 60 s | 60 s |
| match, load, noise | 3 each | none | 1 s | 1 s | 10 s |

Before the rest was drawn, one conversion run at tt on the first extraction took 177 s against 98 s on the schematic, both alone on an idle machine with `-j 1` (review case L4). The extraction holds 122 transistors, every finger and dummy, where the schematic holds 30. The quad_cross fault adds one conversion run of 184 s, and signoff/core.toml about 30 s.

CI's shell sums the CPU time of every process it ran with `times`: 104 min 31 s of user and 33 s of system time, 1.75 CPU-hours against the 2.5 allowed. `make test` took 1044 s of wall time, and the whole of .ci/run 1049 s. On 2 cores the same work needs about 53 minutes of simulation. The same runs vary from one CI run to the next. Three CI runs of release two on this machine, with the CPU sum printed, gave 85, 93 and 105 CPU-minutes, and this record keeps the largest.

### Release three

The model bench adds three runs, one a corner. In `signoff run signoff/ingmix.toml --release` on commit 3773f07 each took 3 s for its .ac, 38 to 42 s for the quad transient (400 ns) and 184 to 195 s for the whole-chain transients (two of 960 ns), about 12 minutes of CPU for the three corners, within the 6 minutes a corner that review case L4 set. The sink_replica_width fault reruns the match bench at three corners, a few seconds each. That release run of both configurations, with `make layout` before it, took 1335 s of wall time on eight cores and 122 min 13 s of user and 42 s of system CPU time, 2.05 CPU-hours. The unit tests and `make model-test`, which CI adds, take about a minute more.

CI of commit 1beda02, on a clean clone with an empty HOME and eight cores, exited 0. `make test` took 1247 s of wall time (within the 30 minutes), and its shell counted 116 min 30 s of user and 37 s of system CPU time, 1.95 CPU-hours against the 2.5 allowed. On 2 cores the same work needs about an hour. Both configurations ended in SIGNOFF PASS there, with the same figures as the release run.

A second CI run, of commit 889fe6c (the same benches, with the model bench's runner shared with the datasheet plots), on a clean clone with an empty HOME and eight cores, exited 0 with SIGNOFF PASS for both configurations and the same figures. `make test` took 1405 s, and the shell counted 136 min 52 s of user and 45 s of system CPU time, 2.29 CPU-hours against 2.5. The same work gave 1.95 CPU-hours in the first run. The sum varies from run to run on this machine, and this record keeps the larger. On 2 cores it needs about 70 minutes. The margin to 2.5 CPU-hours is now about 13 minutes of CPU, so the next bench that adds CI time must take some back.


## Release four, figures in operation

Release four makes every figure hold in the state that the mixer runs in, readies the model for chip simulation and starts the layout practice on the core. Its figures come from the core's extraction and the other blocks' schematics, unless a paragraph names another run.

### Time step and settling of the transient benches

Before any bench was added, each transient bench was run at tt with two mismatch samples (`signoff sim signoff/ingmix.toml conversion supply twotone current --corner tt --samples 2 -j 2`) on release three's decks, once as they were (10 ps, 350 ns of settling) and once with a 20 ps step and 250 ns of settling. The limits of the check were 0.05 dB on every figure, and 0.5 dB on supply rejection and LO feedthrough.

| Bench | Figure | Run | 10 ps, 350 ns | 20 ps, 250 ns | Moved |
|---|---|---|---|---|---|
| conversion | gain, high range | nominal | 14.824 dB | 14.831 dB | +0.007 dB |
| conversion | gain, high range | sample 1 | 14.804 dB | 14.811 dB | +0.007 dB |
| conversion | gain, high range | sample 2 | 14.669 dB | 14.677 dB | +0.008 dB |
| conversion | gain, low range | nominal | 9.183 dB | 9.190 dB | +0.007 dB |
| conversion | gain step | nominal | 5.6407 dB | 5.6409 dB | +0.0002 dB |
| conversion | LO feedthrough | sample 1 | -45.41 dBc | -45.42 dBc | -0.01 dB |
| conversion | LO feedthrough | sample 2 | -46.60 dBc | -46.63 dBc | -0.03 dB |
| supply | rejection, worse range | sample 1 | 48.42 dB | 48.48 dB | +0.06 dB |
| supply | rejection, worse range | sample 2 | 46.18 dB | 46.10 dB | -0.08 dB |
| current | supply current | nominal | 11.4413 mA | 11.4414 mA | +0.0001 mA |
| twotone | IIP3, low range | nominal | -4.749 dBm | -4.846 dBm | -0.097 dB |
| twotone | IIP3, low range | sample 1 | -5.081 dBm | -5.207 dBm | -0.127 dB |
| twotone | IIP3, low range | sample 2 | -4.941 dBm | -5.000 dBm | -0.059 dB |

The current bench kept its 100 ns of settling and took the 20 ps step alone. Every figure but IIP3 held. IIP3 missed the 0.05 dB, so two more runs of the twotone bench split the change (`signoff sim signoff/ingmix.toml twotone --corner tt --samples 2 -j 3`).

| Twotone run | nominal | sample 1 | sample 2 |
|---|---|---|---|
| 10 ps, 350 ns | -4.749 dBm | -5.081 dBm | -4.941 dBm |
| 10 ps, 250 ns | -4.832 dBm | -5.195 dBm | -4.988 dBm |
| 20 ps, 350 ns | -4.765 dBm | -5.096 dBm | -4.954 dBm |

The settling, not the step, moves IIP3, because the IM3 products are still settling at 250 ns. The twotone bench therefore steps at 20 ps and keeps 350 ns of settling, and conversion and supply take 250 ns. The noise bench's own gain transient uses the conversion bench's 20 ps and 250 ns. Its gain at tt is 14.828 dB against the conversion bench's 14.831 dB.

### Noise estimate as an upper bound

Release three's estimate scaled the front end by the ideal switching gain 2/pi and the held quad's transfer, which implies 15.85 dB of conversion gain at tt where the conversion bench measures 14.82 dB (review case D2). It also left out the front end's noise folded from the odd LO harmonics, the switches while both conduct, the LO chain and the quad's gate resistance. benches/noise.sp now builds an estimate that errs high, and measure/noise.py prints each term as its share of the noise factor, referred to the source's own noise in the signal band.

- The deck's own 500 ns transient, with the LO running and -30 dBm at the pin, gives the conversion gain from the pin to the IF. The source's noise at the pin, through that gain, is the reference.
- The front end (balun, Gm and bias) at 932 MHz, and the source and front end at the 844 MHz image, reach the IF through the held quad's transfer scaled to 44 MHz by the reference resistor, with the ideal switching gain (2/pi)^2. The real switching gain is lower, so this errs high by about 1 dB of gain on these terms.
- Both sidebands of 3, 5 and 7 LO are run the same way with weights (2/(n pi))^2. Harmonics from 9 LO up take the denser 7 LO sideband, with the remaining weight pi^2/8 minus the odd terms up to 7.
- The loads, their R, the held switches, the LO chain and the buffer reach the IF directly, from a .noise run of the held quad at 44 MHz.
- A .noise run of the balanced quad (the hold opened, the gates at the LO balun's own bias) gives the switches' and the LO chain's noise at 44 MHz while both switches conduct. It counts for the share of the LO period in which the gates of a pair are within 0.2 V of each other, read from the transient, where beyond 0.2 V a pair steers more than 94 % of its current. The quad's double balance cancels the LO chain's own noise at balance, so the switches make nearly all of this term.
- Each switch's gate resistance adds 4kT Rg gm^2 for the same share, with Rg of 95 ohm a switch (both ends of each finger contacted, see Layout practice of the core below) and gm bounded by the held switch, which carries the whole tail current. A current probe at x_p reads that gm as 1/Z, 4.37 mS at tt.

The table compares the two recipes on the same netlist at each corner (`signoff sim signoff/ingmix.toml noise --corner C --samples 0` on commit b6c3702 and on commit 4a93353, before the load and layout changes of this release). Each term is its share of the noise factor, so the factor is one plus the terms.

| Term | tt, old | tt, new | ss_cold, old | ss_cold, new | ff_hot, old | ff_hot, new |
|---|---|---|---|---|---|---|
| Conversion gain used | 15.85 dB (implied) | 14.83 dB (measured) | | 17.37 dB (measured) | | 12.19 dB (measured) |
| Front end, signal and image | 21.18 | 27.62 | 17.39 | 22.76 | 26.88 | 34.89 |
| Source, image | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| Folded from 3 LO and above | not counted | 2.23 | not counted | 1.79 | not counted | 3.06 |
| IF side, held quad | 11.76 | 14.87 | 8.93 | 11.28 | 16.20 | 20.50 |
| Switches and LO chain while both conduct | not counted | 3.73 (18.0 % of the period) | not counted | 3.00 (16.5 %) | not counted | 5.50 (20.7 %) |
| Quad gate resistance | not counted | 1.40 | not counted | 1.07 | not counted | 2.08 |
| Noise figure, estimate | 15.43 dB | 17.15 dB | 14.52 dB | 16.22 dB | 16.54 dB | 18.33 dB |

The measured gain alone moves the tt figure by about 0.4 dB, as review case D2 found, and the new terms add 1.3 dB more. The noise_figure stretch row stays missed at every corner and is listed in signoff/pending. The front end still makes about half of the noise factor, which release five works on.

### Input 1 dB compression at each corner

The datasheet's "about -16 dBm for 1 dB of compression" held at tt only (review case D12). `make compression` now sweeps eight levels from -30 to -10 dBm in each range, steps at 20 ps with 250 ns of settling, and its post script (`python3 -m measure compression`) interpolates the input level at which the gain has fallen 1 dB below its -30 dBm value. The run below is `signoff sim signoff/ingmix.toml compression --corner tt,ss_cold,ff_hot --samples 0 -j 3` on commit a73d747, before the load and layout changes of this release, and took 730 s of CPU a corner. At tt its gains agree with release three's 10 ps sweep within 0.01 dB at every level that both ran.

| Corner | High range, -30 dBm | High range, P1dB | Low range, -30 dBm | Low range, P1dB |
|---|---|---|---|---|
| tt | 14.83 dB | -16.5 dBm | 9.19 dB | -14.0 dBm |
| ss_cold | 17.37 dB | -18.5 dBm | 11.67 dB | -15.6 dBm |
| ff_hot | 12.19 dB | -15.2 dBm | 6.78 dB | -13.0 dBm |

ss_cold compresses first, because its higher gain puts more swing on the IF pins, which sit lowest there.

### Load in operation

benches/load.sp and benches/core_load.sp now read the load's peaking in operation, as the higher of an .ac over 100 kHz to 3 GHz with the quad held switched (a DC current through each switch gate's bias resistor moves the gates 0.19 to 0.25 V apart) and a transient with the LO running and sixteen 5 uA test tones from 4 to 64 MHz on the 4 MHz grid, in both ranges. measure/load.py reads each impedance by a coherent DFT against the 44 MHz tone, with tests in tests/test_load.py.

The IF pole caps shrank from 0.26 to 0.075 pF a half, because a large cap lowers the IF pole and lifts the plateau near 16 MHz above the 44 MHz value. A 2 pF differential cap behind the followers rolls off the LO that the pole caps gave up (a pole near 600 MHz with the followers' 60 ohm, 0.02 dB at the IF). The buffer's coupling caps now face their bottom plates onto the follower gates, and each IF node carries 60 fF of estimated route and top-plate capacitance in ip/if_buffer.spice, the budget for the joined cell.

`signoff sim signoff/ingmix.toml load --corner tt,ss_cold,ff_hot --samples 0 -j 3` on the merged design (commit 25b6c74, extracted core) gave:

| Corner | Held switched, high | Held switched, low | LO running, high | LO running, low | peaking_db |
|---|---|---|---|---|---|
| tt | 0.35 dB | 0.15 dB | 0.31 dB | 0.20 dB | 0.35 dB |
| ss_cold | 0.54 dB | 0.16 dB | 0.45 dB | 0.20 dB | 0.54 dB |
| ff_hot | 0.20 dB | 0.26 dB | 0.18 dB | 0.32 dB | 0.32 dB |

`signoff run signoff/core.toml` on the same commit ended in SIGNOFF PASS, with core_load_stability at 0.32 to 0.49 dB (worst at ss_cold) and the cex_unit_via fault caught. LO feedthrough on 8 samples was not rerun on the merged design before the CI run, which makes it.

### Layout practice of the core

layout/devices.py now draws cut arrays, refuses any via2 to via4 of fewer than two cuts outside a MIM unit, contacts gate fingers at both ends and draws closed tap rings. In the core every trunk-to-track via3 is 2 by 2 (0.078 mA a cut at the load track, 16 % of the kit's limit, where one cut carried 61 to 64 %), every strap via2 has two cuts, the quad, the loads and each Csh array sit in p-tap rings tied to VSS, and every gate finger of 5 um or more is contacted at both ends. A quad switch's gate resistance falls from about 303 to about 95 ohm (poly at 48.2 ohm a square and 152 ohm a contact, by hand). One DRC failure was met: the quad ring stood 0.115 um from the LO collectors' via pads (m1.2), and it moved 0.12 um further out. On a copy of the same benches the high-range gain at tt moved from 14.824 to 14.797 dB, the nominal LO feedthrough from -60.0 to -55.2 dBc (the quad's both-end contacts alone), and the worst of 8 samples from -40.69 to -40.33 dBc, before the load change. The core is 158,710 um2. The two sides' load instances alternate four fingers at a time, and the out_p and out_n tracks stack above one another while only their trunks mirror.

### Model for chip simulation

The model runs both ranges' filters every step, high-passes RF_IN as the bench's DC block does, carries u - c3 u^3 + c5 u^5 with c3 fitted to a two-tone window and c5 to the compression windows, and takes its matched supply terms from a window of its chain transient with the LO switching (supply_imbalance defaults to zero). The parameter reader refuses the cases of review case D7, and two new planted bugs (model_idle_range, model_dc_coupled) guard the range change and the RF coupling. The chain's tones are fitted beside a quadratic drift. A first fit that also held every bin of the grid read the twotone bench's own table up to 3.9 dB off (-8.70 against -4.80 dBm on a run settled for 1000 ns), because a quadratic over one grid period is nearly a sum of the grid's bins. The fit now holds only the wanted tones and reads that table within 0.02 dB. The twotone bench itself reads -4.800 dBm after 1000 ns of settling and -4.797 dBm after 350 ns, so its plain DFT holds.

`signoff sim signoff/ingmix.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3` on commit 25b6c74 gave model_gain 0.077 to 0.215 dB (worst at ss_cold, limit 0.5 dB) and model_iip3 0.213 to 0.217 dB (limit 1 dB). The bench takes about 7 CPU-minutes a corner.

### CI of release four

CI ran on a clean clone of commit 70704de with an empty HOME on eight cores and exited 0. The unit tests gave 126 passed, model-test passed its 21 checks, and both configurations ended in SIGNOFF PASS. `make test` took 963 s of wall time, and the shell counted 77 min 46 s of user and 34 s of system CPU time, 1.31 CPU-hours against the 2.0 that this release set and the 2.5 allowed. On 2 cores the same work needs about 40 minutes. In that run the LO feedthrough's worst of 8 samples is -42.26 dBc, the load peaking 0.54 dB at ss_cold, IIP3 in the low range -6.37 dBm at ss_cold, and high-range gain 12.30 to 17.88 dB over the corners.

| Bench | CPU budget a run | Runs in CI |
|---|---|---|
| conversion | 100 s | 11, and one for quad_cross |
| supply | 110 s | 16 |
| twotone | 60 s | 3 |
| current | 45 s | 1 |
| noise | 60 s | 3 |
| load | 150 s | 3 |
| model | 420 s | 3 |
| core_load, DRC, LVS and extraction of signoff/core.toml | 60 s in all | 1 |


## Release five, the front end rebuilt for noise

Release five cuts the noise at fixed conversion gain and mends the estimate's attribution (review case F1). Its figures come from the core's extraction and the other blocks' schematics, unless a paragraph names another run. Each noise table gives the terms of the upper-bound estimate as shares of the noise factor above one, so the factor is one plus the terms, and then the same factor by block.

### Attribution and referral of the estimate

measure/noise.py now reads the core netlist of each run (the schematic or the extraction, whose names differ) and finds the core's degeneration as every instance that conducts between nets reached from s_p and s_n without passing a supply. It counts Rd and its range switch with the front end at 932, 844 MHz and the LO harmonics, and leaves their 44 MHz noise out of the IF side, as the double-balanced quad moves it away from the IF. The quad's switches are found by their nets at x_p and x_n, so the range switches no longer count in the transition term. The front end's signal term is now its ratio to the source's noise in the same held run at 932 MHz, and its image term the same ratio at 844 MHz, moved to 932 MHz by the reference resistor's transfer. These terms are exact for the held quad. The folded harmonics (ideal switching gain), the transitions and the gate resistance stay bounds. tests/test_noise.py checks a known answer with degeneration entries in every run, and a netlist in which the degeneration is cut off its nets fails that answer.

The same noise tables of the release four design, read by both estimates (`signoff sim signoff/ingmix.toml noise --corner tt,ss_cold,ff_hot --samples 0` on commit 66e9fb7, extracted core):

| Term | tt, old | tt, new | ss_cold, old | ss_cold, new | ff_hot, old | ff_hot, new |
|---|---|---|---|---|---|---|
| Front end, signal band | 13.70 | 11.11 | 11.37 | 9.12 | 17.24 | 14.09 |
| Front end and source, image band | 15.58 | 12.60 | 13.24 | 10.57 | 19.13 | 15.60 |
| Folded from 3 LO and above | 2.29 | 2.34 | 1.85 | 1.89 | 3.10 | 3.17 |
| IF side | 15.05 | 12.02 | 11.51 | 9.12 | 20.65 | 16.82 |
| Switches and LO chain while both conduct | 3.73 | 3.73 | 2.96 | 2.96 | 5.57 | 5.57 |
| Quad gate resistance | 1.45 | 1.45 | 1.13 | 1.13 | 2.14 | 2.14 |
| Noise figure, estimate | 17.23 dB | 16.46 dB | 16.34 dB | 15.54 dB | 18.38 dB | 17.66 dB |

The IF side loses the degeneration's 44 MHz noise (3.0 at tt), the front end gains its RF noise (1.1 at tt), and the ratio referral takes about 1 dB of gain off the front end's terms.

### Attempt 1: more balun gain, less Gm

The balun's loads went up 1.5 times (200 to 300 ohm and 235 to 352 ohm) and the Gm's Rs and Rd with them (Rs 200 to 300 ohm, Rd about 380 to 720 ohm), so the RF current at the quad stays near its old value. The run is `signoff sim signoff/ingmix.toml noise conversion twotone --corner tt,ss_cold,ff_hot --samples 0 --schematic` on a copy of commit 66e9fb7 with those sizes, against the same command on the unchanged commit.

| Term | base tt | base ss_cold | base ff_hot | attempt 1 tt | attempt 1 ss_cold | attempt 1 ff_hot |
|---|---|---|---|---|---|---|
| Noise figure, estimate (dB) | 16.45 | 15.54 | 17.64 | 16.48 | 15.79 | 17.43 |
| Conversion gain, high range (dB) | 15.40 | 18.26 | 12.51 | 14.78 | 17.36 | 12.16 |
| Front end, signal band | 11.11 | 9.12 | 14.07 | 10.28 | 8.79 | 12.35 |
| Front end, image band | 11.52 | 9.50 | 14.51 | 10.65 | 9.15 | 12.71 |
| Source, image band | 1.05 | 1.06 | 1.04 | 1.06 | 1.07 | 1.05 |
| Folded from 3 LO and above (bound) | 2.50 | 2.04 | 3.39 | 2.61 | 2.26 | 3.33 |
| IF side | 11.96 | 9.20 | 16.65 | 13.33 | 10.99 | 17.19 |
| Switches and LO chain while both conduct (bound) | 3.57 | 2.80 | 5.36 | 3.94 | 3.31 | 5.51 |
| Quad gate resistance (bound) | 1.45 | 1.14 | 2.11 | 1.61 | 1.36 | 2.17 |
| by block: RF balun | 9.69 | 9.23 | 10.27 | 9.13 | 8.71 | 9.67 |
| by block: Gm | 11.86 | 8.52 | 16.99 | 10.81 | 8.41 | 14.20 |
| by block: core degeneration | 1.07 | 0.87 | 1.33 | 0.98 | 0.81 | 1.20 |
| by block: core loads, R, switches | 10.68 | 8.42 | 14.43 | 11.90 | 10.06 | 14.90 |
| by block: IF buffer | 1.28 | 0.78 | 2.21 | 1.43 | 0.93 | 2.28 |

The balun's gain at 932 MHz rose only 2 dB of the 3.5 dB intended, because its drains' pole with the Gm's gate load sits near the RF. The conversion gain fell 0.6 dB, the noise figure moved by -0.2 to +0.25 dB, and the low-range IIP3 fell from -6.33 to -7.88 dBm at ss_cold on the schematic. A two-tone probe of the balun's differential output (in_p against in_n, the same deck with those nodes saved) read the balun's own IIP3 at ss_cold at +4.6 dBm before and -0.4 dBm after, so the balun's output, not the Gm, set the new IIP3. The attempt was dropped.

### Attempt 2: quieter devices at the same levels

Attempt 2 left every signal level as it was. The CS carried 3 mA in six units with its load at 137 ohm, the CG sink stood on 200 ohm a unit with RF_IN raised to 0.5 V, each PMOS bleed unit stood on 2 kOhm, and the IF buffer took twelve sinks. The run is `signoff sim signoff/ingmix.toml noise conversion match --corner tt,ss_cold,ff_hot --samples 0` on a copy of commit 66e9fb7 with those changes, against that commit.

| Term | release four tt | release four ss_cold | release four ff_hot | attempt 2 tt | attempt 2 ss_cold | attempt 2 ff_hot |
|---|---|---|---|---|---|---|
| Noise figure, estimate (dB) | 16.46 | 15.54 | 17.66 | 16.08 | 15.01 | 17.46 |
| Conversion gain, high range (dB) | 15.11 | 17.88 | 12.29 | 15.12 | 17.86 | 12.24 |
| Front end, signal band | 11.11 | 9.12 | 14.09 | 9.41 | 7.21 | 12.65 |
| Front end, image band | 11.55 | 9.51 | 14.56 | 9.53 | 7.29 | 12.79 |
| Source, image band | 1.05 | 1.06 | 1.04 | 1.05 | 1.05 | 1.03 |
| Folded from 3 LO and above (bound) | 2.34 | 1.89 | 3.17 | 2.61 | 2.10 | 3.60 |
| IF side | 12.02 | 9.12 | 16.82 | 11.84 | 8.99 | 16.87 |
| Switches and LO chain while both conduct (bound) | 3.73 | 2.96 | 5.57 | 3.70 | 2.95 | 5.62 |
| Quad gate resistance (bound) | 1.45 | 1.13 | 2.14 | 1.44 | 1.13 | 2.16 |
| by block: RF balun | 9.68 | 9.22 | 10.27 | 5.28 | 4.79 | 5.80 |
| by block: Gm | 11.91 | 8.55 | 17.05 | 12.59 | 8.85 | 18.30 |
| by block: core degeneration | 1.07 | 0.87 | 1.33 | 1.06 | 0.85 | 1.34 |
| by block: core loads, R, switches | 10.64 | 8.27 | 14.48 | 10.51 | 8.18 | 14.57 |
| by block: IF buffer | 1.38 | 0.85 | 2.33 | 1.33 | 0.81 | 2.30 |

The balun's share fell from 9.7 to 5.3 at tt, with the sink degenerated and the CS at 3 mA. The bleed got worse (from 2.9 to 4.0 at tt, its resistors included), because each unit's gate-source capacitance bypasses its 2 kOhm source resistor at 932 MHz. With six CS units the nominal LO feedthrough at tt rose from -56.8 to -47.0 dBc. A split of the change (one run with the old CS, one with the old sink) traced it to the CS side's smaller load and larger devices, which leave the two balun drains unequal at twice the LO. The low-range IIP3 at ss_cold was -6.29 dBm.

### Attempt 3: resistor bleeds and a quieter load

Attempt 3 kept the balun's levels and replaced the noisiest sources:
- each PMOS bleed at x_p and x_n became a res_high_po from VDD, whose noise current is about a fifteenth of the PMOS's at the same current;
- the CS carries 3 mA in four units, with its load at 164 ohm so that the CS gain equals the CG gain (180 ohm left the CS half 9 % high and cost 0.25 dB of IIP3 at ss_cold);
- the CG sink stays degenerated and the IF buffer takes fourteen sinks, whose larger current took 0.3 dB of the buffer's share of the IM3 at ss_cold;
- the core bleeds most of the switch current into out_p and out_n through resistors from VDD, so each load carries its share at a third of its old gm, with Cex cut to 10 units a side for the load's lower gm.

The run is `signoff sim signoff/ingmix.toml noise conversion twotone match current load --corner tt,ss_cold,ff_hot --samples 0` on commit f77f6f1 (branch combo, merged as 9eaeff9).

| Term | attempt 3 tt | attempt 3 ss_cold | attempt 3 ff_hot |
|---|---|---|---|
| Noise figure, estimate (dB) | 15.14 | 14.06 | 16.32 |
| Conversion gain, high range (dB) | 15.19 | 17.85 | 12.70 |
| Front end, signal band | 8.04 | 6.14 | 10.81 |
| Front end, image band | 8.17 | 6.24 | 11.02 |
| Source, image band | 1.03 | 1.04 | 1.03 |
| Folded from 3 LO and above (bound) | 2.59 | 2.11 | 3.21 |
| IF side | 6.68 | 4.41 | 9.70 |
| Switches and LO chain while both conduct (bound) | 3.47 | 3.07 | 4.07 |
| Quad gate resistance (bound) | 1.67 | 1.44 | 1.98 |
| by block: RF balun | 5.92 | 5.39 | 6.50 |
| by block: Gm | 9.19 | 6.11 | 13.94 |
| by block: core degeneration | 1.10 | 0.88 | 1.39 |
| by block: core loads, R, switches | 5.37 | 3.60 | 7.60 |
| by block: IF buffer | 1.31 | 0.81 | 2.10 |

At tt on 8 mismatch samples this design gave -42.6 dBc of LO feedthrough on its worst sample, but 37.4 dB of supply rejection on its worst of 16. Runs of the supply bench on the schematic, each with one block put back to release four, gave 41.4 dB with every block new, 48.9 dB with the old core and 44.7 dB with the old balun, and no change with the old buffer or with either bleed fed from a clean source. The narrower loads' mismatch turns the ripple's common mode differential. The bleeds at x_p and x_n now share a 1 kOhm feed held by 20 pF to VSS, which gave 39.7 dB on the worst of 16 (`signoff sim signoff/ingmix.toml supply --corner tt` on a copy of 9eaeff9 with the feed). Loads that carry 40 % of the switch current in 12.8 um fingers raised it to 42.2 dB, and a 40 pF feed with the narrower loads gave 40.2 dB. Those wider loads and the LO second pair below were run whole in CI on commit 54564de. There the low-range IIP3 fell to -6.45 dBm at ss_cold and the worst LO feedthrough of 8 samples rose to -39.4 dBc, and the wider loads alone gave -37.3 dBc (`signoff sim signoff/ingmix.toml conversion --corner tt`). Both went back to the sizes of commit f77f6f1, and the supply row's worst of 16 is left just under its 40 dB aim, with the row's 30 dB limit met.

Three more levers were run and dropped:
- 2 pF of balun-to-Gm coupling with 262 ohm gate resistors, and the Gm made 1.9 dB weaker through Rs and Rd to keep the RF current at the quad. The loss into the Gm gates fell from 3.5 to 1.9 dB, but the balun's drains lost the same, so the balun's gain at in_p did not move and the conversion gain fell 2 dB (NF 16.46 dB at tt).
- A Gm of 1 mA a side in ten units, more strongly degenerated, with the bleed at 0.7 mA. The wider gates cost 2.4 dB of gain, and the bleed resistor's current, which follows VDD and the resistor corner, left the switches 0.15 mA at ff_hot.
- An LO balun whose second pair drove the couplings without the followers. It halved the time both switches conduct, but the specification gives the LO balun source-follower outputs, so the followers stay, and the second pair now sits in front of them.

### LO second pair (part of attempt 3, taken out again)

Commit 68054c9 gave the LO balun a second differential pair with resistor loads between the first pair and the source followers, and commit e703509 took it out again, because it cost low-range IIP3 at ss_cold (-6.45 dBm with it and -5.67 dBm without it, both with the wider loads, from the CI run of 54564de and `signoff sim signoff/ingmix.toml twotone --corner ss_cold --samples 0`). It sharpens the first pair's sine-like drains, and the followers still drive the 1 pF couplings. The second pair takes 1.4 mA and each follower 0.8 mA (four sinks, not five), so the block draws 1.0 mA more at tt. The current bench gives idd_ma 13.02 mA before and 14.00 mA after at tt (schematic LO balun, extracted core).

The second pair's swing is held near 0.5 V a side. Its drains dip about 0.2 V below their static low at each edge, while the pair recharges its tail node, and a deeper low would put the follower sinks in triode at ss_cold. The LO block bench (`signoff sim signoff/ingmix.toml block_lo_balun --corner ss_cold --samples 0`, schematic) gives a follower minimum of 0.164 V against the sink's 0.143 V of Vdsat at ss_cold, where the old follower bottomed at 0.06 V.

Runs of `signoff sim signoff/ingmix.toml noise conversion --corner tt,ss_cold,ff_hot --samples 0` (schematic LO balun, extracted core), before and after:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| both_conduct_fraction | 0.182 to 0.161 | 0.169 to 0.179 | 0.209 to 0.170 |
| nf_ssb_db | 15.14 to 15.01 | 14.05 to 14.07 | 16.32 to 16.15 |
| gain_high_db | 15.25 to 15.35 | 17.94 to 18.00 | 12.74 to 12.86 |
| lo_gate_vpp (V) | 1.08 to 0.88 | 1.08 to 0.89 | 0.97 to 0.79 |

The fraction falls at tt and ff_hot but rises at ss_cold, where the smaller gate swing outweighs the faster crossing. A larger swing (a 430 ohm load) gave a faster crossing but let the follower reach 0.08 V at ss_cold. At tt on 8 mismatch samples the worst LO feedthrough is -42.5 dBc and the worst supply rejection 42.9 dB.

### Where the noise is left

The best design is the one that CI runs below. At ff_hot, where the noise figure is worst, the Gm devices make about half of the front end's share and the active loads about half of the IF side's. Their input-referred noise falls only with more balun gain ahead of the Gm, and that gain is held by the Gm's gate load on the balun's drains (the coupling lever) and by the balun's own IIP3 (attempt 1). The RF current at the quad is also 1.7 dB below tt at ff_hot, because the balun's gain follows its load resistors while the weakly degenerated Gm follows its devices' gm, and raising the degeneration costs the gain that it should hold (the 1 mA Gm). The noise_figure stretch row stays in signoff/pending with the best figures of the CI run.

### The circuit fault that moves the model

With the CG sink degenerated, sink_replica_width (the sink replica 22.2 um for 2.22 um) no longer fails its row. `signoff sim signoff/ingmix.toml match block_rf_balun --corner tt,ss_cold,ff_hot --samples 0` on a copy with the patch gave S11 of -10.6, -11.5 and -10.0 dB against the -8 dB limit, because the degenerated sink's current moves far less with its bias. The fault stays in signoff/ingmix.toml as a listed miss in signoff/pending. cg_load_length types the CG load 22.4 um long for 2.24 um. The common-gate drain then falls to about 0.2 V and S11 reads -5.1 dB at every corner. On a copy of commit f77f6f1 with it, the model bench at tt (`signoff sim signoff/ingmix.toml model match --corner tt --samples 0`) moved frontend_high_s from 8.09 to 5.47 mS and frontend_low_s from 5.70 to 3.82 mS, and the model's gain from 15.29 and 9.29 dB to 11.89 and 5.81 dB. model_gain still passes on the faulted copy (0.06 dB), as the model follows the faulted circuit.

### Margins of release five

The CI run of commit e703509 (below) gives the low-range IIP3 at -5.68 dBm at ss_cold, back above release four's -6.15 dBm. It moved there with the balanced CS and CG gains (180 to 164 ohm of CS load, +0.25 dB) and the buffer's fourteen sinks (+0.3 dB of the buffer's share of the IM3). The high range's IIP3 is -6.92, -8.51 and -6.07 dBm at tt, ss_cold and ff_hot (`signoff sim signoff/ingmix.toml twotone_high --corner tt,ss_cold,ff_hot --samples 0 --at high_range=1`, the command of `make twotone-high`, on the same design). Every binding row holds its margin but one. The supply row's worst of 16 samples is 39.7 dB, just under the 40 dB aim and well above its 30 dB limit, because the narrower loads turn more of the ripple's common mode differential. The LO feedthrough misses its -40 dBc stretch limit on 2 of 8 samples (worst -39.3 dBc). The feed shared by the x_p and x_n bleeds costs about 3 dB of it against the -42.6 dBc of commit f77f6f1, which had no feed and 37.4 dB of supply rejection, so the two margins seemed to trade against each other through that feed. The next section maps both and shows that the feed was not the cause. The supply current is 13.0 mA at tt and 13.8 mA at ff_hot (`signoff sim signoff/ingmix.toml current --corner ff_hot --samples 0` on commit f77f6f1).

### Supply rejection and LO feedthrough, mapped and mended

Both misses were mapped on the worst samples of commit c22fd1d at tt before anything was changed. The supply map used a copy of the supply bench that also records the 40 MHz tone at the Gm gates, at x_p and x_n, at out_p and out_n, at the quad gates and at the IF, each as a difference and as a common mode. Each sample's deck was then rerun alone with ngspice, under the start-up file that signoff writes, with one block at a time fed from a clean 1.8 V, or with the mismatch of one group of devices frozen. The kit's models draw each device's mismatch divided by the square root of its instance parameter mult, which scales nothing else, so mult=1e12 freezes one device and leaves every other draw of the sample as it was.

| Supply tone at the IF, high range, tt sample 12 | dB below the supply tone |
|---|---|
| As run (commit c22fd1d) | 39.8 |
| Mismatch of the core frozen | 49.0 |
| Mismatch of the quad frozen | 48.4 |
| Mismatch of the loads, their resistors or the Cex units frozen | 39.8 to 40.1 |
| Mismatch of the balun, Gm, LO balun, bias or buffer frozen | 39.8 to 40.0 |
| Core alone on the rippling supply, the rest on a clean one | 42.6 |
| LO balun alone on the rippling supply | 47.1 |
| RF balun and Gm alone on the rippling supply | 47.4 |
| No mismatch at all, extracted core | 49.7 |
| No mismatch at all, schematic core | 74.8 |

Two parts add in phase on this sample: the quad's threshold mismatch turns the supply's common mode at the IF nodes differential, and a part that needs no mismatch at all appears only with the extracted core, only in the high range. Deleting every parasitic capacitor of the extraction left it in place. Tying the two dummies of the shunt switch to VSS removed it (65.4 dB with no mismatch). The shunt switch and the degeneration switch were drawn as two fingers, so both ends of each row, with their dummies, sat on shunt_a and on deg_p. In the high range the shunt switch is off, and the extra capacitance of the two dummies on shunt_a made the two shunt branches differ by enough to turn the common-mode ripple at out_p and out_n differential. layout/core.py now draws both switches as five fingers, so one end of each row, with its dummy, sits on each side. This was a design failure of release two's layout that only the supply bench showed.

The map also showed a differential ripple at the Gm gates, 36 dB below the supply at every sample, which needs no mismatch. The CS and CG halves of the balun follow VDD differently at their drains (the CS through its own drain feedback, the CG through its drain-to-source conductance), and the 200 MHz high-pass passes their difference. XRb_n is now 630 ohm, 19 % above XRb_p, so the CS side's corner is lower by the ratio of the two drains' ripple. An AC run of the supply alone (a scratch AC deck of the whole mixer, schematic, with Rb_n swept from 3.35 to 4.1 um long and 4.0 um taken) puts the Gm gates' differential ripple at 55, 51 and 51 dB below the supply at tt, ss_cold and ff_hot, against 37, 34 and 41 dB before, and the RF gain from RF_IN to the Gm gates moves by 0.1 dB or less. It did not move the worst sample, where the quad path dominates, but it takes away a systematic path at every corner.

For the LO feedthrough, the bleed resistors at x_p and x_n were the suspect. Their DC mismatch switched at the LO is LO feedthrough. The kit draws a res_high_po's body mismatch over the square root of its area and its head mismatch over the square root of its width. The shared feed of commit e703509 came with bleeds 25.06 um long where commit f77f6f1 had 42.6 um, both 2.85 um wide and both at 0.3 mA, so the shorter bleeds, not the feed, cost the feedthrough. At 5.73 um wide the worst of 8 samples went from -39.3 to -40.2 dBc, and the other samples moved both ways, so the bleeds are one of several mismatch terms. The larger lever is the roll-off behind the followers: the buffer's output cap went from 2 to 4 pF differential, a pole near 300 MHz with the followers' 60 ohm, and the worst sample went to -43.8 dBc with 0.03 dB less IF gain. The wider bleed was then lengthened from 50.4 to 51.6 um to hold 3.0 kOhm, since 50.4 um gave 2.4 % less resistance and raised the load's low-frequency impedance at ff_hot by 2.5 %.

The figures after all four changes (`signoff sim signoff/ingmix.toml supply --corner tt --samples 16`, `conversion --corner tt --samples 8`, and `noise conversion twotone match current load model --corner tt,ss_cold,ff_hot --samples 0`, extracted core):

| Figure | commit e703509 (CI) | mended |
|---|---|---|
| Supply rejection, worst of 16 | 39.7 dB (sample 12) | 46.2 dB (sample 3) |
| LO feedthrough, worst of 8 | -39.3 dBc (sample 7) | -43.1 dBc (sample 7) |
| Conversion gain, high range, tt / ss_cold / ff_hot | 15.0 / 17.7 / 12.5 dB | 15.04 / 17.71 / 12.53 dB |
| IIP3, low range, tt / ss_cold / ff_hot | -4.47 / -5.68 / -3.74 dBm | -4.50 / -5.74 / -3.82 dBm |
| IIP3, high range, tt / ss_cold / ff_hot | -6.92 / -8.51 / -6.07 dBm | -7.04 / -8.70 / -6.17 dBm |
| Noise figure estimate, tt / ss_cold / ff_hot | 15.23 / 14.12 / 16.43 dB | 15.19 / 14.10 / 16.38 dB |
| Load peaking in operation, worst corner | 0.35 dB | 0.34 dB |

The high range's IIP3 fell 0.19 dB at ss_cold. Runs of `twotone_high --corner ss_cold --at high_range=1` with one change taken back at a time gave -8.56 dBm with the old output cap, -8.62 dBm with the old Rb_n and -8.71 dBm with the old bleeds, so the larger output cap costs 0.13 dB, as the followers drive twice the capacitance at 44 MHz, and Rb_n 0.07 dB. The low-range IIP3, noise figure and gain moved too, and the same copies, each with one change taken back, ran `twotone noise --corner ss_cold,ff_hot --samples 0`. The larger output cap costs 0.09 dB of low-range IIP3 and 0.03 dB of gain at ss_cold. The longer Rb_n passes 0.07 to 0.08 dB more gain at ss_cold and ff_hot, which costs 0.08 dB of low-range IIP3 at ss_cold and takes 0.05 dB off the noise figure at ff_hot. The wider x bleeds take 0.05 dB of gain at ss_cold and give back 0.06 dB of low-range IIP3. The five-finger range switches were not taken back alone. The low-range IIP3 keeps 0.41 dB over its -6.15 dBm target at ss_cold.

The load bench's pole stood where the impedance rises through its 44 MHz value over sqrt(2). The bleed resistors at out_p and out_n carry most of the current, so at ff_hot the 100 kHz value lies near that level. On this design it lies above it (587 ohm against 584 ohm), and the measure found nothing. benches/load.sp and benches/blocks/load.sp now take the level halfway in dB between the 100 kHz and the 44 MHz values. The pole then reads 5.3, 4.7 and 5.8 MHz at tt, ss_cold and ff_hot, where the old level gave 4.5 MHz at tt and 0.84 MHz at ff_hot.

The input 1 dB compression points were rerun on this design (`signoff sim signoff/ingmix.toml compression --corner tt,ss_cold,ff_hot --samples 0`, the command of `make compression`, on commit 90a31d3). The high range compresses at -16.3, -18.1 and -15.6 dBm and the low range at -13.9, -15.3 and -13.3 dBm at tt, ss_cold and ff_hot, where release four's design gave -16.5, -18.5 and -15.2 dBm and -14.0, -15.6 and -13.0 dBm. The datasheet's plots were drawn again from the CI run of commit 90a31d3 (`make datasheet RUN=...`).

### CI of release five

CI ran on a clean clone of commit 90a31d3, the design with the mended margins, with shared/ beside it and a HOME that did not exist, on eight cores, and exited 0. The unit tests gave 147 passed and model-test passed its 21 checks. signoff/core.toml ended in SIGNOFF PASS and signoff/ingmix.toml in SIGNOFF OPEN, whose one open item is the sink_replica_width fault in signoff/pending. `make test` took 1137 s of wall time, and the shell counted 88 min 11 s of user and 24 s of system CPU time, 1.48 CPU-hours against the 2.0 that this release set. Spread over 2 cores, that CPU time needs about 45 minutes. The README's results come from this run. Earlier CI runs of this release, on commit 54564de (the wider loads and the LO second pair) and on commit e703509 (the margins still short), took 1215 s and 1.54 CPU-hours, and 1402 s and 1.86 CPU-hours. A second CI run, of commit fa7fdd6 (the same design, with two sentences of this log corrected), exited 0 with the same values to the last digit in spec/values.csv. It took 1465 s of wall time and 115 min 43 s of user and 33 s of system CPU time, 1.94 CPU-hours. The sum varies from one CI run to the next on this machine, as the CPU time record says, so the margin to 2.0 CPU-hours is read from the largest, 1.94, and it is thin. On 2 cores that sum needs about an hour, within CI's 120 minutes.

## Release five, part two: the RF balun, Gm and bias drawn

The RF balun, the Gm and the bias bank are drawn by layout/rf_balun.py, layout/gm.py and layout/bias.py, which share layout/devices.py with the core's script and read every size and unit count from their schematics. `make layout` runs all four scripts and writes a LEF abstract of each new block with layout/lef.py. Each block is signed off alone by its own configuration (signoff/rf_balun.toml, gm.toml and bias.toml, which include the corners of signoff/corners.toml), and each has its layout key in signoff/ingmix.toml, so every bench simulates the four extractions. Each drawn block lost its estimated wire loads.

### The three blocks and their rows

Each configuration gives DRC zero in both decks, LVS matched, its extraction and its LEF, and one row on the block alone. The figures come from `signoff run signoff/BLOCK.toml` on commit c5ed43a (extracted layout).

| Block | Size | Transistors extracted | Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| RF balun | 180 by 132.1 um, 23,785 um2 | 58 | S11 at 932 MHz with its 0.3 pF pad and the Gm gate load | -14.93 dB | -15.10 dB | -14.85 dB | at most -12 dB |
| Gm | 253.4 by 202.4 um, 51,288 um2 | 40 | differential transconductance at 932 MHz into the quad's sources, high range | 4.56 mS | 4.60 mS | 4.58 mS | at least 3.84 mS |
| bias bank | 79.8 by 143.1 um, 11,423 um2 | 29 | worst deviation of the four block currents from 100 uA | 3.05 % | 7.19 % | 0.74 % | at most 10 % |

The balun's limit is release five's margin on the whole mixer's S11. The Gm's limit is its lowest schematic figure (4.55 mS at tt) less 1.5 dB, the margin that the high-range gain keeps at its worst corner, which follows the Gm dB for dB. The bias bank's limit keeps each block's gm within about 5 %, which moves the gain by under 0.5 dB.

The matched devices are drawn in common centroid or interdigitated with dummies. The Gm's twelve units stand in two rows of two islands, one island of three units a side in each row, cross-coupled as the quad is. The bias bank's six 100/1 PMOS are two 50 um fingers each in five islands about one centre. The balun's sink units are in common centroid, its PMOS mirror interleaved, and each replica beside its device. Every finger of 5 um or more is contacted at both ends. Each port lies on the block's edge toward the block that it joins, differential pairs mirrored about the centre line.

The new planted fault gm_rs_unit_open (tests/faults/gm_rs_unit.patch) leaves one Rs unit's upper head unjoined in layout/gm.py, and lvs of signoff/gm.toml catches it (9 resistors in the layout against 8). sink_replica_width and cg_load_length now carry build = "make layout", so their schematic slips reach the drawn balun.

### Bias error at ss_cold

The first drawing of the bias bank read 11.2 % at ss_cold against the 10 % row, and its schematic read the same. The map by stage at ss_cold: the NMOS master sits at 0.37 V of drain against the reference diode's 0.88 V and gives 4.1 % less, and the 50/0.5 PMOS outputs lose 3.2 % at 0.75 V and 7.3 % at ib_lo's 1.15 V, where only 0.47 V is left across them against the diode's 1.25 V. The largest lever was the PMOS length. At 100/1 the schematic reads 7.20 %, 3.05 % and 0.74 % at ss_cold, tt and ff_hot. With the blocks as schematics, the whole mixer at ss_cold moved from 17.7 to 17.8 dB of high-range gain and its low-range IIP3 from -5.74 to -5.46 dBm (`signoff sim signoff/ingmix.toml twotone conversion --corner ss_cold,tt --samples 0`).

### The Gm's drains at the quad's sources

The first drawing of the Gm passed its own row but took the whole mixer's high-range gain at tt from 15.04 to 12.76 dB, and the low range's from 9.17 to 7.11 dB (`signoff sim signoff/ingmix.toml conversion --corner tt --samples 0`, core and Gm extracted). Each unit was its own island of drain, source, drain with a dummy at each end tied to the drain, so x_p held 255 um2 of drain junction and 1071 um of perimeter against the schematic's 69.6 um2 and 483 um, and its track ran 150 um across the Rs field with 104 fF of wire. Rerunning the extracted deck with the dummies' x junctions set to zero gave 13.74 dB, and without the x wire as well 14.23 dB. The Gm now runs source, drain, source in islands of three units, with its rows on the east edge next to the core. Each x node holds 60 um2 of junction and 27.5 fF of wire, and x_p to x_n couple 2.2 fF.

### Shorted dummies in Magic's extraction

Magic gives a dummy whose gate and strips are shorted to one net that net's whole junction area on top of every finger's own share. A dummy shorted to a signal net therefore doubles the net's junction in every simulation. On the balun's RF_IN it read 88.8 um2 against the schematic's 45 um2. On the Gm's s_p and s_n it read 210 um2 against 69.6 um2, and the extra capacitance bypassed Rs at 932 MHz: with the four blocks extracted, the gain step at tt fell to 5.14 dB, below release five's 5.25 dB. Zeroing those dummies' junctions in the extracted deck gave 5.62 dB. The end dummies of the CG row and of every Gm island are now held off on VSS, their gates and outer strips on the rail, and the schematics list them (XMcg_dummy1 and 2, XMgm_dummy_p1 to p4 and n1 to n4). Row in layout/devices.py draws such a row with its tie argument. The step at tt then read 5.70 dB. The core's shunt-switch dummies of release five were the same trap.

### Simulation time of the extraction

signoff simulates the extraction finger by finger, dummies included, and a whole-mixer run's time grows with the instance count. The first drawings held 106 transistors in the balun, 96 in the Gm and 61 in the bias bank, where the schematics hold 21, 21 and 9. One conversion run at tt took 200 s of CPU with the core and that balun extracted, against 118 s with the core alone, for the same 25,014 time points. Removing the balun's 16 dummies gave 190 s, and removing its 80 parasitic capacitors 171 s, so the transistors cost most. Each block is now drawn in the fewest fingers that its gate resistance allows: the CG units as two fingers of 7.5 um, the CS units four of 10 um, the sink and PMOS mirror units two of 20 um, the Gm units two of 20 um (about 13 ohm of gate resistance a side, contacted at both ends), and the bias bank's PMOS two of 50 um. The kit's nfet_01v8 and pfet_01v8 here are scalable models, so the finger width changes no model bin.

One conversion run at tt, each drawn block timed before the next was added (`/usr/bin/time signoff sim ... conversion --corner tt --samples 0 -j 1`, 20 ps step, 250 ns of settling, with other runs on the machine):

| Extracted blocks | User CPU | High-range gain at tt |
|---|---|---|
| core | 118 s | 15.12 dB |
| core, balun (58 transistors) | 124 s | 15.01 dB |
| core, balun, Gm, bias bank | 145 s | 14.62 dB |

### Time taken back

The whole-mixer benches' CPU rose by about a quarter, which put CI above its 2.0 CPU-hours, so the transients were checked for a longer step and shorter settling first. The reference runs step at 10 ps with 350 ns of settling, as release four's were (`signoff sim` of copies of the decks at tt with 2 mismatch samples, the four blocks extracted, the design of commit 1184dce).

| Bench | Figure | 10 ps, 350 ns | 20 ps, 250 ns | 20 ps, 150 ns |
|---|---|---|---|---|
| conversion | gain, high range, nominal | 14.608 dB | 14.616 dB | 14.614 dB |
| conversion | gain step, nominal | 5.692 dB | 5.698 dB | 5.698 dB |
| conversion | LO feedthrough, sample 2 | -48.07 dBc | -48.04 dBc | -47.95 dBc |
| supply | rejection, sample 1 | 66.49 dB | 65.20 dB | 63.82 dB |
| supply | rejection, sample 2 | 53.17 dB | 52.52 dB | 51.78 dB |

The conversion bench now settles for 150 ns. The supply bench keeps 250 ns, because 150 ns moved its figure by more than the 0.5 dB that release four allowed. The supply figure at 250 ns already reads 0.65 and 1.29 dB below the reference on these samples. Its single-bin DFT takes in the IF's slow drift, which a fit with a quadratic in time (as the model bench does) leaves out. Refitted that way, the same runs read 56.9 and 78.8 dB at the reference and 56.7 and 78.1 dB at 250 ns. The bench's figure errs low, the safe side for its row, and it stays as it is.

Every whole-mixer transient then took a 25 ps step, checked against the 20 ps runs of the same design, commit c5ed43a (`signoff sim signoff/ingmix.toml conversion supply twotone current --corner tt --samples 2` and `load noise model --corner tt --samples 0`, before and after):

| Figure at tt | 20 ps | 25 ps |
|---|---|---|
| Gain, high range | 14.590 dB | 14.593 dB |
| Gain step | 5.698 dB | 5.701 dB |
| Supply rejection, samples 1 and 2 | 67.23 and 52.07 dB | 67.26 and 52.07 dB |
| LO feedthrough, samples 1 and 2 | -48.31 and -52.65 dBc | -48.31 and -52.68 dBc |
| IIP3, low range, nominal and worst sample | -4.268 and -4.413 dBm | -4.281 and -4.424 dBm |
| Supply current | 13.1222 mA | 13.1223 mA |
| Load peaking in operation | 0.1750 dB | 0.1749 dB |
| Noise figure estimate | 15.547 dB | 15.548 dB |
| model_gain, model_iip3 | 0.081, 0.255 dB | 0.086, 0.257 dB |
| Model bench CPU | 543 s | 455 s |

### Figures outside CI on the four extractions

On commit 8b7ea5f, `signoff sim signoff/ingmix.toml twotone_high --corner tt,ss_cold,ff_hot --samples 0 --at high_range=1` gives the high range's IIP3 at -6.56, -8.10 and -5.90 dBm at tt, ss_cold and ff_hot (release five's schematic blocks: -7.04, -8.70 and -6.17 dBm), and `signoff sim signoff/ingmix.toml compression --corner tt,ss_cold,ff_hot --samples 0` gives the input 1 dB compression at -15.9, -17.7 and -15.4 dBm in the high range and -13.7, -15.1 and -13.3 dBm in the low range (release five: -16.3, -18.1 and -15.6 dBm, and -13.9, -15.3 and -13.3 dBm). Both rise with the lower gain of the extracted front end.

### The circuit fault that moves the model, with the balun drawn

sink_replica_width now reaches the drawn balun through make layout, and the balun's LVS still matches with the slip (the replica drawn 22.2 um wide). It moves S11 only to -10.5 dB at tt in the whole mixer against -8 dB, as release five found with the schematic, so it stays a listed miss in signoff/pending (review case P2). The balun's own bench reads -10.6, -12.0 and -9.7 dB at tt, ss_cold and ff_hot with it. The model bench at tt on a patched copy of commit 8b7ea5f (`signoff sim signoff/ingmix.toml match model --corner tt --samples 0`, after `make layout`) against the same bench on commit c5ed43a without the slip:

| Figure | Design | With the fault |
|---|---|---|
| S11, high range, at tt | -14.7 dB (CI of commit 2705118) | -10.48 dB |
| frontend_high_s | 7.77 mS | 6.47 mS |
| frontend_low_s | 5.57 mS | 4.63 mS |
| c3_high_per_v2 | 54.8 | 42.0 |
| c3_low_per_v2 | 31.8 | 27.0 |
| Transistor gain, high and low | 14.58 and 8.89 dB | 12.98 and 7.30 dB |
| model_gain | 0.081 dB | 0.080 dB |

The model follows the faulted circuit, so model_gain passes on it, and s11_high does not reach -8 dB.

### Layout rules met on the way

- rpm.2: resistor implants laid along x 0.59 um apart. They are now placed by their cell size with 1 um between.
- capm.2b and capm.11: two high-pass caps on different bottom plates 1.2 um apart. Caps on different nets are now 2 um apart.
- LU.2 and LU.3: fingers of 20 and 50 um left their middle more than 15 um from a tap. The balun has a p-tap strip along its centre line and an n-tap ring round its PMOS row, and the bias bank n-tap columns between its PMOS islands.
- met4.5a and m4.3: fourth-metal trunks that joined a strap 0.2 um inside its edge or stopped at a via's centre. They now land in the gaps or run 0.6 um past the vias.
- via2.2: with 20 um fingers, a dummy resistor's drop fell 0.22 um from the Gm ring's corner strap. It now meets the strap on second metal.
- x.1b: a resistor turned on its side landed off the 5 nm grid. The placement is now snapped.
- The bias bank's 31.5 um MIM caps and the balun's 32 um coupling cap are now units of 22.2 um, two a capacitor (2.0 pF at tt).
- cg_load_length had stopped applying once the CG end dummies were added, and with its 22.4 um load the balun's fixed load ring cut the resistor. The patch is remade, and the ring now clears the taller load.

### CI of release five, part two

CI ran on a clean clone of commit 2705118 with shared/ beside it and a HOME that did not exist, on eight cores, and exited 0. The unit tests gave 148 passed and model-test passed its 21 checks. signoff/core.toml, rf_balun.toml, gm.toml and bias.toml each ended in SIGNOFF PASS, and signoff/ingmix.toml in SIGNOFF OPEN, whose one open item is the sink_replica_width fault in signoff/pending. quad_cross, cg_load_length and gm_rs_unit_open were caught. `make test` took 1246 s of wall time, and the shell counted 95 min 3 s of user and 29 s of system CPU time, 1.59 CPU-hours against the 2.0 that this release set. Spread over 2 cores, that CPU time needs about 48 minutes. The README's and the datasheet's figures come from this run. A second CI run, of commit 6a0bd5b (the docs of this run and a tidier layout/devices.py, which draws the same GDS), exited 0 with the same values to the last digit in spec/values.csv, in 1228 s of wall time and 95 min 43 s of user and 30 s of system CPU time, 1.60 CPU-hours.

Every binding row holds its release five margin with the four blocks extracted. The table sets this run beside the CI run of commit 90a31d3 (the core extracted, the other blocks schematics). Between the two, beside the drawings, the bias bank's PMOS went to 100/1, the balun's coupling cap became two units, and the transients took a 25 ps step and the conversion bench 150 ns of settling.

| Figure | 90a31d3, tt / ss_cold / ff_hot | 2705118, tt / ss_cold / ff_hot | Margin |
|---|---|---|---|
| Conversion gain, high range | 15.0 / 17.7 / 12.5 dB | 14.6 / 17.3 / 12.0 dB | at least 11 dB |
| Gain step | 5.87 / 6.01 / 5.74 dB | 5.70 / 5.76 / 5.61 dB | 5.25 to 6.75 dB |
| S11, high range | -15.1 / -15.2 / -15.1 dB | -14.7 / -14.9 / -14.7 dB | at most -12 dB |
| Supply rejection, worst of 16 | 46.2 dB | 43.0 dB | at least 40 dB |
| Load peaking in operation | 0.20 / 0.34 / 0.15 dB | 0.19 / 0.29 / 0.44 dB | at most 0.7 dB |
| IIP3, low range | -4.50 / -5.74 / -3.82 dBm | -4.28 / -5.38 / -3.72 dBm | -6.15 dBm or better at ss_cold |
| Noise figure estimate | 15.19 / 14.10 / 16.37 dB | 15.55 / 14.46 / 16.70 dB | stretch 15 dB, missed |
| LO feedthrough, worst of 8 | -43.1 dBc | -44.1 dBc | stretch -40 dBc |
| Supply current at tt | 13.0 mA | 13.1 mA | at most 20 mA |
| model_gain | 0.06 / 0.19 / 0.08 dB | 0.09 / 0.26 / 0.07 dB | at most 0.5 dB |
| model_iip3 | 0.27 / 0.32 / 0.19 dB | 0.26 / 0.29 / 0.17 dB | at most 1 dB |

The extraction takes 0.2 to 0.5 dB of gain in both ranges, from the junctions and wiring at the quad's sources and the Gm's gates, and the noise estimate rises by 0.33 to 0.36 dB with it. The low-range IIP3 improves by 0.36 dB at ss_cold, part of it from the bias bank's longer PMOS (0.28 dB on the schematic blocks). The load's peaking at ff_hot rises from 0.15 to 0.44 dB, within its 0.7 dB.

The model bench wrote these parameters on the extractions (CI of commit 2705118), beside those of the CI of commit 08e910d, the design of 90a31d3:

| Parameter | 08e910d, tt / ss_cold / ff_hot | 2705118, tt / ss_cold / ff_hot |
|---|---|---|
| frontend_high_s | 8.17 / 9.76 / 6.84 mS | 7.77 / 9.35 / 6.46 mS |
| frontend_low_s | 5.74 / 6.71 / 4.94 mS | 5.57 / 6.56 / 4.74 mS |
| c3_high_per_v2 | 60.8 / 93.7 / 48.3 | 55.0 / 83.4 / 45.2 |
| c3_low_per_v2 | 33.5 / 46.7 / 27.9 | 31.9 / 43.6 / 27.1 |
| load_ohm_high | 1013 / 1073 / 1054 ohm | 995 / 969 / 1095 ohm |

Each run is one ngspice process on one thread, timed from its deck to the last file of its folder with up to eight at a time, so each is close to its CPU time. These are the CPU budgets of this release:

| Bench | Runs in CI | Longest run | Sum |
|---|---|---|---|
| conversion | 11, and one for quad_cross | 112 s | 1057 s |
| supply | 16 | 138 s | 1849 s |
| twotone | 3 | 93 s | 242 s |
| current | 1 | 40 s | 40 s |
| noise | 3 | 76 s | 201 s |
| load | 3 | 101 s | 281 s |
| model | 3 | 474 s | 1403 s |
| match | 3, and the two balun faults | 1 s | 4 s |
| signoff/core.toml, rf_balun.toml, gm.toml and bias.toml | 1 each | | about 2 minutes |

### CI of the documents' LO feedthrough and IF common mode

CI ran on a clean clone of commit 370feed, which changed only the README, the datasheet, the design review and signoff/pending, with shared/ beside it and a HOME that did not exist, on eight cores, and exited 0. The unit tests gave 148 passed and model-test passed. The five configurations ended as in the CI run of commit 2705118, and spec/table.md holds the same figures. `make test` took 943 s of wall time, and the shell counted 73 min 28 s of user and 45 s of system CPU time, 1.24 CPU-hours. The circuit and benches are those of commit 2705118, which took 1.59 CPU-hours. The cause of the difference was not traced.
