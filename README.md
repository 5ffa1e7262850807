# hawkecho

hawkecho is the receive channel of one element of a wearable ultrasound patch, built as a SKY130 hard macro. A CMOS inverter with a res_high_po feedback resistor turns the transducer current into a voltage, and a resistively loaded differential pair drives the ADC against a low-pass filtered reference from a quarter-scale replica. The channel sits beside switching logic and a regulator, so its main figure is supply rejection after trim.

A plain inverter passes supply ripple to its output by k = gmp/(gmn + gmp). hawkecho cancels it with a binary-weighted transconductance from the supply into the TIA input: degenerated pfet_01v8 units with their gates on a quiet voltage (vq), each steered to the input or to a dump node, with matched nfet_01v8 sinks returning the DC. The in-phase ripple vanishes near gi = k/Rf, and a MIM capacitor Cq from the supply to the input cancels the quadrature current that the transducer draws. The code is found at production test by an AC-coupled StrongARM detector and a successive-approximation trim engine in SystemVerilog.

## Block diagram

```
 vdd ─┬──────────┬───────────────────┬──────────────────────────────┐
      │ Cq       │ injector (code)   │ replica 1/4 + injector/4      │ bias ◄── ibias
      │          ▼                   ▼                               │   │
 in ──┴────●──► inverter ──● vtia   inverter ── RC ──● vref          │   ▼ tail
   5 pF    │       └── Rf ─┘  │                      │               └──► post-amplifier ──► outp, outn
 (bench)                      └──────────────────────┴──────────────────►   (gain 2)            │
                                                                                               ▼ 0.8 pF
 clk, rst_n, trim ──► trim engine ── code ──► mux2 ◄── code_in                     StrongARM detector
                           ▲                   └── code[4:0] ──► both injectors            │
                           └──────────────── dec ◄──────────────────────────────────────────┘
```

| Block | Cell | File |
|---|---|---|
| TIA: inverter of 8 nfet_01v8_lvt and 12 pfet_01v8 fingers, Rf, Cq | hawkecho_tia | cells/tia.spice |
| Injector: two 13-finger fixed parts, 5 binary bits, half-LSB unit, sinks, steering, code buffers, sink bias, dump holder | hawkecho_injector | cells/injector.spice |
| Replica: quarter-scale inverter, 4·Rf, injector at a quarter of the current, 28 kHz low-pass | hawkecho_replica | cells/replica.spice |
| Core, drawn by layout/core.py | hawkecho_core | cells/core.spice |
| Post-amplifier | hawkecho_postamp | cells/postamp.spice |
| Bias | hawkecho_bias | cells/bias.spice |
| Detector | hawkecho_detector | cells/detector.spice |
| Top, with the kit's mux2, inv, or2 and and2 cells where logic meets analog | hawkecho | cells/hawkecho.spice |
| Trim engine and its d_cosim wrapper | trim_engine | rtl/trim_engine.sv, rtl/hawkecho_logic.v |

## Signal interface

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V, 1.71 to 1.89 V, with ripple |
| in | analog input | transducer current; 5 pF transducer to vss |
| outp, outn | analog output | differential output into a 1 pF ADC sampling load on each pin, common mode 0.15 to 0.22 V over the corners |
| ibias | analog input | 10 uA drawn into the pin |
| vq | analog input | quiet voltage for the injector gates, 0.25 V, decoupled on chip |
| clk | digital input | 16 MHz during trim |
| rst_n | digital input | asynchronous reset of the trim engine, active low |
| trim | digital input | high starts a search; low returns the array to code_in, holds the detector's reset high and its clock low |
| code_in[4:0] | digital input | injector code in normal operation |
| code_out[4:0] | digital output | code found by the last search |
| done | digital output | high from the end of a search until trim falls |

The analog top, cells/hawkecho.spice, holds everything except the engine's gates. Until the engine is placed by the logic flow, it is simulated beside the top in d_cosim and meets it through the pins eng_code[4:0], eng_cmp_clk and eng_cmp_rst (into the top) and dec (out of it), and code_out is the engine's code.

