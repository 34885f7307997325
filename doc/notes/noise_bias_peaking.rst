Bias cell noise peak near the loop bandwidth
============================================

The first runs of the noise bench, on the bias cell whose vb_tap was a tap of
the ladder that returns into r_ref, put most of the jitter on the bias cell.
At tt the estimate was 3.9 ps, of which 1.2 ps came through the oscillator
tails and 3.7 ps (an upper bound at the time) through the varactor gate
biases. The .noise sweeps showed why: the noise of the bias cell's outputs
peaked at 2.04 MHz with a half-power width of about 96 kHz (Q about 21) at tt,
at 1.39 MHz at ss_hot and at 2.88 MHz at ff_cold. On the varactor gate of
section 2 the peak was 1.42 uV/rtHz at tt, against about 0.16 uV/rtHz at
0.5 MHz. Every device of the reference core contributed at the peak, and the
peak sat next to the loop's unity-gain frequency, where the loop does not
suppress the oscillator's noise.

This was the loop through vb_tap, the seven AC-coupled tank taps and r_ref that
"Tap common mode in the bias core's loop" describes, which rang near 2 MHz in
the oscillator bench's transient. Its fix (vb_tap on a string of its own)
removed the peak from the noise runs as well, and the same bench at tt now
gives 0.71 ps in all, with 0.41 ps through the tails and 0.48 ps through the
varactor gates (the runs listed in "Jitter estimate").

Two lessons are kept in the bench.

* A coarse sweep misses a resonance of this width, so every slow sweep is run
  again on a fine linear grid round the point that stands highest above its
  neighbours.
* The varactor gates are weighted by gains measured section by section rather
  than bounded by Kvco, because the bound overstated the gates' share about
  1.9 times in jitter at tt.

The bias cell still gives more than the 100 fs that the plan allots it at
every corner. The varactor gate biases are taps of a string of about
325 kohm with 1 pF on each tap, so the bias cell's flicker noise reaches every
gate below about 0.5 MHz, and a noise voltage common to the three taps moves
the frequency as vctrl does. Larger capacitors on vb_var0 to vb_var2, or an RC
at each core's bias input with its corner well below 10 kHz, would take most
of it out.
