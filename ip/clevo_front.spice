.include clevo_tia.spice

.subckt clevo_front in fb ref_in ref_fb tia_out ref_out range_hi vbleed vcas gc vdd vss

* signal and replica
xsignal in fb tia_out vdd vss vbleed vcas lo lo_b gc clevo_tia
xreplica ref_in ref_fb ref_raw vdd vss vbleed vcas lo lo_b gc clevo_tia
xdummy ref_in vss sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32 $ 600 ff, gives the replica the photodiode's input pole

* replica filter
xrfilt ref_raw ref_out vss sky130_fd_pr__res_high_po w=1 l=14 $ about 5 kohm
xcfilt ref_out vss sky130_fd_pr__cap_mim_m3_1 w=13.75 l=13.75 $ with xcsupply 580 ff, corner near 55 mhz keeps replica noise low
xcsupply ref_out fsup sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 ff on vdd in the high range, so ref_out carries the supply ripple that tia_out carries near 1 ghz

* range decode
xinvn lo range_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xinvp lo range_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control, minimum size
xbufn lo_b lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
xbufp lo_b lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static control, minimum size
xsupn fsup lo vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ holds xcsupply on vss in the low range, on-resistance small against its 800 ohm at 1 ghz
xsupp fsup lo vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2 $ holds xcsupply on vdd in the high range, on-resistance small against its 800 ohm at 1 ghz
.ends