## Key parameters

Figures from `signoff run signoff/hawkecho.toml` with hawkecho_core simulated from its Magic extraction (capacitance only) and the post-amplifier, bias, detector and kit cells on their schematics with estimated wire loads, at tt (1.8 V, 27 C) and at the worst of the five corners (tt, ss and ff at 0 and 85 C, 1.71 V for ss and 1.89 V for ff, resistors and capacitors high at ss and low at ff). The sign-off command labels these rows "on the schematic" because not every block is drawn. Supply-rejection figures are after trim, with the code found at 27 C. Every figure per corner is in doc/results.md, which `make plots` writes from the same run. The units' saturation margin is the one figure taken on the core's schematic, because it names devices.

| Parameter | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Transimpedance at 1 MHz | ≥ 80 dBOhm | 88.0 | 82.9 | ff_hot |
| −3 dB bandwidth | ≥ 10 MHz | 44.8 | 34.4 | ss_cold |
| Input current noise, 1 to 10 MHz, code 31 | ≤ 3 pA/rtHz (stretch 2.2) | 2.46 | 2.83 | ff_hot |
| Second harmonic, 200 mVpp differential at 5 MHz | ≤ −40 dBc | −57.9 | −45.1 | ff_hot |
| Supply to output at 1 MHz, after trim | ≤ −20 dB (stretch −26) | −43.2 | −25.6 | ff_hot |
| Supply to output at 1 MHz, after trim, five mismatch samples | ≤ −20 dB | | −39.8 | tt, sample 5 |
| Supply to output at 1 MHz, code 16 | | −43.2 | −24.1 | ff_hot |
| Searched code from the sweep's minimum | ≤ 2 codes | 0 | 1 | every corner but tt |
| Echo-to-ripple ratio after trim (10 uApp at 2.5 MHz, 50 mVpp at 1 MHz) | ≥ 25 dB | 55.0 | 34.7 | ff_hot |
| Power, no signal | ≤ 4 mW at tt | 1.46 | | |
| TIA loop phase margin | ≥ 45 deg | 72.6 | 71.9 | ss_cold |
| Replica loop phase margin | ≥ 45 deg | 69.0 | 69.0 | tt |
| Start-up, from 1.71 V to every self-biased node within 1 mV | ≤ 200 us | 141 | 175 | ss_hot |
| Output offset, untrimmed, mean ± 3 sigma of five samples, extracted core | none | 2.4 ± 20.8 mV | | |
| Code found at 27 C against the code found at the corner's temperature | ≤ 2 codes | 0 | 1 | ss_cold, ff_hot |
| Core alone, in to vtia − vref at 1 MHz, code 16 (signoff/core.toml) | ≥ 74 dBOhm | 79.8 | 78.7 | ff_hot |

The model agreement, the logic bench, the reset test and the logic flow are not built yet, so `signoff run` ends SIGNOFF OPEN with those rows in signoff/pending. The short benches also run at eight crossings of process, supply, temperature and passives (signoff/crossings.toml, doc/crossings.rst).

| Transimpedance at tt | Supply to output against code, five corners | Trim search at tt |
|---|---|---|
| ![transimpedance](doc/plots/transimpedance.png) | ![supply gain](doc/plots/supply_gain.png) | ![search](doc/plots/search.png) |

The plots are drawn by tools/plots.py from the same run.

## Layout

hawkecho_core is drawn by layout/core.py with gdstk from the kit's layers, and `make` writes build/gds/hawkecho_core.gds. It measures 1149.5 × 200.3 um, and signoff reports an area of 230,190 um². signoff/core.toml finds no DRC error in KLayout's deck or Magic's full rules, matches the schematic in netgen (626 devices and 15 ports), and holds the core's own transimpedance row at tt, ss_cold and ff_hot on the extraction.

![layout](doc/plots/layout.png)

