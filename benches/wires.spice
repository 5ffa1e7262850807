* wire loads of the top, lumped to vss, for the benches that read cells/hawkecho.spice
* written by tools/wires.py from the macro's extraction less each drawn block's own; do not edit
* inner nets by their names under the instance xdut, and the ports by the names that every such bench gives them
cwcmpclk xdut.cmp_clk 0 8.9f
cwcmprst xdut.cmp_rst 0 7.2f
cwcode0 xdut.code0 0 153.2f
cwcode1 xdut.code1 0 152.2f
cwcode2 xdut.code2 0 151.3f
cwcode3 xdut.code3 0 150.5f
cwcode4 xdut.code4 0 132.5f
cwnbias xdut.nbias 0 3.2f
cwncas xdut.ncas 0 0.9f
cwqcode0 xdut.qcode0 0 7.3f
cwqcode1 xdut.qcode1 0 7.0f
cwqcode2 xdut.qcode2 0 6.1f
cwqcode3 xdut.qcode3 0 5.2f
cwqcode4 xdut.qcode4 0 4.2f
cwrin xdut.rin 0 6.1f
cwtrimb xdut.trimb 0 2.8f
cwvref xdut.vref 0 5.2f
cwvrst xdut.vrst 0 11.7f
cwvtia xdut.vtia 0 8.4f
cwin in 0 6.5f
cwoutp outp 0 28.6f
cwoutn outn 0 29.0f
cwibias ibias 0 9.5f
cwvq vq 0 3.2f
cwtrim trim 0 168.3f
cwdec dec 0 4.0f
