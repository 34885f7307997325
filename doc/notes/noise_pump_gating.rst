Pump noise gated by the reset pulse
===================================

At lock the pump conducts into the filter only during the PFD's reset pulse,
about 270 ps of each 8 ns reference cycle at tt. The first version of the pump
source multiplied the whole density from .noise (both sources steered to out,
out held at the lock voltage) by that duty cycle. That holds for white noise,
whose aliases from every harmonic of the reference fold down, but slow noise
passes the gate only as its mean, so flicker noise falls with the square of
the duty cycle. The first version overstated the pump's flicker about 30 times
and gave 985 fs of jitter for the pump at tt.

The pump density is now taken as the duty cycle squared times the simulated
density, plus the duty cycle times one minus the duty cycle times the white
level at the reference frequency, which stands for the folded noise. The same
run gives 275 fs for the pump at tt.
