.subckt clevo_bias ibias vbn vbp vbt vbleed vcas vdd vss

* nmos reference, 6.25 ua/um
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ takes ibias, sets the nmos mirror density
xrfilt ibias vbn vss sky130_fd_pr__res_high_po w=1 l=20 $ about 6.9 kohm, with the 200 ff bypass a corner near 115 mhz for the reference noise

* pmos reference, 1.25 ua/um at l 1
xsinkp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 50 ua into the pmos diode
xdiodep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3 $ 1.25 ua/um at l 1: low vdsat and little dibl for tails near 0.25 v at ss_cold

* low-density nmos reference, 1.56 ua/um at l 1
xsrct vbt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3 $ 50 ua into the tail diode
xdiodet vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=34.3 ps=34.3 $ low vdsat for the post-amplifier's second tail at ss_cold

* bleed reference, 25 ua/um at l 0.35
xsinkb vbleed vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 50 ua into the bleed diode
xdiodeb vbleed vbleed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense so the bleed source adds little drain capacitance to the gain node

* cascode gate
xsrcc vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3 $ 50 ua into the cascode replica
xcasr vcas vcas mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ density of the tia cascode, 25 ua/um
xgainr mid vcas vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=.464 as=.464 pd=3.78 ps=3.78 $ triode, sets the gain-device vds near 0.26 v so both stacked devices keep headroom

* bypass
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff, holds the nmos gates against tail kickback
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff to vdd so the pmos vsg follows supply steps
xcbb vbleed vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff, bleed gates of both tias
xcbt vbt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff on the second-stage tail gate
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff on the cascode gates
.ends
