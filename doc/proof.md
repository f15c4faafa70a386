# Proof figures

## ENOB of the 16-bit reference

The 16-bit reference quotes a 15.0-bit ENOB for its measured 92.3 dB SNDR with calibration and
DNL enhancement, and 83.4 dB with calibration alone (Section VI). `arnos enob` converts both
with ENOB = (SNDR - 1.76 dB) / 6.02 dB from the figures kept in
tests/fixtures/reference_measured.toml.

| case | SNDR | ENOB | quoted |
|---|---|---|---|
| calibration and DNL enhancement | 92.3 dB | 15.04 bits | 15.0 bits |
| calibration alone | 83.4 dB | 13.56 bits | none |

The first agrees with the quote within its rounding (14.95 to 15.05 bits). The 8.9 dB that the
paper credits to the DNL enhancement is 1.48 bits. The figures are those that `arnos enob` and
tests/test_enob.py printed in the runs made here on 2026-12-20.
