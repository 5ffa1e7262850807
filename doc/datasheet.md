# hawkecho datasheet

hawkecho is one receive channel of a wearable ultrasound patch on SKY130. A shunt-feedback inverter TIA converts the transducer current to a voltage, and a resistively loaded pfet pair drives the ADC with a gain of 2 against a reference from a quarter-scale replica. Supply ripple is cancelled by two trimmed paths from the supply into the TIA input: a 5-bit binary array of degenerated current units for the in-phase part, and a fixed MIM capacitor Cq0 with a 5-bit binary array of MIM units whose bottom plates are driven to vdd or vss for the quadrature part. Both codes are found once at production test by an AC-coupled StrongARM detector and a successive-approximation trim engine, the in-phase code on supply steps and the quadrature code on the ramps between them. The channel draws 0.81 mA from 1.8 V and needs no clock outside trim.

The channel is one hard macro, hawkecho, 1329.7 by 238.4 um, 317,016 um² as signoff reports it (`signoff run signoff/macro.toml`). It holds the core (TIA, both arrays and the replica), the post-amplifier, the bias, the detector and the kit's standard cells that join the analog blocks to the trim engine. The trim engine is delivered as synthesisable SystemVerilog with its OpenROAD configuration, as a separate digital block that several channels can share; it drives the macro's eng_* pins and reads dec.

## Pins

The macro's pins are on met2 at its edge, and its supplies on its ring (vdd on met3, vss on met4 over it, 4 um wide, on every edge). x is measured from the left edge; the LEF (build/lef/hawkecho.lef, written by Magic from the GDS) gives every pin's shape.

| Pin | Direction | Edge | Metal | x (um) | Function |
|---|---|---|---|---|---|
| vdd, vss | supply | ring | met3, met4 | | 1.8 V, 1.71 to 1.89 V, with ripple |
| in | analog input | bottom | met2 | 1142.46 | transducer current; the transducer is 5 pF to vss |
| outp, outn | analog output | bottom | met2 | 1221.51, 1220.51 | differential output into the ADC, 1 pF from each pin to vss |
| ibias | analog input | right | met2 | y = 130.41 | 10 uA drawn into the pin |
| vq | analog input | top | met2 | 1139.06 | 0.25 V to vss for the injector gates, through 1 kOhm, decoupled on chip |
| trim | digital input | top | met2 | 1157.73 | high: the arrays take the engine's codes and the detector runs; low: code_in and qcode_in, detector parked |
| code_in[4:0] | digital input | top | met2 | 1160.04 to 1177.06, 4.14 to 4.6 um apart | in-phase (injector) code in normal operation |
| qcode_in[4:0] | digital input | top | met2 | 1181.19 to 1198.67 | quadrature (array) code in normal operation |
| eng_code[4:0], eng_qcode[4:0] | digital input | top | met2 | 0.46 um right of code_in and qcode_in of the same bit | the engine's codes during trim |
| eng_cmp_clk, eng_cmp_rst | digital input | top | met2 | 1204.65, 1203.27 | the engine's detector clock and reset |
| dec | digital output | top | met2 | 1227.51 | the detector's decision, to the engine |

The trim engine's own pins are these.

| Pin | Direction | Function |
|---|---|---|
| clk | digital input | 16 MHz during trim |
| rst_n | digital input | asynchronous reset of the trim engine, active low |
| trim | digital input | high starts a search |
| code_out[4:0], qcode_out[4:0] | digital output | in-phase and quadrature codes found by the last search |
| done | digital output | high from the end of a search until trim falls |
| code[4:0], qcode[4:0], cmp_clk, cmp_rst | digital output | to the macro's eng_* pins |
| dec | digital input | from the macro's dec |

Inside the macro the core's fb joins in and rfb joins rin (they are separate pins of the core so that a testbench can break both loops), and ten kit mux2 cells drive the core's c4 to c0 and q4 to q0 from code_in and qcode_in or the engine's codes.

## Normal operation

