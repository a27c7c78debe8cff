# Ingmix

Ingmix is a double-balanced Gilbert-cell down-conversion mixer IP for a digital TV tuner on SKY130. It converts the tuner's 932 MHz first IF to a 44 MHz second IF with an 888 MHz LO, from one 1.8 V supply, with two gain ranges selected by a pin. Its PMOS active loads carry a gate-drain resistor R and a MIM capacitor Cex from gate to VDD. At DC each load is 1/gm and holds the output common mode without a loop, and at the IF it is R, which sets the gain.

```
            +---------+  in_p   +----+  x_p   +--------------------------+  out_p  +-----------+
RF_IN --+-->|rf_balun |-------->| gm |------->| core: quad, active loads |-------->| if_buffer |--> IF_P
        |   | CG + CS |-------->|    |------->| R, Cex, range switches,  |-------->| two SFs   |--> IF_N
      0.3pF +---------+  in_n   +----+  x_n   | RANGE inverters          |  out_n  +-----------+
     (bench)                      |  s_p,s_n  +--------------------------+
                                  +---------->   ^ lo_p, lo_n        ^ RANGE
LO_IN ---->| lo_balun: diff pair, SF outputs, AC coupling |
IREF ----->| bias: mirror bank and switch-gate replica |--> every block
```

## Results

Every figure below comes from one run, the CI run (`bash .ci/run`, which runs `make test`) of commit 2705118 on a clean clone. Every bench simulated the extractions of the four drawn blocks (the core, the RF balun, the Gm and the bias bank) with the LO balun and the IF buffer as schematics. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, resistors and capacitors low). The last column names the bench of signoff/ingmix.toml that made the figure.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Conversion gain, high range | 14.6 dB | 17.3 dB | 12.0 dB | at least 9 dB | conversion |
| Conversion gain, low range | 8.9 dB | 11.5 dB | 6.4 dB |  | conversion |
| Gain step | 5.70 dB | 5.76 dB | 5.61 dB | 4.5 to 7.5 dB | conversion |
| IIP3, low range | -4.28 dBm | -5.38 dBm | -3.72 dBm | at least -8 dBm | twotone |
| Supply rejection, worst of 16 samples | 43.0 dB (tt sample 4) |  |  | at least 30 dB | supply |
| S11, high range | -14.7 dB | -14.9 dB | -14.7 dB | at most -8 dB | match |
| S11, low range | -14.7 dB | -14.9 dB | -14.7 dB | at most -8 dB | match |
| Supply current | 13.1 mA |  |  | at most 20 mA | current |
| Load impedance peaking, in operation | 0.19 dB | 0.29 dB | 0.44 dB | at most 1 dB | load |
| SSB noise figure, upper-bound estimate | 15.55 dB | 14.46 dB | 16.70 dB | at most 15 dB (stretch) | noise |
| LO feedthrough, worst of 8 samples | -44.1 dBc (tt sample 8) |  |  | at most -40 dBc (stretch) | conversion |
| Model against transistors, gain, worse range | 0.09 dB | 0.26 dB | 0.07 dB | at most 0.5 dB | model |
| Model IIP3 against transistors, worse range | 0.26 dB | 0.29 dB | 0.17 dB | at most 1 dB (own row) | model |

