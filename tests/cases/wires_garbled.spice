* a capacitor line cut short, for tests of tools/wires.py
.subckt hawkecho_postamp vdd vss inp inn outp outn nbias ncas
Cw0 inp vss
.ends
