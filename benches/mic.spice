* capacitive microphone with its bias, pad and board
.subckt mic pin sound vss
VPOL sound plate dc 0
CMIC plate pin 1.5p
CPAD pin vss 0.5p
.ends
