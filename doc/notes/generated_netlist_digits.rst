Generated coil netlist differed between machines
================================================

The first CI run regenerated venmix_coil.spice under a different Python and BLAS kernel and
failed the check that committed netlists equal what the script writes. One fitted coefficient
differed in its ninth digit (0.000413190158 against 0.000413190157). The coil fit is a
least-squares solve that is good to about eight digits, so the ninth was noise.

The script now writes the fitted coefficients to seven significant digits, and the check stays an
exact comparison of the text. It passed under Python 3.11 and 3.13, with and without the
machine's OPENBLAS settings. Every figure of `signoff run` moved by less than 1e-4 dB.
