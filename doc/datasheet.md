# hawkecho datasheet

hawkecho is one receive channel of a wearable ultrasound patch on SKY130. A shunt-feedback inverter TIA converts the transducer current to a voltage, and a resistively loaded pfet pair drives the ADC with a gain of 2 against a reference from a quarter-scale replica. Supply ripple is cancelled by two trimmed paths from the supply into the TIA input: a 5-bit binary array of degenerated current units for the in-phase part, and a fixed MIM capacitor Cq0 with a 5-bit binary array of MIM units whose bottom plates are driven to vdd or vss for the quadrature part. Both codes are found once at production test by an AC-coupled StrongARM detector and a successive-approximation trim engine, the in-phase code on supply steps and the quadrature code on the ramps between them. The channel draws 0.81 mA from 1.8 V and needs no clock outside trim.

The drawn macro is the core (TIA, both arrays and the replica), 240,600 um² as signoff reports it (`signoff run signoff/core.toml`). The post-amplifier, bias and detector are delivered as SPICE subcircuits on the kit's devices, and the trim engine as synthesisable SystemVerilog with its OpenROAD configuration.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V, 1.71 to 1.89 V, with ripple |
| in | analog input | transducer current; the transducer is 5 pF to vss |
| outp, outn | analog output | differential output into the ADC, 1 pF from each pin to vss |
| ibias | analog input | 10 uA drawn into the pin |
| vq | analog input | 0.25 V to vss for the injector gates, through 1 kOhm, decoupled on chip |
| clk | digital input | 16 MHz during trim |
| rst_n | digital input | asynchronous reset of the trim engine, active low |
| trim | digital input | high starts a search; low returns the array to code_in and parks the detector |
| code_in[4:0] | digital input | in-phase (injector) code in normal operation |
| qcode_in[4:0] | digital input | quadrature (array) code in normal operation |
| code_out[4:0] | digital output | in-phase code found by the last search |
| qcode_out[4:0] | digital output | quadrature code found by the last search |
| done | digital output | high from the end of a search until trim falls |

The drawn core brings out vdd, vss, in, fb, rin, rfb, vq, c4 to c0, q4 to q0, trim, vtia and vref. The top joins fb to in and rfb to rin (they are separate pins so that a testbench can break both loops), and drives c4 to c0 and q4 to q0 from the kit's mux2 cells that select code_in and qcode_in or the engine's codes.

## Normal operation

With trim low, the arrays take code_in and qcode_in, the quadrature array's half unit sits at vdd, the detector's coupling capacitors are held in reset and its clock low, so the analog path never depends on the engine. The channel then needs only vdd, ibias and vq. It settles from power-up in at most 147.5 us (ss_hot; start-up bench of the corner run, extracted core), and its output common mode lies between 0.16 V (ff_cold) and 0.21 V (ss_hot), 0.18 V at tt (operating point of the model bench in the same run, extracted core).

## Trim procedure

Both codes are found once for each part at 27 C and stored by the tester. The search runs on the part's own detector and engine: first the in-phase code, on the flat parts of the supply steps, then the quadrature code, on the ramps between them.

1. Power the part at 1.8 V with rst_n low, ibias and vq applied, trim low, and code_in and qcode_in at 16. Wait 200 us for start-up.
2. Release rst_n. Hold in quiet (the transducer connected, no drive).
3. Start the 16 MHz clock and drive vdd between 1.72 and 1.88 V at 1 MHz in step with it, 16 clocks a period: a rise of one clock (62.5 ns, 2.56 V/us) centred on clock 0 and a fall of one clock centred on clock 8, from a source of 1 Ohm or less.
4. Raise trim. The engine samples it at clock 8 of period 0 and tests in-phase bits 4 to 0 in periods 1 to 20, then quadrature bits 4 to 0 in periods 21 to 40, four decisions a bit. During the search the quadrature array's half unit sits at vss.
5. Wait for done, which rises at clock 2 of period 41, 40.6 us after trim was sampled. Read code_out[4:0] and qcode_out[4:0].
6. Lower trim. Write code_out to code_in, and qcode_out plus two, capped at 31, to qcode_in, where the part keeps them in service. Stop the supply steps.

