# Loop peaking above 2 dB at K = 0.21

With K = 0.21 and a tracking Ki of 1/64 LSB, the event model (`python3 model/choose_k.py`,
alpha 0.9, jitter estimate on) measured 2.10 dB of peaking at nominal and 2.45 dB at K -15%
under 0.005 UI reference modulation, against the specification's 2 dB. At alpha 1.0 the worst
case reached 2.61 dB. The bandwidth itself stayed within 1.53 to 2.39 MHz.

Two causes combine. The bang-bang path's describing-function gain grows as the phase error
shrinks, and at 0.005 UI with Ki = 1/64 its corner sits near w_c / 2.3 rather than below
w_c / 8. The proportional loop is also slower than expected, because the half-cycle-delay
approximation that set K = 0.21 overstates the bandwidth of the impulse-sampled pump (1.91 MHz
predicted, 1.68 MHz in the event model), so the integral path carries more of the response.

The fix taken in the model is a tracking Ki of 1/128 LSB with K raised to 0.23 (Rp = 8.18 kohm
at alpha 0.9). The same run with `--k 0.23 --ki-track 0.0078125` gave 1.62 to 2.36 MHz and at
most 1.65 dB over K +-15%, ripple pole 6 and 8 MHz and codes at 10% and 90%, and at most 1.69 dB
at alpha 0.8 and 1.0. All figures are from the model with a parametric ring.
