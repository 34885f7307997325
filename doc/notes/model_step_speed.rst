Speed of the sampled step response
==================================

The first version of ``model.loop.step_errors`` advanced the filter and the oscillator's phase with ``scipy.linalg.expm`` of a 5 by 5 matrix, three times for every reference cycle. While the other benches loaded the machine (load average 13 on 8 cores), one such call took 8.6 ms instead of 12 us, because OpenBLAS started its own threads for every small product and they waited on busy cores. The model's pytest file took 231 s.

The filter is now split once into its own modes (its matrix is C^-1 G with G symmetric, so the modes are real), and each constant-current interval is advanced with the closed forms of the first and second integrals of exp(rate t). No BLAS call is left in the loop over cycles, the results are the same to the printed digits, and the same tests take about 3 s.