With trim low, the arrays take code_in and qcode_in, the quadrature array's half unit sits at vdd, the detector's coupling capacitors are held in reset and its clock low, so the analog path never depends on the engine. The channel then needs only vdd, ibias and vq. It settles from power-up in at most 147.5 us (ss_hot; start-up bench of the corner run, extracted blocks), and its output common mode lies between 0.16 V (ff_cold) and 0.21 V (ss_hot), 0.18 V at tt (operating point of the model bench in the same run, extracted blocks).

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

| In-phase phase, bit 4 (period 3) | Quadrature phase, bit 4 (period 23) |
|---|---|
| ![one period of the in-phase search](plots/trim_period.png) | ![one period of the quadrature search](plots/trim_period_quadrature.png) |

![whole search at tt](plots/search.png)

The waveforms come from the chain bench at tt of the corner run (extracted blocks, engine in d_cosim): one period of the in-phase search of bit 4 (period 3), where the detector decides once, at clock 7; one period of the quadrature search of bit 4 (period 23), with the reset released at the middle of the fall (clock 8) and the decision at the middle of the rise (clock 0 of the next period); and the whole search.

## Electrical characteristics

Every figure below comes from one run of `signoff run signoff/hawkecho.toml` on the tree committed as bc03899 (SIGNOFF PASS; its spec check took 15 min 30 s and its planted faults 2 min 14 s on 8 cores), from which `make plots` wrote doc/results.md and the plots, unless the table says otherwise. "Extracted" means that every analog block (the core, the post-amplifier, the bias and the detector) was simulated from its own Magic extraction (capacitance only), with the kit's standard cells from their SPICE netlists and the top's wires as lumped loads set from the macro's extraction (benches/wires.spice); signoff labels the deck rows "on the schematic" because the kit cells carry no extraction. Corners are tt (1.8 V, 27 C) and ss and ff at 0 and 85 C, with 1.71 V at ss and 1.89 V at ff and the resistors and capacitors high at ss and low at ff. Supply-rejection figures are after both trims, with the codes that the tester ships from 27 C.

| Parameter | Limit | tt | Worst | Where | Netlist |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz | ≥ 80 dBOhm | 85.8 | 82.9 | ff_hot | extracted |
| Same, on the macro's whole extraction (signoff/macro.toml) | ≥ 80 dBOhm | 85.8 | 82.9 | ff_hot (of tt, ss_cold, ff_hot) | macro extracted |
| −3 dB bandwidth | ≥ 10 MHz | 39.5 | 29.2 | ss_cold | extracted |
| Input current noise, 1 to 10 MHz, code 31 | ≤ 3 pA/rtHz | 2.52 | 2.86 | ff_hot | extracted |
| Second harmonic, 200 mVpp differential at 5 MHz | ≤ −40 dBc | −56.1 | −50.9 | ff_hot | extracted |
| Same, five mismatch samples at ff_hot | ≤ −40 dBc | | −45.9 | sample 1 | extracted |
| Supply to output at 1 MHz, after trim | ≤ −20 dB | −38.1 | −27.3 | ff_hot | extracted |
| Same, five mismatch samples at tt | ≤ −20 dB | | −37.8 | sample 5 | extracted |
| Supply to output after trim, worst of 0.3, 1, 3 and 5 MHz | ≤ −20 dB | −24.2 | −22.2 | ff_hot | extracted |
| Same, five mismatch samples at tt | ≤ −20 dB | | −24.0 | sample 3 | extracted |
| In-phase search, distance from the sweep's minimum at the corner | ≤ 2 codes | 0 | 1 | ss_cold | extracted |
| Quadrature search, distance from its sweep's minimum at 27 C | ≤ 2 codes | 0 | 1 | ff_cold, ff_hot | extracted |
| In-phase code found at 27 C against the code found at the corner | ≤ 2 codes | 0 | 2 | ff_hot | extracted |
| Echo-to-ripple ratio after trim | ≥ 25 dB | 50.0 | 36.3 | ff_hot | extracted |
| Power, no signal | ≤ 4 mW | 1.46 | | | extracted |
| TIA loop phase margin | ≥ 45 deg | 75.6 | 75.1 | ss_cold | extracted |
| Replica loop phase margin | ≥ 45 deg | 69.5 | 69.5 | tt | extracted |
| Start-up to 1 mV | ≤ 200 us | 120 | 148 | ss_hot | extracted |
| Output offset, untrimmed, mean ± 3 sigma, five samples | | −33.4 to +27.3 mV | | | extracted |
| Injector units' saturation margin, code 16 | ≥ 0 mV | 202 | 60.4 | ff_hot | core schematic |
| Model against transistors, 32 in-phase codes at 1 MHz | ≤ 3 dB | 0.94 | 0.94 | tt | model and extracted |
| Model against transistors, 32 quadrature codes at 5 MHz | ≤ 3 dB | 0.80 | 1.44 | ss_cold | model and extracted |

