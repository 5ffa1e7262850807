# hawkecho

hawkecho is the receive channel of one element of a wearable ultrasound patch, built as a SKY130 hard macro. A CMOS inverter with a res_high_po feedback resistor turns the transducer current into a voltage, and a resistively loaded differential pair drives the ADC against a low-pass filtered reference from a quarter-scale replica. The channel sits beside switching logic and a regulator, so its main figure is supply rejection after trim.

A plain inverter passes supply ripple to its output by k = gmp/(gmn + gmp). hawkecho cancels it with a binary-weighted transconductance from the supply into the TIA input: degenerated pfet_01v8 units with their gates on a quiet voltage (vq), each steered to the input or to a dump node, with matched nfet_01v8 sinks returning the DC. The in-phase ripple vanishes near gi = k/Rf, and a trimmed MIM capacitance Cq from the supply to the input cancels the quadrature current that the transducer and the input draw: a fixed Cq0 and a 5-bit binary array of MIM units whose bottom plates are driven to vdd or vss, so that the capacitance on the input does not move with the code. Both codes are found at production test by an AC-coupled StrongARM detector and a successive-approximation trim engine in SystemVerilog, the in-phase code on supply steps and the quadrature code on the ramps between them.

## Block diagram

```
 vdd ─┬──────────┬───────────────────┬──────────────────────────────┐
      │ Cq0+array│ injector (code)   │ replica 1/4 + injector/4      │ bias ◄── ibias
      │          ▼                   ▼                               │   │
 in ──┴────●──► inverter ──● vtia   inverter ── RC ──● vref          │   ▼ tail
   5 pF    │       └── Rf ─┘  │                      │               └──► post-amplifier ──► outp, outn
 (bench)                      └──────────────────────┴──────────────────►   (gain 2)            │
                                                                                               ▼ 0.8 pF
 clk, rst_n, trim ──► trim engine ── code, qcode ──► mux2 ◄── code_in, qcode_in     StrongARM detector
                           ▲                          └─► injectors, array                  │
                           └──────────────── dec ◄──────────────────────────────────────────┘
```

| Block | Cell | Schematic | Layout |
|---|---|---|---|
| TIA: inverter of 8 nfet_01v8_lvt and 12 pfet_01v8 fingers, Rf, the fixed Cq0 | hawkecho_tia | cells/tia.spice | layout/frontend.py |
| Quadrature array: 31 MIM units in binary groups and a half unit, each with its plate driver | hawkecho_quadrature | cells/quadrature.spice | layout/quadrature.py |
| Injector: two 13-finger fixed parts, 5 binary bits, half-LSB unit, sinks, steering, code buffers, sink bias, dump holder | hawkecho_injector | cells/injector.spice | layout/injector_array.py |
| Replica: quarter-scale inverter, 4·Rf, injector at a quarter of the current, 28 kHz low-pass | hawkecho_replica | cells/replica.spice | layout/frontend.py, layout/injector_array.py |
| Core: TIA, injector, quadrature array and replica | hawkecho_core | cells/core.spice | layout/core.py |
| Post-amplifier: ABBA pfet_01v8_lvt pair, res_high_po loads, tail of eight copies | hawkecho_postamp | cells/postamp.spice | layout/postamp.py |
| Bias: cascoded nfet mirror from ibias, bias-line filters, detector reset level | hawkecho_bias | cells/bias.spice | layout/bias.py |
| Detector: coupling MIMs with reset switches, StrongARM with a cross-quad pair, NAND latch | hawkecho_detector | cells/detector.spice | layout/detector.py |
| Top: the blocks and the kit's mux2, inv, or2 and and2 cells where logic meets analog | hawkecho | cells/hawkecho.spice | layout/hawkecho.py |
| Trim engine and its d_cosim wrapper | trim_engine | rtl/trim_engine.sv, rtl/hawkecho_logic.v | flow/ (OpenROAD) |

The channel ships as one hard macro, hawkecho (build/gds/hawkecho.gds with its LEF, build/lef/hawkecho.lef), that holds every analog block and the kit cells of the top. The trim engine stays a separate digital block, so that several channels can share one engine; the macro's eng_* pins take its codes and detector controls, and dec returns the decision.

## Key parameters

Figures from `signoff run signoff/hawkecho.toml` on the tree committed as bc03899 (SIGNOFF PASS) with every analog block (core, post-amplifier, bias and detector) simulated from its own Magic extraction (capacitance only), the kit cells from their SPICE netlists and the top's wires as loads set from the macro's extraction, at tt (1.8 V, 27 C) and at the worst of the five corners. Supply-rejection figures are after both trims, with the in-phase code found at 27 C and the quadrature code found there plus two. The macro's own row and area come from `signoff run signoff/macro.toml` on the same tree. The datasheet, doc/datasheet.md, gives the pins, the trim procedure, the tester time and every figure before and after trim, and doc/results.md every figure at every corner.

