* capacitive microphone with its bias, pad and board
* placeholder figures: no microphone datasheet is cited yet, so Cmic, the
* pad and the bias are examples (listed in signoff/pending as mic_datasheet)
.subckt mic pin sound vss
VPOL sound plate dc 0
CMIC plate pin 1.5p
CPAD pin vss 0.5p
.ends