Each drawn block also holds one row on its own, in its own configuration, at tt, ss_cold and ff_hot on its extraction (the runs named in doc/design_notes.rst, "Layout of the blocks and the macro").

| Block and row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Post-amplifier, gain at 1 MHz from vtia − vref into the detector and 1 pF a side | ≥ 4 dB | 6.06 | 7.42 | 4.24 |
| Bias, post-amplifier supply current it sets | 160 to 200 uA | 182.7 | 176.4 | 189.7 |
| Detector, input-referred offset sigma of five mismatch samples | ≤ 1.5 mV | 0.90 | | |
| Core, transimpedance from in to vtia − vref at code 16 | ≥ 74 dBOhm | 79.8 | 80.6 | 78.7 |

Two stretch rows are missed. The input current noise is 2.49 to 2.86 pA/rtHz over the corners against the stretch goal of 2.2 pA/rtHz (noise_stretch). The worst trimmed supply gain over 0.3 to 5 MHz is −22.2 to −26.4 dB over the corners, and −24.0 to −24.6 dB over the samples, against the stretch goal of −26 dB (psr_band_stretch), because the tester centres the quadrature code on its drift with temperature rather than on the null at 27 C (see "Supply rejection before and after trim"). The stretch goal at 1 MHz alone, −26 dB, is met at every corner (psr_stretch).

The in-phase code found at 27 C at ff lies between the nulls at 0 C (code 17) and 85 C (code 19), so the drift row is met at its limit at ff_hot whichever way the search rounds (doc/design_notes.rst, "Figures that moved when the blocks were drawn").

The echo-to-ripple ratio is taken with a 10 uApp echo at 2.5 MHz and 50 mVpp of 1 MHz ripple on the supply. The noise is the input-referred current noise from .noise, averaged over 1 to 10 MHz with every unit connected (code 31). The mismatch samples at ff_hot are taken for the second harmonic because ff_hot has the least margin of the five corners.

| Transimpedance at tt | Input current noise density, code 31 |
|---|---|
| ![transimpedance](plots/transimpedance.png) | ![noise](plots/noise.png) |

## Supply rejection before and after trim

Before trim the arrays sit at code 16 and qcode 16, the middle of their ranges. After trim the part keeps, at every temperature, the in-phase code found at 27 C and the quadrature code found there plus two. The figures below are from the chain bench of the same run, which sweeps the 32 in-phase codes at 1 MHz at the corner's temperature, runs the search with the engine at 27 C (both phases) and at the corner (the in-phase phase), sweeps the 32 quadrature codes at 5 MHz at 27 C at the in-phase code found, and then takes the supply gain at the corner with the codes shipped (extracted blocks). The supply gain before trim was taken at 1 MHz only.