| Parameter | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Transimpedance at 1 MHz | ≥ 80 dBOhm | 85.8 | 82.9 | ff_hot |
| Same, on the macro's whole extraction | ≥ 80 dBOhm | 85.8 | 82.9 | ff_hot |
| −3 dB bandwidth | ≥ 10 MHz | 39.5 | 29.2 | ss_cold |
| Input current noise, 1 to 10 MHz | ≤ 3 pA/rtHz | 2.52 | 2.86 | ff_hot |
| Second harmonic, five mismatch samples at ff_hot | ≤ −40 dBc | | −45.9 | sample 1 |
| Supply to output at 1 MHz, after trim | ≤ −20 dB | −38.1 | −27.3 | ff_hot |
| Supply to output after trim, worst of 0.3, 1, 3 and 5 MHz | ≤ −20 dB | −24.2 | −22.2 | ff_hot |
| Quadrature search, distance from its sweep's minimum | ≤ 2 codes | 0 | 1 | ff_cold, ff_hot |
| Echo-to-ripple ratio after trim | ≥ 25 dB | 50.0 | 36.3 | ff_hot |
| Power, no signal | ≤ 4 mW | 1.46 | | |
| Model against transistors, 32 in-phase codes at 1 MHz | ≤ 3 dB | 0.94 | 0.94 | tt |
| Model against transistors, 32 quadrature codes at 5 MHz | ≤ 3 dB | 0.80 | 1.44 | ss_cold |
| Trim engine: bench failures, unknown outputs after reset, routing violations | 0 | 0 | | |
| Trim engine: setup slack (slow) and hold slack (fast), 5% derate | ≥ 0 ns | | 45.5, 0.207 | |
| Macro, as signoff reports it | | 1329.7 × 238.4 um, 317,016 um² | | |

Two stretch rows are missed: the input current noise, 2.49 to 2.86 pA/rtHz over the corners against 2.2 pA/rtHz (noise_stretch), and the worst trimmed supply gain over 0.3 to 5 MHz, −22.2 to −26.4 dB over the corners against −26 dB (psr_band_stretch), because the tester centres the quadrature code on its drift with temperature rather than on its null at 27 C (doc/datasheet.md). The trimmed supply gain stays at or below −20 dB from 74 kHz to 7.07 MHz at every corner and mismatch sample.

| Transimpedance at tt | Supply to output after both trims, five corners |
|---|---|
| ![transimpedance](doc/plots/transimpedance.png) | ![trimmed supply gain](doc/plots/trimmed_gain.png) |

![layout of the macro](doc/plots/layout.png)

## Building and testing

Two commands set up and run everything on a fresh machine:

```
make chain        # installs the Python packages, builds the gm/ID tables, the engine, every block's and the macro's layout and the model, then runs the whole chain at tt
bash .ci/run      # installs make and g++ where missing, then runs `make test`: the Python packages, the builds, pytest and signoff on every configuration
```

The project needs ngspice 45 with XSPICE d_cosim and its vlnggen script, OpenVAF, Verilator, Icarus Verilog, Magic, netgen and KLayout (which signoff runs on the drawn blocks and the macro; make runs Magic to write the LEF), Yosys, OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME, the sky130A kit under $PDK_ROOT, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command that judges every row of the specification from signoff/hawkecho.toml (with signoff/core.toml, postamp.toml, bias.toml and detector.toml for the drawn blocks, signoff/macro.toml for the macro and signoff/crossings.toml for the crossings). Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. The DRC that signoff runs (the kit's KLayout deck and Magic's full rules) leaves out rules nsd.5a and psd.5a, the implant's enclosure of diffusion and tap, so tools/implants.py checks them on every block and on the macro (`make implants`), and a finding fails `make test`; the CI run on 36063ba found none. Rows not yet met are listed in signoff/pending, which is empty at present.

| Target | What it does |
|---|---|
| make | the Python packages of requirements.txt (once), gm/ID tables (tools/gmid.py) into build/gmid, engine library into build/logic, every block's GDS and the macro's GDS into build/gds and its LEF into build/lef, the compiled model into build/model |
| make layout | the GDS of each block and of the macro, and the macro's LEF (Magic) |
| make wires | extracts every block and the macro with `signoff extract` and writes the top's wire loads into benches/wires.spice (tools/wires.py), which is committed and read by every bench of the top |
| make chain | the chain bench at tt, without mismatch samples |
| make drift | both codes found at 27 C, the quadrature code plus the tester's two, applied from 0 to 85 C at each process, on the model, into doc/drift.md (about 20 CPU-minutes, not part of CI) |
| make implants | rules nsd.5a and psd.5a on the GDS of every block and of the macro (tools/implants.py) |
| make test | pytest, the implant rules, then `signoff run` on each configuration in signoff/ |
| make plots | doc/plots (with the layout pictures) and doc/results.md from the last `signoff run signoff/hawkecho.toml` (after make test or make signoff) |

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with the reasons for sizes beside the devices |
| rtl/ | trim engine and its d_cosim wrapper |
| model/ | Verilog-A model of the channel, fitted by benches/model.py |
| flow/ | OpenROAD-flow-scripts configuration of the trim engine on sky130hd, its timing script and the flow bench |
| layout/ | gdstk scripts of each block and of the macro, on shared primitives (devices, passives) |
| benches/ | plain decks (ac, noise, hd2, loop, startup, and each drawn block's own: core_ac, postamp_ac, bias_tail, detector_offset, macro_ac), the shared fixtures, levels and the top's wire loads, the chain, saturation, model and logic benches and the figures script |
| tools/ | the implant rules nsd.5a and psd.5a, gm/ID tables, measurements (DFT, crossings, phase margin, settling, band noise, the detector's trip point), plots, the layout pictures, the macro's LEF script, the top's wire loads, the results table, the drift record |
| tests/ | pytest tests, their cases, the engine's SystemVerilog testbenches (tests/logic), and the planted faults |
| signoff/ | configurations (the channel, each drawn block, the macro, the crossings), the locked limits copy, pending |
| doc/ | datasheet, design review, design notes, crossings, drift record, results, plots |
