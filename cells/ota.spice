.subckt ota vdd vss ibias inp inn out

* reference
xreference ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference_copy bias_p ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos cascode bias and its copies
xpbias_top bias_p_top bias_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; triode, leaves the loads about 0.5 v
xpbias bias_p bias_p bias_p_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnsource_top bias_n_top bias_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnsource bias_n bias_p bias_n_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcsource_top bias_c_top bias_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcsource bias_c bias_p bias_c_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nmos cascode bias
xcdiode bias_c bias_c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak on purpose, about 3.1 v

* tail and sink reference
* tail and sink keep the source resistance ratio of this diode. the degeneration cuts the
* bias chain noise they pass on by about five, which the sampled noise needs at ff_hot.
xndiode bias_n bias_n diode_source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdiode_resistor diode_source vss vss sky130_fd_pr__res_high_po w=0.35 l=38.5  ; about 39 kohm

* first stage
xtail tail bias_n tail_source vss sky130_fd_pr__nfet_g5v0d10v5 w=168 l=2 nf=21 ad=48.72 as=48.72 pd=337.8 ps=337.8
xtail_resistor tail_source vss vss sky130_fd_pr__res_high_po w=5.73 l=31.61  ; about 1.8 kohm at a drawable width
xinput_plus drain_plus inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=180 l=7 ad=52.2 as=52.2 pd=360.6 ps=360.6  ; area for flicker noise
xinput_minus drain_minus inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=180 l=7 ad=52.2 as=52.2 pd=360.6 ps=360.6
xcascode_plus stage1 bias_c drain_plus vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcascode_minus mirror bias_c drain_minus vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpcascode_plus stage1 bias_p load_plus vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xpcascode_minus mirror bias_p load_minus vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xload_plus load_plus mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=132 l=3 ad=38.28 as=38.28 pd=264.58 ps=264.58  ; low gm for noise
xload_minus load_minus mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=132 l=3 ad=38.28 as=38.28 pd=264.58 ps=264.58

* second stage
xdriver out stage1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1 nf=10 ad=87 as=87 pd=600.6 ps=600.6
xsink out bias_n sink_source vss sky130_fd_pr__nfet_g5v0d10v5 w=376 l=2 nf=20 ad=109 as=109 pd=752.6 ps=752.6
xsink_resistor sink_source vss vss sky130_fd_pr__res_high_po w=5.73 l=13.5  ; about 830 ohm

* compensation
xnull stage1 zero vss sky130_fd_pr__res_high_po w=1.41 l=2.125  ; about 0.8 kohm, scaled with the miller capacitor to keep the zero near 8 mhz
xmiller1 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7  ; fifteen plates, about 25 pf, set the sampled noise
xmiller2 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller3 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller4 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller5 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller6 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller7 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller8 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller9 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller10 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller11 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller12 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller13 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller14 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xmiller15 zero out sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
.ends