The two added quadrature codes centre the part on the drift of its quadrature null with temperature, which moves up by about five codes from 27 to 85 C at ff and about one at ss (doc/design_notes.rst, "The trimmed supply gain at 5 MHz missed -20 dB at ff_hot").

| Clock of the period | Supply | In-phase phase (periods 1 to 20) | Quadrature phase (periods 21 to 40) |
|---|---|---|---|
| 0 | rise, 1.72 to 1.88 V over one clock centred here | | cmp_clk rises and the detector decides, at the middle of the rise (from period 22 on) |
| 1 | high | | the decision is counted |
| 2 | high | | after the fourth decision of a bit, the bit is kept or cleared and the next one is set |
| 5 to 7 | high | | cmp_rst resets the coupling capacitors |
| 7 | high | cmp_clk rises and the detector decides, 6.5 clocks after the rise | |
| 8 | fall, 1.88 to 1.72 V over one clock centred here | cmp_clk falls and the decision is counted | cmp_rst falls at the middle of the fall: the sample |
| 9 | low | after the fourth decision of a bit, the bit is kept or cleared and the next one is set | |
| 12 to 14 | low | cmp_rst resets the coupling capacitors; the sample is taken as it falls, at clock 15 | |

In the in-phase phase the detector samples on the flat low part and decides on the flat high part, 6.5 clocks after the rise, where the quadrature part has decayed and only the in-phase residual is left. A bit is kept when at least three of its four decisions say that the output rose with the supply, which means that the injected current is too small, and a 2 to 2 tie clears it. The injector's half-LSB unit is dumped during the search, so the search ends on the code nearest the null rather than the one below it.

In the quadrature phase the supply is 1.80 V at the middle of both ramps, so the in-phase part is the same at the sample (middle of the fall) and the decision (middle of the rise), and their difference is the capacitive current alone, the ramp's slope times the net capacitance from vdd to the input. A bit is kept when at least three of four decisions say that the output stood higher at the rise than at the fall, which means that the net capacitance from vdd is too small. The quadrature array's half unit at vss during the search makes the search round in the same way.

Tester time is about 0.24 ms a part: 200 us of start-up, 40.6 us of search and the reading and writing of ten bits.

![one period of the search](plots/trim_period.png)

![whole search at tt](plots/search.png)

The waveforms come from the chain bench at tt (extracted core, engine in d_cosim): one period of the search of bit 4 (period 3), and the whole search.

## Electrical characteristics

Every figure below comes from one run of `signoff run signoff/hawkecho.toml` on the tree committed as 2441a56 (SIGNOFF PASS, 18 min 53 s on 8 cores), from which `make plots` wrote doc/results.md and the plots, unless the table says otherwise. "Extracted" means that the core was simulated from its Magic extraction (capacitance only) with the post-amplifier, bias, detector and kit cells on their schematics with estimated wire loads; signoff itself labels these rows "on the schematic" because not every block is drawn. Corners are tt (1.8 V, 27 C) and ss and ff at 0 and 85 C, with 1.71 V at ss and 1.89 V at ff and the resistors and capacitors high at ss and low at ff.