In that run, signoff/ingmix.toml ends in `SIGNOFF OPEN ingmix (not signed off): 2 passed; open: faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, signoff/core.toml in `SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals`, and signoff/rf_balun.toml, gm.toml and bias.toml each in SIGNOFF PASS. Every binding row is met at every corner. The LO feedthrough meets its stretch limit on the 8 samples of this run, but other mismatch samples exceed -40 dBc in the low range. The datasheet gives two further draws at tt, and signoff/pending lists the row. The one item that signoff leaves open is the planted fault sink_replica_width, which the degenerated CG sink of release five no longer lets reach S11, and which signoff/pending lists. quad_cross, cg_load_length and the Gm's layout fault gm_rs_unit_open are caught. signoff marks each row "met on the schematic", because the LO balun and the IF buffer have no layout yet. The noise figure is an upper-bound estimate from .noise runs with the quad held switched (the recipe is in benches/noise.sp), and it misses its stretch limit at tt and ff_hot, as signoff/pending says.

The high range's IIP3 and the input 1 dB compression points are not CI figures. doc/datasheet.md and doc/design_log.md give them with the runs that made them.

## Real-number model

model/ingmix.sv is a real-number SystemVerilog model of Ingmix for Icarus Verilog (`iverilog -g2012`), for the tuner's chip simulations. It carries the gain of each range, a third-order term with its compression curve, the supply-to-output coefficient and the IF response, and reads every figure from a parameter file named by `+ingmix_params=PATH`. The model bench of signoff/ingmix.toml (model/characterise.py) writes that file at each corner from block runs on the drawn blocks' extractions, runs the model on the conversion stimulus and compares it with a whole-chain transient of its own. doc/datasheet.md describes the model's pins, its equations and its limits.

## Use

Run the conversion bench at the typical corner, which prints the gain in both ranges:

```
make conversion
```

Run the tests (the unit tests of the measurement, the model and the layout helpers, the model's testbench, the drawing of the four drawn blocks, then every sign-off configuration):

```
make test
```

`make model-test` runs the model's self-checking testbench alone, and `make bench BENCH=model CORNER=tt` characterises the model at one corner and compares it with the transistors. `make datasheet RUN=FOLDER` draws the datasheet's plots from a finished sign-off run. `make conversion CORNER=ss_cold` runs another corner, `make bench BENCH=supply CORNER=tt` any bench, `make blocks` every block's own bench and `make headroom` the operating-point headroom of the signal stack at every corner. `make crossings` runs the conversion bench at three corners that the locked ones miss, and `make compression` sweeps the input level. These four run outside CI, and the design log keeps their results. `make twotone-high CORNER=tt` runs the two-tone bench in the high range (the deck's `high_range = 1`, which `--at high_range=1` sets) and prints iip3_high_dbm, which no row judges.

## Ports

| Pin | Direction | Level | Note |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for every block |
| RF_IN | input | -30 dBm nominal | 50 ohm match by the common-gate device. The pin carries DC, so AC couple the source |
| LO_IN | input | 0 dBm from 50 ohm | terminated on chip in 50 ohm and AC coupled |
| IF_P, IF_N | output | 44 MHz | drives 750 ohm differential with 1 pF to VSS on each side |
| RANGE | input | 1.8 V CMOS | 1 selects the high range |
| IREF | input | 100 uA sunk into the pin | from the chip's reference |

## Tools

The project needs ngspice, Magic and Netgen, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, python3 with numpy, pytest and the klayout package (and matplotlib for `make datasheet`), and `signoff`, the project's sign-off command, which must be on the PATH. `signoff run signoff/core.toml`, `signoff/rf_balun.toml`, `signoff/gm.toml` and `signoff/bias.toml` each judge one drawn block's DRC, LVS, extraction and its own row, and the last three its LEF abstract. `signoff run signoff/ingmix.toml` runs every bench at every corner of the locked limits on the drawn blocks' extractions and judges each row. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure is listed in signoff/pending, which CI prints.

## Drawn blocks

Four of the six blocks are drawn: the core, the RF balun, the Gm and the bias bank. Each has a short klayout.db script under layout/ that reads every size and unit count from its schematic, so a slip typed in a schematic reaches its drawing. The scripts share the device helpers of layout/devices.py and take each resistor from Magic's kit generator. `make layout` runs them into build/gds/, with a LEF abstract of the RF balun, the Gm and the bias bank in build/lef/ (layout/lef.py), and every sign-off target runs it first. No GDS or LEF is committed. The LO balun and the IF buffer are still schematics.

| Block | Script | Size | Area |
|---|---|---|---|
| core | layout/core.py | 339.5 by 208.7 um | 70,855 um2 |
| RF balun | layout/rf_balun.py | 180 by 132.1 um | 23,785 um2 |
| Gm | layout/gm.py | 253.4 by 202.4 um | 51,288 um2 |
| bias bank | layout/bias.py | 79.8 by 143.1 um | 11,423 um2 |

In the core, the two sides' 10 Cex units a side share one array of two rows on top, each column holding one unit of each side in a pattern that mirrors about the centre line, so both sides share one centroid. Each side's 16 Csh units sit in an array of their own beside the devices. The quad is cross-coupled in two rows. Each load instance is drawn as four fingers of 2.4 um, and the two sides' instances alternate four fingers at a time along two rows, one row the mirror of the other. The degeneration switch and the shunt switch are drawn as five fingers each, so each end of a row, with its dummy, sits on a different side of the switch.

The Gm's twelve units stand in two rows at its east edge, next to the core, one island of three units a side in each row, cross-coupled as the quad is. Each island runs source, drain, source, so the quad's source nodes x_p and x_n carry only shared inner drain strips. The RF balun's common-gate, common-source and sink rows sit in one substrate ring, with each replica beside its device. The bias bank's six PMOS mirror devices stand in one common-centroid row. Every block keeps its devices and lower metal out from under its MIM units, uses two cuts or more on every via of a DC path, contacts fingers of 5 um or more at both ends, and guards its RF devices and signal MIM arrays with substrate tap rings. The RF balun, Gm and bias bank have their ports on their edges, facing the blocks that they join. The core's ports still sit inside it, as signoff/pending says. `make plots` draws doc/core_layout.png and the three new blocks' pictures with layout/plot.py.

![Drawn core](doc/core_layout.png)

## Layout of the project

| Folder | Holds |
|---|---|
| ip/ | one hand-written subcircuit a block, and ingmix.spice that wires them |
| layout/ | one layout script a drawn block, the device helpers, the LEF writer and the plot script |
| benches/ | the sign-off decks, and blocks/ with each block's own bench |
| measure/ | the spectrum measurement and noise estimate that the decks' post scripts run |
| model/ | the real-number model, its testbench and sweep runner, and the model bench's characterisation with its decks |
| signoff/ | one configuration a drawn block, corners.toml that they include, ingmix.toml, the locked limits and the pending list |
| crossings/ | the configuration of the corners that the locked three miss, for `make crossings` |
| tests/ | unit tests, cases/ (own inputs) and faults/ (planted faults) |
| doc/ | the datasheet with its plots and their script, the design review, the design log and the layout pictures |