The injector array runs along the core, one unit a column, with the source resistors above a band of code lines and the sinks and their resistors below. Main and replica units alternate, each bit's units are spread so that its centroid is at the array's middle, and the four master units and both RC resistors sit in the middle. The code buffers are at the left end and the dump holder at the right. The MIM capacitors lie over the resistor field above a met2 plane at vss, with Cq's top plate on in. The front end at the right end holds the TIA and replica inverters on a common centroid with end dummies, and Rf with the four 4·Rf segments interleaved. The supply ring is vdd on met3 with vss on met4 above it, so every part reaches either rail from inside without a crossing, and every pin is labelled at the edge.

| Core pin | Edge | Metal |
|---|---|---|
| c4 to c0, trim | left | met2 |
| in, rin, fb, rfb, vtia, vref | bottom | met2 |
| vq | top | met2 |
| vdd, vss | ring | met3, met4 |

The extracted wiring on in is about 0.48 pF (`signoff extract signoff/core.toml`), most of it the array's 1 mm in line and the MIM top plate's charge to its own bottom plate, against the 60 fF the schematic estimated. Cq was re-centred on it (47.4 um square), which leaves a quadrature part at the trimmed code of −0.041 at ss_cold and +0.045 at ff_hot (chain bench, extracted).

## Trim procedure

The tester holds the input quiet and code_in at 16, the search's first trial, so that the replica's reference has settled there, and steps vdd between 1.72 and 1.88 V at 1 MHz, with 10 ns edges, in step with a 16 MHz clock, so a period is 16 clocks. The supply rises at clock 0 and falls at clock 8. The detector decides at clock 7, late in the high half, when only the in-phase residual is left, and its coupling capacitors are reset at clocks 12 to 14. The engine starts when it samples trim high, at clock 8 of period 0, and tests bits 4 to 0 MSB first with four decisions each (periods 1 to 20). A bit is kept on three or four rises, and a 2 to 2 tie clears it. done rises at clock 9 of period 20, 20.1 us after the start, and the tester reads code and stores it in the part's code_in. During the search the half-LSB unit is dumped, so the search ends on the code nearest the null rather than the one below it. Tester time is 21 us of trim a part, plus the settling of the supply and bias (the start-up figure below).

A part keeps the code found at 27 C. The chain bench therefore searches at 27 C with the corner's process, applies that code at the corner's supply and temperature for the supply-rejection and echo-to-ripple rows, and searches again at the corner's temperature for the trim-search row. The shipped_code_drift row records the distance between the two codes.

## Building and testing

Two commands set up and run everything on a fresh machine:

```
make chain        # builds the gm/ID tables and the engine, then runs the whole chain at tt
bash .ci/run      # installs the packages, then runs `make test`: pytest and signoff on every configuration
```

The project needs ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator, Icarus Verilog, Magic, netgen and KLayout (which signoff runs on the drawn core), the sky130A kit under $PDK_ROOT, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command that judges every row of the specification from signoff/hawkecho.toml (with signoff/core.toml for the drawn core and signoff/crossings.toml for the crossings). Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. Until every part is built, the run ends SIGNOFF OPEN, with what is still open listed in signoff/pending.

| Target | What it does |
|---|---|
| make | gm/ID tables (tools/gmid.py) into build/gmid, engine library into build/logic, the core's GDS into build/gds |
| make layout | the core's GDS alone |
| make chain | the chain bench at tt, without mismatch samples |
| make test | pytest, then `signoff run` on each configuration in signoff/ |
| make plots | doc/plots (with the layout picture) and doc/results.md from the last `signoff run signoff/hawkecho.toml` (after make test or make signoff) |

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with the reasons for sizes beside the devices |
| rtl/ | trim engine and its d_cosim wrapper |
| layout/ | gdstk script of the core and its parts (devices, passives, front end, injector array) |
| benches/ | plain decks (ac, noise, hd2, loop, startup, core_ac), the shared fixtures and levels, the chain and saturation benches and the figures script |
| tools/ | gm/ID tables, measurements (DFT, crossings, phase margin, settling, band noise), plots, the layout picture |
| tests/ | pytest tests, their cases, and the planted faults |
| signoff/ | configurations (the channel, the drawn core, the crossings), the locked limits copy, pending |
| doc/ | design review, design notes, crossings, plots |