| Parameter | Limit | tt | Worst | Where | Netlist |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz | ≥ 80 dBOhm | 85.8 | 82.9 | ff_hot | extracted |
| −3 dB bandwidth | ≥ 10 MHz | 44.8 | 34.4 | ss_cold | extracted |
| Input current noise, 1 to 10 MHz, code 31 | ≤ 3 pA/rtHz | 2.46 | 2.83 | ff_hot | extracted |
| Second harmonic, 200 mVpp differential at 5 MHz | ≤ −40 dBc | −57.9 | −45.1 | ff_hot | extracted |
| Supply to output at 1 MHz, after trim | ≤ −20 dB | −43.2 | −25.6 | ff_hot | extracted |
| Same, five mismatch samples at tt | ≤ −20 dB | | −39.8 | sample 5 | extracted |
| Echo-to-ripple ratio after trim | ≥ 25 dB | 55.0 | 34.7 | ff_hot | extracted |
| Power, no signal | ≤ 4 mW | 1.46 | | | extracted |
| TIA loop phase margin | ≥ 45 deg | 72.6 | 71.9 | ss_cold | extracted |
| Replica loop phase margin | ≥ 45 deg | 69.0 | 69.0 | tt | extracted |
| Start-up to 1 mV | ≤ 200 us | 141 | 175 | ss_hot | extracted |
| Output offset, untrimmed, mean ± 3 sigma, five samples | | 2.4 ± 20.8 mV | | | extracted |
| Injector units' saturation margin, code 16 | ≥ 0 mV | | 60.4 | ff_hot | schematic |
| Model against transistors, supply gain over 32 codes | ≤ 3 dB | 0.09 | 0.21 | ss_cold | model and extracted |

The echo-to-ripple ratio is taken with a 10 uApp echo at 2.5 MHz and 50 mVpp of 1 MHz ripple on the supply. The noise is the input-referred current noise from .noise, averaged over 1 to 10 MHz with every unit connected (code 31).

| Transimpedance at tt | Input current noise density, code 31 |
|---|---|
| ![transimpedance](plots/transimpedance.png) | ![noise](plots/noise.png) |

## Supply rejection before and after trim

Before trim the array sits at code 16, the middle of its range. After trim it sits at the code found at 27 C, which the part keeps at every temperature. The codes below are those of the chain bench, which sweeps all 32 codes with trim low, runs the search with the engine, and applies the code found at 27 C.

| Corner | Supply gain at code 16 (dB) | Code shipped | Supply gain after trim (dB) | Sweep minimum |
|---|---|---|---|---|
| tt | −43.2 | 16 | −43.2 | −43.2 dB at code 16 |
| ss_cold | −27.2 | 15 | −27.7 | −27.7 dB at code 15 |
| ss_hot | −28.9 | 15 | −28.9 | −28.9 dB at code 16 |
| ff_cold | −31.5 | 17 | −30.2 | −31.5 dB at code 16 |
| ff_hot | −24.1 | 17 | −25.6 | −26.7 dB at code 19 |
| tt, five mismatch samples | −52.6 to −38.0 | 15 to 16 | −52.6 to −39.8 | |

![supply gain against code](plots/supply_gain.png)

The search ends within one code of the sweep's minimum at every corner and sample (the specification allows two), and the code found at 27 C differs from the code found at the corner's own temperature by at most one code. Over the five corners the shipped code spans codes 15 to 17, and over the five mismatch samples at tt codes 15 and 16. At ff_hot the in-phase part left by the code found at 27 C dominates, which is why trim gains less there than at the other corners. The run of every corner and sample is in doc/results.md (extracted core).

The model gives the same code's drift with temperature at finer steps (doc/drift.md, model figures, `make drift`). With the code found at 27 C, the supply gain stays below −25.6 dB from 0 to 85 C at each process, and the code that would null it moves by at most two codes, at ff.

## Model

model/hawkecho.va is the channel's behavioural model for system simulation (OpenVAF, continuous-time):

    v(outp, outn) = A · [ Zt(s) · i(in) + Hs(s, code) · v(vdd) ] + noise
    Zt(s) = −Rf · G/(1 + G) / (1 + s·(Rf·Ct + To)/(1 + G) + s²·Rf·Ct·To/(1 + G))
    Hs(s, code) = (k − gi·Rf)·G/(1 + G) − s·Rf·G/(1 + G)·(Cq·(1 − x) − Cin·x − gi·td)
    gi = gi0 + code·dgi,  x = (k·G + gi·Rf)/(1 + G),  Ct = Cq + Cin

