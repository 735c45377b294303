range: one case of the dynamic-range bench, offset-cancellation loop on, ref_in open
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/clevo.spice
.include $ROOT/benches/photodiode.inc
$PATTERN_INCLUDE

* supply, range pin, loop enabled
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vrange rsrc 0 {$RANGE_HI*vdd}
rrange rsrc range_hi 10k
vdcoc dcsrc 0 {vdd}
rdcoc dcsrc dcoc_en 10k

* photocurrent, nothing on ref_in
$SOURCE
xpd pd in photodiode

xdut in ref_in outp outn range_hi dcoc_en ibias vdd 0 clevo
cloadp outp 0 100f
cloadn outn 0 100f
$INITIAL

.control
$ANALYSIS
.endc
.end
