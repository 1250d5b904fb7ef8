* capacitive microphone on the input pin
*
* Capacitance and polarization from the Microphone Handbook for the Falcon
* Range of Microphone Products (Bruel & Kjaer), chapter 5, Free-field 1/2"
* Microphone Type 4191: 18 pF typical at 250 Hz (section 5.7, Capacitance),
* taken as constant, and 200 V positive polarization (section 5.8,
* Polarization Voltage). A positive pressure gives a negative output for this
* polarization (section 5.8), so the pressure node sound drives the plate
* inverted. The polarization supply reaches the backplate through its own
* high-value resistor and is held at 200 V from t = 0, so a run from zero
* with uic starts with the microphone already charged.
.subckt mic pin sound vss
VPOL plate pressure dc 200
EPRESS pressure vss sound vss -1
CMIC plate pin 18p ic=200

* pad, bond wire and board trace, an estimate
CPAD pin vss 0.5p
.ends