| Run | Before trim, 1 MHz (dB) | Codes found at 27 C (in-phase, quadrature) | Codes shipped | After trim, 0.3 MHz | 1 MHz | 3 MHz | 5 MHz | Band at or below −20 dB |
|---|---|---|---|---|---|---|---|---|
| tt | −44.5 | 16, 15 | 16, 17 | −43.1 | −38.1 | −28.7 | −24.2 | 61 kHz to 7.99 MHz |
| ss_cold | −25.4 | 15, 10 | 15, 12 | −38.7 | −34.2 | −27.7 | −23.5 | 55 kHz to 7.21 MHz |
| ss_hot | −27.0 | 15, 10 | 15, 12 | −35.1 | −32.8 | −29.6 | −26.2 | 47 kHz to 9.45 MHz |
| ff_cold | −31.9 | 17, 21 | 17, 23 | −35.2 | −38.0 | −30.7 | −26.4 | 74 kHz to above 10 MHz |
| ff_hot | −22.7 | 17, 21 | 17, 23 | −29.3 | −27.3 | −24.7 | −22.2 | 54 kHz to 7.07 MHz |
| tt, five mismatch samples | −45.6 to −43.3 | 16, 15 | 16, 17 | −44.9 to −39.1 | −38.4 to −37.8 | −29.0 to −28.5 | −24.6 to −24.0 | 59–62 kHz to 7.82 MHz or above |

Over the five corners the in-phase code shipped spans codes 15 to 17 and the quadrature code found spans qcodes 10 (ss) to 21 (ff), shipped as 12 to 23; over the five samples at tt the codes found are 16 and 15. The in-phase search ends within one code of its sweep's minimum at the corner, and the quadrature search within one code of its sweep's minimum at 27 C, at every corner and sample (the project allows two).

The trimmed supply gain stays at or below −20 dB from 74 kHz to 7.07 MHz at every corner and sample, which holds the whole of 0.3 to 5 MHz. Below 47 to 74 kHz the ripple passes the sink-gate and reference filters, and the gain rises to −11.0 (ss_cold) to −15.4 dB (ff_hot) at 10 kHz; above 7 to 10 MHz the residual left by both trims grows with frequency, to −16.6 dB (ss_cold) at 10 MHz.

| Supply gain after trim, 10 kHz to 10 MHz | Supply gain at 1 MHz against in-phase code | Supply gain at 5 MHz against quadrature code, 27 C |
|---|---|---|
| ![trimmed supply gain](plots/trimmed_gain.png) | ![supply gain](plots/supply_gain.png) | ![quadrature gain](plots/quadrature_gain.png) |

The quadrature null moves up with temperature, most at ff: the model's drift record (doc/drift.md, `make drift`, model figures fitted on the extracted core) puts it at qcode 21 at 0 C, 22 at 27 C, 24 at 55 C and 26 at 85 C at ff, and at 10 to 11 at ss. Two codes added to the code found centre the shipped code on that drift: the worst trimmed supply gain over the band then moves from −18.8 dB with the code as found to −22.5 dB (scratch decks on the extracted core, doc/design_notes.rst, "The trimmed supply gain at 5 MHz missed -20 dB at ff_hot"), at the cost of the typical figure at 5 MHz, −24.2 dB at tt in the corner run, where the code as found gives about −39.7 dB (scratch decks, as above).

## Model

model/hawkecho.va is the channel's behavioural model for system simulation (OpenVAF, continuous-time). Its input is held at its operating point and the current through it is the signal; the supply enters as v = v(vdd) − vdd_nominal:

    v(outp, outn) = A(s) · (vtia − vref)
    vtia = −Rf · g · (i(in) + Is) / (1 + b1·s + b2·s²),  g = G / (1 + G + Rf·Gl)
    Is = [ gi·(1 − s·td) + s·Cq − s²·(L0 + code·Lu + qcode·La) + s³·(D0 + code·Du) ] · v − k · (1 + s·tk) · Y(s) · v
    Y(s) = 1/Rf + Gl + s·(Ct + Cf) − s²·Lin + s³·Din
    gi = gi0 + code·dgi,  Gl = Gin + code·gu,  Cq = Cq0 + qcode·dC,  Cin = Cin0 + (31 − qcode)·dC + code·cu,  Ct = Cq + Cin
    vref = (rs + code·rc) · (1 − s·tr) · v + g · ((1 + Rf·Gl)·k − gi·Rf) · v / (1 + s/wr) + rt · vtia
    A(s) = A · (1 + s/wz) / ((1 + s/wd) · (1 + s/wp))

b1 and b2 hold Rf·(Ct + (1 + G)·Cf), Rf·Ct and the inverter's output pole To. Setting a quadrature bit moves a unit from Cin to Cq, so Ct, the transimpedance and the noise do not move with qcode. The input noise is a white current with a flicker corner plus the inverter's voltage noise across Ct + Cf.

