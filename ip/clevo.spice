.subckt clevo in ref_in outp outn range_hi dcoc_en ibias vdd vss

* fb and ref_fb are joined to their inputs here, so the loops close at this level
xbias ibias vbn vbp vbt vbleed vcas vdd vss clevo_bias
xfront in in ref_in ref_in tia_out ref_out range_hi vbleed vcas gc vdd vss clevo_front
xpost ref_out tia_out postp postn vbp vbt vdd vss clevo_postamp
xlimamp postp postn limp limn vbn vdd vss clevo_limamp
xbuffer limp limn outp outn vbn vdd vss clevo_buffer

* offset cancellation senses the outputs and feeds the replica input
xdcoc outp outn ref_in dcoc_en range_hi vbn vbp gc vdd vss clevo_dcoc
.ends