with A the post-amplifier's gain and pole, To the inverter's output pole, td the units' delay, and the input noise a white current with a flicker corner plus the inverter's voltage noise across Ct. Cq and Cin are the effective capacitances from the supply and to ground at the input (the transducer, the inverter and the units' own), not the drawn parts alone. The model bench (benches/model.py) fits every parameter from block runs of the extracted core and the post-amplifier at the same corner (supply gain and v(in)/v(vdd) at codes 0, 16 and 31, the transimpedance at code 16, .noise at code 31, and the post-amplifier alone), then sweeps the 32 codes on the model and on the transistors.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Largest difference in supply gain, codes above −45 dB | ≤ 3 dB | 0.09 | 0.21 | 0.10 | 0.05 | 0.10 |
| Fitted Rf (kOhm) | | 9.95 | 11.1 | 11.6 | 8.44 | 8.82 |
| Fitted G | | 42.6 | 29.2 | 41.3 | 43.7 | 39.2 |
| Fitted A | | 2.00 | 2.33 | 2.10 | 1.82 | 1.63 |

Every fitted parameter at every corner is in doc/results.md. Load the model in ngspice with `pre_osdi build/model/hawkecho.osdi` and an instance such as `nchannel vdd 0 in outp outn hawkecho_model code=16` with the model card that the bench writes into model.cir of its run folder (build/signoff/hawkecho/spec/model/CORNER). The model's noise below about 10 kHz is higher than the transistors', and its post-amplifier pole (about 52 MHz) is fitted up to 10 MHz and lies below the transistors' −3 dB point.

## Trim engine

rtl/trim_engine.sv is synthesised and placed apart from the analog top (cells/hawkecho.spice), which meets it through eng_code[4:0], eng_cmp_clk and eng_cmp_rst (into the top) and dec (out of it); code_out is the engine's code. In the chain bench the engine runs beside the transistors in ngspice's d_cosim, compiled by Verilator. Its own checks are a self-checking bench in Icarus around a behavioural channel, whose every search is compared bit for bit with a reference search fed the same decisions, a reset test, and the stock OpenROAD flow on sky130hd.

| Check | Limit | Result | Run |
|---|---|---|---|
| Self-checking bench: 672 searches (every null at four offsets and four noise levels, and 160 directed vote patterns), 13,440 decisions | 0 failures | 0 | logic bench (Icarus) |
| Outputs unknown after reset, with every input but rst_n at X | 0 | 0 | logic bench (Icarus) |
| Routing violations | 0 | 0 | flow bench (OpenROAD, sky130hd) |
| Setup slack, ss_100C_1v60, 5% derate, 62.5 ns period | ≥ 0 ns | 45.6 | flow bench |
| Hold slack, ff_n40C_1v95, 5% derate | ≥ 0 ns | 0.199 | flow bench |

The routed engine has 259 cells without fill (27 flip-flops) on a die of 74.2 × 74.2 um. The slack is taken after the flow by OpenSTA with one corner's Liberty at a time and the flow's extracted parasitics, because the flow's own report mixes its corners.

![routed trim engine](plots/trim_engine.png)

## Layout

![layout of the core](plots/layout.png)

The injector array runs along the core, one unit a column. Main and replica units alternate, and each bit's units are spread so that its centroid is at the array's middle. The front end at the right end holds the TIA and replica inverters on a common centroid with Rf and the four 4·Rf segments interleaved. The MIM capacitors lie over the resistor field, and the supply ring is vdd on met3 with vss on met4 above it.

The extracted wiring on in is about 0.48 pF (`signoff extract signoff/core.toml`), most of it the array's 1 mm input line and the MIM top plate's charge to its own bottom plate. Cq was re-centred on it (47.4 um square), which leaves a quadrature part at the trimmed code of −0.041 at ss_cold and +0.045 at ff_hot (chain bench, extracted).

| Core pin | Edge | Metal |
|---|---|---|
| c4 to c0, trim | left | met2 |
| in, rin, fb, rfb, vtia, vref | bottom | met2 |
| vq | top | met2 |
| vdd, vss | ring | met3, met4 |