The model bench (benches/model.py) fits every parameter from runs of the core's blocks at the same corner, none of them the sweeps it is judged on: with in, fb and vtia held, the supply's current into the input at codes (0, 0), (31, 0) and (0, 31), the input's admittance at codes 0 and 31, fb's admittance and the current from vtia into both, each at 1 and 5 MHz and matched as a cubic in s; with vtia free, the inverter's gain and supply gain; the transimpedance's pole pair for To; .noise at code 31; and the post-amplifier in place. It then sweeps the 32 in-phase codes at 1 MHz (qcode 16) and the 32 quadrature codes at 5 MHz (at the in-phase code of least gain) on the model and on the transistors.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Largest difference, 32 in-phase codes at 1 MHz, above −45 dB | ≤ 3 dB | 0.94 | 0.08 | 0.05 | 0.34 | 0.18 |
| Largest difference, 32 quadrature codes at 5 MHz, above −45 dB | ≤ 3 dB | 0.80 | 1.44 | 1.14 | 0.07 | 0.29 |
| Fitted Rf (kOhm) | | 10.0 | 11.1 | 11.7 | 8.48 | 8.87 |
| Fitted G | | 42.3 | 28.6 | 41.0 | 43.7 | 39.3 |
| Fitted A | | 2.01 | 2.36 | 2.12 | 1.82 | 1.63 |
| Model's transimpedance at qcode 0 and 31 (dBOhm) | | 85.81, 85.81 | 88.03, 88.03 | 87.57, 87.57 | 83.54, 83.54 | 82.93, 82.93 |

The planted fault that moves one bit-4 unit of the injector onto bit 3's select lines, in the schematic and the layout, is caught by the in-phase row of this table: 13.37 dB at tt, above 3 dB at two corners of five (faults check of the same run). The planted fault that sizes the post-amplifier's loads a decade short, in the schematic and the drawing, is caught by the transimpedance row: 70.4 dBOhm at ff_hot, below 80 at every corner.

Every fitted parameter at every corner is in doc/results.md (model bench of the same run, extracted blocks). Load the model in ngspice with `pre_osdi build/model/hawkecho.osdi` and an instance such as `nchannel vdd 0 in outp outn hawkecho_model code=16 qcode=16` with the model card that the bench writes into model.cir of its run folder (build/signoff/hawkecho/spec/model/CORNER). The model's noise below about 10 kHz is higher than the transistors'.

## Trim engine

rtl/trim_engine.sv is synthesised and placed apart from the analog top (cells/hawkecho.spice), which meets it through eng_code[4:0], eng_qcode[4:0], eng_cmp_clk and eng_cmp_rst (into the top) and dec (out of it); code_out and qcode_out are the engine's codes. In the chain bench the engine runs beside the transistors in ngspice's d_cosim, compiled by Verilator. Its own checks are a self-checking bench in Icarus around a behavioural channel, whose every search is compared bit for bit with a reference search fed the same decisions, a reset test, and the stock OpenROAD flow on sky130hd.

| Check | Limit | Result | Run |
|---|---|---|---|
| Self-checking bench: 832 searches of both phases (every null at several offsets and noise levels, and 320 directed vote patterns, ties included, on both phases), 33,280 decisions, each search compared bit for bit and on every clock with a reference | 0 failures | 0 | logic bench (Icarus) |
| Outputs unknown after reset, with every input but rst_n at X | 0 | 0 | logic bench (Icarus) |
| Routing violations | 0 | 0 | flow bench (OpenROAD, sky130hd) |
| Setup slack, ss_100C_1v60, 5% derate, 62.5 ns period | ≥ 0 ns | 45.51 ns | flow bench |
| Hold slack, ff_n40C_1v95, 5% derate | ≥ 0 ns | 0.207 ns | flow bench |

The planted fault that keeps a bit on two votes of four is caught by the logic bench with 411 failures. The routed engine has 365 standard cells without fill (34 flip-flops, 2,919 um² of cells). The slack is taken after the flow by OpenSTA with one corner's Liberty at a time and the flow's extracted parasitics, because the flow's own report mixes its corners.

