.subckt dial_feedback vdd vss inn vota vsense rng

* rf_high, 20 units of 50 kohm for 1 Mohm, 72 um2 each for 0.24% unit mismatch
xrh1 inn h1 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh2 h1 h2 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh3 h2 h3 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh4 h3 h4 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh5 h4 h5 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh6 h5 h6 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh7 h6 h7 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh8 h7 h8 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh9 h8 h9 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh10 h9 h10 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh11 h10 h11 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh12 h11 h12 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh13 h12 h13 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh14 h13 h14 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh15 h14 h15 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh16 h15 h16 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh17 h16 h17 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh18 h17 h18 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh19 h18 h19 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrh20 h19 fh vss sky130_fd_pr__res_high_po w=0.69 l=105.05

* rf_low, 2 units of the same kind for 100 kohm
xrl1 inn l1 vss sky130_fd_pr__res_high_po w=0.69 l=105.05
xrl2 l1 fl vss sky130_fd_pr__res_high_po w=0.69 l=105.05

* cf, 12 pF on both ranges
xcf inn vota sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31

* force gates, nmos at most 1.2 kohm from 0.085 to 0.44 V at the slow corners.
* the pmos conducts only above about 0.9 V, so it matters only while the loop
* settles and vota swings high.
xfhn fh high_en vota vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfhp fh high_en_b vota vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfln fl low_en vota vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflp fl low_en_b vota vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense gates, no dc current, small for low leakage on the open branch
xshn fh high_en vsense vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshp fh high_en_b vsense vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsln fl low_en vsense vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xslp fl low_en_b vsense vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* the decoder stays powered in power-down to hold the range, so its pmos are
* at l=0.3, where their off leakage at ff_hot bottoms out near 4 pA/um

* input buffer, small, drives only gates
xib1n rng_b rng vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib1p rng_b rng vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2n rng_buf rng_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xib2p rng_buf rng_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* break delay, 100 kohm and 0.5 pF hold the old range for about 35 ns at tt
xrd rng_buf slow vss sky130_fd_pr__res_high_po w=0.35 l=100
xcd vss slow sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xd1n late_b slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1p late_b slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2p late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high enable, or of rng_buf and late, so it closes at once and opens late
xnorp1 nor_mid rng_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorp2 high_en_b late nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorn1 high_en_b rng_buf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnorn2 high_en_b late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhin high_en high_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhip high_en high_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low enable, nand of rng_buf and late, so it closes at once and opens late
xnandn1 nand_mid rng_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandn2 low_en late nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandp1 low_en rng_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandp2 low_en late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlin low_en_b low_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlip low_en_b low_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dial_feedback
