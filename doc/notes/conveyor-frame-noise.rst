Conveyor noise seen by the gated integrator
===========================================

1 Failure
---------

The noise testbench gives 25 pA rms at 1 nA for a plain 1 kHz integral of
the input-referred spectrum, within the 30 pA of the specification. The
figure that the code sees is 240 pA rms in a 1 kHz band, or 2.3 LSB per
frame, at tt.

2 Cause
-------

The integrator takes a 12.8 us window every 28.8 us. The charge in one window
is the integral of the output current spectrum weighted by
(sin(pi f Tw) / (pi f))^2, which passes everything up to about 40 kHz with
full weight and folds it into the frame rate. The OTA white noise
(about 35 nV per root hertz at the input) appears on WE across the whole loop
bandwidth of 60 to 150 kHz, and every microvolt on WE moves 1 fC through the
1 nF double layer. The plain 1 kHz integral sees only the low end of this
spectrum, where the double layer turns the voltage noise into little
current.

3 Fix
-----

None in this cut. The frame noise falls with the square root of the OTA
current and of the loop bandwidth, and reaching 30 pA in the code would need
WE noise near 1 uV rms, which this loop cannot give. The row is a stretch
row and is reported with the code-referred figure.