![routed trim engine](plots/trim_engine.png)

## Layout

![layout of the macro](plots/layout.png)

| The column of blocks and the kit cells | |
|---|---|
| ![the macro's right end](plots/layout_blocks.png) | The core runs the length of the macro. The post-amplifier (bottom), the bias (middle) and the detector (top) stand in a column beside the core's front end, the post-amplifier and bias turned end for end and the detector a quarter turn, so that each block's pins face the nets they join. The row of kit cells (ten mux2, an inv, an or2 and an and2 between five tap cells) lies over the core's right end, with its inputs going up to the macro's top edge and its outputs down into a channel of met1 tracks along the core's top edge. The codes and trim run along that channel to the core's left edge, and the quadrature codes straight down into the core's top edge. |

Signals run on met1 across and met2 along, and every block's ring (vdd on met3 with vss on met4 over it) is joined to the macro's ring by straps on both metals, which cross any signal. Under the core, the in and fb pins and the rin and rfb pins are joined, and vtia and vref run across to the post-amplifier's inputs. The outputs run up the gap between the core and the column from the bottom edge to the detector.

| Block | Outline (um) | Area as signoff reports it (um²) | Configuration | Row on the block alone |
|---|---|---|---|---|
| hawkecho (macro) | 1329.7 × 238.4 | 317,016 | signoff/macro.toml | transimpedance on the whole extraction |
| hawkecho_core | 1201.5 × 200.3 | 240,600 | signoff/core.toml | transimpedance from in to vtia − vref |
| hawkecho_postamp | 53.5 × 40.7 | 2,177 | signoff/postamp.toml | gain into the detector and 1 pF a side |
| hawkecho_bias | 94.2 × 70.7 | 6,659 | signoff/bias.toml | post-amplifier supply current |
| hawkecho_detector | 58.0 × 99.7 | 5,783 | signoff/detector.toml | input-referred offset, five samples |

The post-amplifier's pair is eight 12 um fingers a side in ABBA order with a dummy finger at each end, in a well of its own tied to its source; its loads are whole res_high_po_1p41 strips side by side between two dummy strips, and the tail's eight copies stand four on each side of their diode. The bias block and the post-amplifier's sinks draw every nfet of the tail mirror as 5 um fingers, because the kit's models are binned by finger width (doc/design_notes.rst), with each reference interleaved among its copies and the cascodes in a row of their own. The detector's input pair is a cross-quad of 6 um halves in a ring of dummies, the latch and the NAND latch are mirrored about the centre line, and the two coupling MIMs stand side by side with their reset switches mirrored.

The injector array runs along the core, one unit a column. Main and replica units alternate, and each bit's units are spread so that its centroid is at the array's middle. The front end at the right end holds the TIA and replica inverters on a common centroid with Rf and the four 4·Rf segments interleaved. The MIM capacitors lie over the resistor field, and the supply ring is vdd on met3 with vss on met4 above it.

The quadrature array sits at the right end of the MIM field over the resistor field, with Cq0 (47.4 um square) beside it: two rows of sixteen 5 × 5 um units in a point-symmetric order, so that every bit of two or more units centres on the array's middle, with the half unit in the place of a second bit-0 unit, a ring of 40 dummy units around them, and the plate drivers and the bit complements in a strip of their own.

The extracted wiring on in is about 0.61 pF with the array in (`signoff extract signoff/core.toml`), most of it the array's 1 mm input line, the quadrature buses and the MIM top plates' charge to their own bottom plates. At 27 C the quadrature null then falls at qcode 15 at tt, 10 at ss and 22 at ff, the minimum of the quadrature sweep at 5 MHz (chain bench of the corner run, extracted blocks).

| Core pin | Edge | Metal |
|---|---|---|
| c4 to c0, trim | left | met2 |
| q4 to q0 | top | met2 |
| in, rin, fb, rfb, vtia, vref | bottom | met2 |
| vq | top | met2 |
| vdd, vss | ring | met3, met4 |
