# Ingmix datasheet

Ingmix is a double-balanced Gilbert-cell down-conversion mixer for a digital TV tuner on SKY130 (sky130A). It converts the tuner's 932 MHz first IF to a 44 MHz second IF with an 888 MHz LO, from one 1.8 V supply, and offers two gain ranges about 6 dB apart, selected by the RANGE pin.

A common-gate and common-source balun turns the single-ended RF input into a differential drive and sets the 50 ohm match. A degenerated transconductor feeds the switching quad, and bleed resistors from VDD carry half of its current so that the switches run at 0.3 mA a side. Each output has a PMOS active load whose gate is tied to its drain through a resistor R and held to VDD by a MIM capacitor Cex, and a resistor from VDD beside it carries about 70 % of the switch current, so the load runs at a lower gm and makes less noise. At DC the load is a diode and holds the output common mode without a loop, and at the IF it is R in parallel with the bleed resistor and the device's output resistance, which sets the gain. The low range switches in more degeneration and a shunt resistor across the outputs. Two source followers drive the IF pins, and an LO balun squares the LO for the switch gates.

## Pins

| Pin | Direction | Level | Note |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for every block |
| RF_IN | input | -30 dBm nominal at 932 MHz | 50 ohm match by the common-gate device. The pin sits near 0.5 V, so AC couple the source |
| LO_IN | input | 0 dBm from 50 ohm at 888 MHz | terminated on chip in 50 ohm and AC coupled |
| IF_P, IF_N | output | 44 MHz, common mode 0.37 V at tt, 0.31 to 0.41 V over the corners | drives 750 ohm differential with 1 pF to VSS on each side |
| RANGE | input | 1.8 V CMOS | 1 selects the high range, 0 the low range |
| IREF | input | 100 uA sunk into the pin | from the chip's reference |

The buffer's replica bias sets the IF pins' common mode, which moves with supply and temperature. The model bench read it from its operating point as 0.37 V at tt, 0.31 V at ss_cold and 0.41 V at ff_hot (`signoff sim signoff/ingmix.toml model --corner CORNER` at each corner on commit 89de262, with the core, the RF balun, the Gm and the bias bank extracted). Those three corners do not bound every mix of process, supply and temperature, so leave margin if you couple the next stage at DC, or couple it through capacitors.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Process | SKY130 tt, ss with resistors and capacitors high, ff with both low |
| RF input | 932 MHz. Input 1 dB compression in the high range at -15.9 dBm (tt), -17.7 dBm (ss_cold) and -15.4 dBm (ff_hot), and in the low range at -13.7, -15.1 and -13.3 dBm, from `make compression` at each corner on commit 8b7ea5f (core, RF balun, Gm and bias bank extracted) |
| LO input | 888 MHz, 0 dBm available from 50 ohm |
| IF load | 750 ohm differential, 1 pF to VSS on each pin |

The three sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C).

## Performance

Every figure of this table comes from the CI run of commit 2705118 on a clean clone (`bash .ci/run`). Each bench of that run simulates the extractions of the core, the RF balun, the Gm and the bias bank, with the LO balun and the IF buffer as schematics, at tt, ss_cold and ff_hot, and the supply and LO feedthrough rows also on fixed-seed mismatch samples at tt.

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

The noise figure is an upper-bound estimate from .noise runs with the quad held switched, because ngspice has no periodic noise analysis, and it misses the 15 dB stretch limit at tt and ff_hot. The high range's IIP3 is -6.56, -8.10 and -5.90 dBm at tt, ss_cold and ff_hot, from `signoff sim signoff/ingmix.toml twotone_high --corner tt,ss_cold,ff_hot --samples 0 --at high_range=1` (the command of `make twotone-high`) on commit 8b7ea5f (core, RF balun, Gm and bias bank extracted). The specification's IIP3 row judges the low range only. The input 1 dB compression points under Operating conditions come from the compression bench on the same commit.

The LO feedthrough holds its stretch limit on the 8 samples of the run, but other mismatch samples exceed -40 dBc in the low range. Two further draws at tt outside CI show the spread (`signoff sim signoff/ingmix.toml conversion --corner tt --samples N --seed S` on commit 89de262, with the four blocks extracted). The bench prints the worse range, and each range's figure below comes from each draw's own tables through measure/figures.py. Budget the IF filter's LO rejection on this spread, not on the table's worst of 8.

| Seed | Samples | Worst, low range | Worst, high range | Samples over -40 dBc |
|---|---|---|---|---|
| 2 | 16 | -40.5 dBc | -45.0 dBc | none |
| 3 | 32 | -39.0 dBc | -43.5 dBc | 2, both in the low range |

## Area and current

Four of the six blocks are drawn, from `make layout`:

| Block | Size | Area |
|---|---|---|
| core (quad, active loads with R, bleed resistors and Cex, range switches and inverters) | 339.5 by 208.7 um | 70,855 um2 |
| RF balun | 180 by 132.1 um | 23,785 um2 |
| Gm | 253.4 by 202.4 um | 51,288 um2 |
| bias bank | 79.8 by 143.1 um | 11,423 um2 |

