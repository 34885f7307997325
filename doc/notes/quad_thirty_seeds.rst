Thirty-seed mismatch run
========================

``make quad-mismatch`` runs the quad bench over thirty mismatch seeds at tt.
It was run on a fresh clone of commit 3cf45af (``signoff sim
signoff/bloquad.toml quad --corner tt --samples 30 -j 4``, schematic with the
extracted divider), and once more on a copy of the same commit whose bias cell
had the single l=20 start-up pull-up of 745df03, to see whether the two-device
pull-up, which gives every seed other draws, had widened the spread that the CI
run on 3cf45af showed over its eight seeds.

.. list-table::
   :header-rows: 1

   * - Figure over 30 seeds at tt
     - 3cf45af
     - with the l=20 pull-up
   * - worst quarter, largest (deg)
     - 5.53 (sample 25)
     - 5.23 (sample 25)
   * - samples above 3 deg
     - 14
     - 8
   * - quarter sigma, clk0, clk90, clk180, clk270 (deg)
     - 2.42, 2.00, 1.68, 2.33
     - 2.18, 2.29, 1.73, 1.76
   * - shortest quarter (deg)
     - -5.53
     - -4.46
   * - quadrature_3sigma, mean plus three sigma of the worst quarter (deg)
     - 6.50
     - 5.72
   * - I tank amplitude sigma (mV)
     - 52
     - 48

Both versions miss quadrature_mismatch at tt by the same margin, and the
quarter sigmas agree within the spread of thirty samples, so the pull-up is not
the cause. The quarter sigma of about 2 degrees is about 2.7 times the budget's
0.74 degree a quarter, and the eight-seed run on b835d8d (2.69 degrees at tt)
was a favourable draw of the same spread. The buffers' delay spread remains the
cause recorded in the note "Quadrature error with mismatch". Each run took
about 40 CPU minutes with four simulations at a time while the other ran
beside it. A thirty-seed run with the divider's schematic in place of its
extraction has not been made, so whether the extraction moves the spread is
not known.
