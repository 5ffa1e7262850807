* a drawn block's extraction in the shape Magic writes it, for tests of tools/wires.py
.subckt hawkecho_postamp vdd vss inp inn outp outn nbias ncas
X0 outn inp source source sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35
Cw0 inp vss 2e-15
Cw1 inp inn 1e-15
Cw2 outp vss 5e-15
Cw3 outp outp 9e-15
.ends
