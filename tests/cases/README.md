# Test cases

Inputs that the tests read. Each was written for this project, by hand or by one of its benches:

| File | Origin |
|---|---|
| model_core.log | generated: core.log of the model bench's core session (benches/model.py, core_deck) at tt on the extracted core, from `signoff sim signoff/hawkecho.toml model --corner tt` |
| logic_*.log | the logic bench's summary and reset lines, as Icarus prints them, clean and with planted failures |
| logic_cosim_order.cir | a d_cosim deck that checks the bit order of the engine's ports |
| flow_*.log | OpenROAD routing and OpenSTA reports in the shapes the flow bench reads, clean, failing and cut short |
| wrdata_*.txt | ngspice wrdata files, one with a known response and one garbled |
| detector_offset_garbled.txt | a detector offset record cut short, for the trip-point finder of tools/measure.py |
| wires_block.spice, wires_garbled.spice | a block's extraction in the shape Magic writes it, whole and with a capacitor line cut short, for tools/wires.py |
