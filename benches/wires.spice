* estimated wire loads of the top, lumped to vss on its inner nets, for the benches that read cells/hawkecho.spice
* inner nets by their names under the instance xdut, and the ports by the names that every such bench gives them
cwvtia xdut.vtia 0 30f
cwvref xdut.vref 0 20f
cwoutp outp 0 40f
cwoutn outn 0 40f
cwcode4 xdut.code4 0 15f
cwcode3 xdut.code3 0 15f
cwcode2 xdut.code2 0 15f
cwcode1 xdut.code1 0 15f
cwcode0 xdut.code0 0 15f
cwqcode4 xdut.qcode4 0 15f
cwqcode3 xdut.qcode3 0 15f
cwqcode2 xdut.qcode2 0 15f
cwqcode1 xdut.qcode1 0 15f
cwqcode0 xdut.qcode0 0 15f
cwclk xdut.cmp_clk 0 10f
cwrst xdut.cmp_rst 0 10f
cwnbias xdut.nbias 0 25f
cwncas xdut.ncas 0 25f
cwvrst xdut.vrst 0 25f
cwdec dec 0 10f
