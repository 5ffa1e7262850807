.subckt hawkecho_bias vdd vss ibias nbias ncas vrst

* reference, the 21 kohm drop holds the mirror drain near 0.18 V
* mirror devices are written as their drawn fingers, because the models are binned by finger width
xdrop ibias nbias vss sky130_fd_pr__res_high_po_0p35 l=20
xrefcas0 nbias ibias refmid vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefcas1 nbias ibias refmid vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref0 refmid nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref1 refmid nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bias line filters
xcasfilter ibias ncas vss sky130_fd_pr__res_high_po_0p35 l=20
xcascap ncas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbiascap nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* reset level, 10 uA into a diode and 10 kohm, about 0.9 V
xsink0 pgate ncas sinkmid vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink1 pgate ncas sinkmid vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkref0 sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkref1 sinkmid nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpdiode0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdiode1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpcopy0 vrst pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpcopy1 vrst pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xlevel vrst vrst levelr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlevelres levelr vss vss sky130_fd_pr__res_high_po_0p35 l=9
xdecap vrst vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends hawkecho_bias
