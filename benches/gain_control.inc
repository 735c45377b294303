* the gain control's source: the offset-cancellation block closed around a front end of its own, with a steady photocurrent
* the block senses the two tia outputs directly, which leaves out the limiting stages that make a dc solution slow;
* at its operating point the net injection equals the photocurrent, and gc is the control at that mean
* its supply and reference are off until a deck needs gc, so the other analyses solve their own circuit alone
vgenvdd genvdd 0 0
igen 0 genin dc 0
igenbias genvdd genbias 0
xgenbias genbias genvbn genvbp genvbt genvbleed genvcas genvdd 0 clevo_bias
xgenfront genin genin genref genref gentia genrefout range_hi genvbleed genvcas gengc genvdd 0 clevo_front
xgendcoc genrefout gentia genref genvdd range_hi genvbn genvbp gengc genvdd 0 clevo_dcoc
