.subckt clevo_buffer inp inn outp outn vbn vdd vss

* followers
* the source takes the inner strips, so the output carries the smaller junction
* lvt for about 0.1 V less vgs than nfet_01v8 at ss, which the sink needs for headroom; w 48 holds 150 mV at ss_cold with a 1.02 V input, l minimum for the smallest gate load
xfollowp vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32
* matched to xfollowp
xfollown vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32

* sinks
* 0.6 mA at 6.25 uA/um from the w 8 l 0.5 reference; 8 um fingers copy the reference device, drain on the inner strips
xsinkp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
* matched to xsinkp
xsinkn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06

* wire load, estimate
* about 100 um of route to the cdr input on each side
cwirep outp vss 10f
cwiren outn vss 10f

.ends
