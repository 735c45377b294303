* the gain control's source: the offset-cancellation block closed around a front end, post-amplifier and buffer of its own,
* with a steady photocurrent; at its operating point the net injection equals the photocurrent, and gc is the control at that mean
* the limiting stages are left out, since they make a dc solution slow, and the buffer keeps the sense inputs at the channel's level
* its supply and reference are off until a deck needs gc, so the other analyses solve their own circuit alone
vgenvdd genvdd 0 0
igen 0 genin dc 0
igenbias genvdd genbias 0
xgenbias genbias genvbn genvbp genvbt genvbleed genvcas genvdd 0 clevo_bias
xgenfront genin genin genref genref gentia genrefout range_hi genvbleed genvcas gengc genvdd 0 clevo_front
xgenpost genrefout gentia genpostp genpostn genvbp genvbt genvdd 0 clevo_postamp
xgenbuffer genpostp genpostn genoutp genoutn genvbn genvdd 0 clevo_buffer
xgendcoc genoutp genoutn genref genvdd range_hi genvbn genvbp gengc genvdd 0 clevo_dcoc
