# Ingmix design log

This log keeps each design failure met while building Ingmix, with its cause and its fix, and the records that the design reviews asked for. Every figure names the run that made it. All figures here come from the schematic (no layout exists yet).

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

## Headroom record

`make headroom` runs one .op of the whole mixer at each corner, with the LO and RF ports idle in 50 ohm, the high range selected and the IF load in place. It prints VDS minus Vdsat for every device of the signal stack. The table holds its output for the schematic as it stands in this log.

| Device | Role | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| xrf.xmcg1 | balun common-gate | 936 mV | 806 mV | 1114 mV |
| xrf.xmsink1 | balun source sink | 187 mV | 194 mV | 174 mV |
| xrf.xmcs1 | balun common-source | 1203 mV | 1042 mV | 1387 mV |
| xgm.xmgm_p1, xgm.xmgm_n1 | Gm devices | 54 mV | 54 mV | 55 mV |
| xgm.xmbleed_p1, xgm.xmbleed_n1 | bleed sources | 1357 mV | 1223 mV | 1506 mV |
| xcore.xmsw_pp, xcore.xmsw_nn | quad switches | 748 mV | 387 mV | 1115 mV |
| xcore.xmload_p1, xcore.xmload_n1 | active loads | 635 mV | 856 mV | 419 mV |
| xlo.xmin_a, xlo.xmref_a | LO pair | 1056 mV | 915 mV | 1229 mV |
| xlo.xmtail1 | LO tail | 163 mV | 159 mV | 159 mV |
| xlo.xmfollow_p | LO follower | 1098 mV | 1166 mV | 1016 mV |
| xlo.xmsink_p1 | LO follower sink | 433 mV | 235 mV | 658 mV |
| xbuf.xmsf_p | IF follower | 1418 mV | 1309 mV | 1548 mV |
| xbuf.xmsink_p1 | IF follower sink | 155 mV | 129 mV | 168 mV |

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| out_p, the output common mode | 1.077 V | 0.692 V | 1.458 V |
| x_p, the quad's source | 0.270 V | 0.251 V | 0.281 V |
| s_p, the Gm source | 0.115 V | 0.119 V | 0.106 V |
| lo_p, the switch gate bias | 0.987 V | 1.068 V | 0.907 V |
| Load VSG | 0.723 V | 0.928 V | 0.522 V |

Every device is in saturation at every corner at the operating point. The Gm devices have the least margin, 54 mV, and their VDS grows with the LO running, because the LO swing lifts the quad's source node. The .op does not show the LO swing itself. The LO block bench (`scripts/run_block.sh lo_balun ss_cold`) shows the LO follower sinks leaving saturation at the bottom of each LO swing at ss_cold, where the follower output reaches 0.06 V. The differential drive at the switch gates still reaches 1.19 V peak-to-peak there.

## Compression record

`make compression` sweeps the available RF power at tt in both ranges through the whole chain (transistors, LO running) and prints the conversion gain at each level. The run below was made before the IF pole cap was added, so its small-signal gains are about 0.2 dB above the conversion bench's.

| Available power | High range | Low range |
|---|---|---|
| -30 dBm | 14.67 dB | 9.02 dB |
| -24 dBm | 14.54 dB | 8.94 dB |
| -20 dBm | 14.28 dB | 8.79 dB |
| -16 dBm | 13.62 dB | 8.38 dB |
| -12 dBm | 12.03 dB | 7.35 dB |

The high range compresses by 1 dB near -16 dBm and the low range near -13 dBm. A DC sweep of the Gm half alone would place the clipping of the 0.6 mA Gm current near -12.5 dBm in the high range. Each switch pair carries only the 0.3 mA that the bleed sources leave, so the whole chain compresses about 3.5 dB earlier. The real-number model must take its compression curve from the whole chain for this reason.

## CPU time record

Each run below is one ngspice process on one thread, from the whole `signoff run signoff/ingmix.toml` that CI made on a clean clone of this version. The times are the wall time of each run folder (deck written to log closed), with eight runs at a time on eight cores, so each is close to its CPU time. They include about 10 s of model loading.

| Bench | Runs | Transients a run | Longest run | Mean run |
|---|---|---|---|---|
| conversion | 11 (3 corners, 8 samples) | 2 of 600 ns | 140 s | 121 s |
| supply | 16 (samples) | 2 of 600 ns | 117 s | 108 s |
| twotone | 3 | 1 of 600 ns | 56 s | 55 s |
| current | 1 | 1 of 350 ns | 36 s | 36 s |
| match, load, noise | 3 each | none | 1 s | 1 s |

Every 600 ns transient takes about 50 to 65 s, within the 90 s budget. The whole CI run, with the package installs, the unit tests, the sign-off and its planted fault, took 581 s of wall time on eight cores. The last CI run, on a clean clone of the final version, took 521 s.