Most of each block's area is MIM. The LO balun and the IF buffer are not drawn yet, so the area of the whole IP is not known. The IP draws 13.1 mA from VDD at tt with the LO running (CI run of commit 2705118). The current bench runs at tt alone, as the specification sets.

## Curves

The plots below are generated by doc/datasheet_plots.py (`make datasheet RUN=FOLDER`) from the sign-off run named under Performance and from the model with the parameters that the run's model bench wrote. Each plot names its run in its caption.

Conversion gain against IF frequency, from the model at tt, with the transistors' figures at 44 MHz:

![Gain against IF frequency](gain_vs_if.png)

Compression at tt, the model's curve and the transistors' windows of the model bench:

![Compression](compression.png)

Gain and step over the corners, from the transistors:

![Gain over corners](corners.png)

The drawn core, RF balun, Gm and bias bank, from layout/plot.py (`make plots`):

![Drawn core](core_layout.png)

![Drawn RF balun](rf_balun_layout.png)

![Drawn Gm](gm_layout.png)

![Drawn bias bank](bias_layout.png)

## Real-number model

model/ingmix.sv models Ingmix for Icarus Verilog 12 or later (`iverilog -g2012`). Its ports carry volts as reals, except RANGE:

| Port | Type | Meaning |
|---|---|---|
| RF_IN | input real | RF pin voltage, bias included |
| LO_IN | input real | LO pin voltage |
| VDD | input real | supply voltage |
| RANGE | input logic | 1 selects the high range |
| IF_P, IF_N | output real | IF pin voltages |

The model steps every 5 ps (the module parameter STEP_NS). It reads its figures at time 0 from the file that the plusarg `+ingmix_params=PATH` names, and stops with an `ingmix: error:` line on a missing, unknown, repeated or non-finite figure. An unknown RANGE or a NaN input makes both outputs NaN until the inputs are valid again. With r the range that RANGE selects, the model computes:

- the input u = RF_IN - rf_dc_v, bent by a cubic, f(u) = u - c3_r u^3, which flattens at its peak u = 1/sqrt(3 c3_r);
- the IF current i = (pi/2) switching_gain frontend_r f(u) s, where s is the sign of LO_IN - lo_dc_v;
- the load voltage through load_ohm_r (1 + s/wz)/((1 + s/wp)(1 + s/wif)), with the load's zero and pole and the IF pole;
- the output v = HP(s) (buffer_gain v_load + supply_gain_r (VDD - vdd_v)), where HP is the buffer's coupling high-pass, and IF_P, IF_N = if_cm_v plus or minus v/2.

The model bench (`make bench BENCH=model CORNER=tt`) writes the parameter file for a corner as build/signoff/.../spec/model/CORNER/ingmix.params, from these runs on the drawn blocks' extractions:

| Figure | Run |
|---|---|
| frontend_high_s, frontend_low_s | .ac at 932 MHz, the balun's gain to the Gm gates with the quad held switched, times the Gm's short-circuit transconductance |
| switching_gain | transient with the LO switching and the Gm driven at its gates, the 44 MHz output over the Gm's Norton current and the load |
| load_ohm, load_zero, load_pole, if_pole of each range | .ac of a differential current into the outputs, 100 kHz to 1 GHz, fitted and held exact at 44 MHz |
| buffer_gain, buffer_highpass_hz | the same .ac, the IF pins over the outputs |
| c3_high_per_v2, c3_low_per_v2 | the whole chain's gain at -18 and -12 dBm relative to -30 dBm, one transient a range |
| supply_gain_high, supply_gain_low | .ac of VDD at 40 MHz with the quad balanced, as a bound (below) |
| rf_dc_v, if_cm_v, lo_dc_v | operating point and the LO run's mean |

The model's small-signal gain is the product of those block figures, and the bench compares it with the first window of its own whole-chain transient. The model does not carry noise, LO feedthrough, the input match or the LO drive level. It takes the LO as a hard switch, so it holds near 888 MHz and 0 dBm. Its cubic reads up to 0.24 dB too little compression at -18 dBm (ss_cold, high range) and holds within 0.06 dB at -12 dBm. Its supply coefficient is a bound, the matched netlist's differential ripple plus 1 % of the common-mode ripple at the IF pins. That 1 % covers the worst of 16 mismatch samples at tt (0.8 %), so the model shows about 5 dB less rejection than the worst sample.

`make model-test` runs the model's self-checking testbench on tests/cases/model_params.txt. It checks the gain of each range and the step, IIP3 from two tones, the 1 dB compression point, the IF response at 4 and 200 MHz, the supply coefficient, a range change and NaN handling, and ends with `model-test: PASS`. model/sweep_tb.sv drives the model with one tone and prints the IF amplitude and gain of one window, and the datasheet's plots use it.
