# Reference spur read from too short a record

The transistor run ends with about five locked reference cycles, 140 ns. A Hann-windowed
FFT of `clk_out` over that record has 7 MHz bins, so the 40 MHz sidebands sit fewer than
six bins from the carrier, and the carrier's own leakage read as a -42 dBc spur on a test
signal whose true sidebands were at -60 dBc. We now take the spur from the phase of the
output's rising edges: the edge times are detrended by a straight line and the 40 MHz
component of the residual phase, over whole reference periods, gives the sideband. The
test signal reads within 0.5 dB of its known level (`tests/test_waveform.py`).
