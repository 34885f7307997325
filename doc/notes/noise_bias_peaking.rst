Bias cell noise on the varactor gates and the tail
==================================================

The noise bench's first estimate at tt put 1.6 ps of the 10 kHz to 62.5 MHz
jitter on the bias cell alone, through the varactor gate biases, against a
budget of 100 fs for the bias. Sweeping the .noise runs more finely then showed
a resonance in the bias cell's output noise at 2.04 MHz with a half-power width
of about 96 kHz (Q about 21), which lands next to the loop's unity-gain
frequency, where the loop does not suppress the oscillator's noise. The peak
on the varactor gate of section 2 is 1.42 uV/rtHz at 2.04 MHz at tt,
1.57 uV/rtHz at 1.39 MHz at ss_hot and 0.33 uV/rtHz at 2.88 MHz at ff_cold,
against about 0.16 uV/rtHz at 0.5 MHz at each corner (schematic, the runs
listed in "Jitter estimate"). With the peak resolved, the bias
cell's share at tt rose to about 3.7 ps through the varactor gates and 1.2 ps
through the tail.

Two causes add up.

* The varactor gate biases vb_var0 to vb_var2 are taps of a string of 300 kohm
  with 1 pF on each tap, so noise up to about 0.5 MHz reaches every varactor
  gate through its 23 kohm feed. Because each section's capacitance depends on
  its gate voltage less vctrl, a noise voltage common to the three taps moves
  the frequency exactly as vctrl does, at the full Kvco. At 10 kHz the gates
  see 1.8 to 3.2 uV/rtHz at tt (sections 0 to 2), which at the full Kvco
  would be 0.8 to 1.5 kHz/rtHz of frequency noise.
* Every device of the reference core contributes at the 2.04 MHz peak (xmn_ref
  and xmn_str about half of it, then xm1, xmp1, xmp2 and xmp3), which points
  to a lightly damped loop in the core. The vmid follower's string current
  (xmn_str, mirrored from nref) returns into the reference node nr through
  xr_iso and xr_mid, which closes a second path round the xm1 and xm2 loop. The
  same noise reaches the oscillator tails through ib_vco and is upconverted by
  the ISF's mean, which the quadrature coupling leaves large.

The noise bench keeps the bias cell's devices as sources of their own
(bias_tail and bias_varactor) and runs every sweep again on a fine linear grid
round its highest peak, so that such a resonance is integrated whole. The fix
belongs to the bias cell and the oscillator and is not made yet: damp the
reference loop (or take the follower's current out of nr), and filter the
varactor gate biases well below 10 kHz, for example with much larger
capacitors on vb_var0 to vb_var2 or an RC at each core's bias input. The
jitter row stays unmet until then.
