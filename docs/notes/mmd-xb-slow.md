# mmd: modulus 31 counted 32 (slow ratioed NAND in the CML cell)

- **Failed:** `benches/checks/mmd_check.py --quick` at tt: N = 26 and 22 right, N = 31 counted 32
  at 4.36 GHz. 31 was the first case with p0 = 1.
- **Cause:** xb = not(modin · p0), the CML cell's CMOS-level input, came from a ratioed NAND whose
  PMOS load was 0.3/0.5 µm (~25 µA). After modin fell it took ~0.5 ns to lift xb (~10 fF of CML gate),
  so xb was still low at the next rising edge of A and the cell swallowed a second input period.
- **Fix:** load 0.5/0.13 µm (~100 µA while X = 1, i.e. one input period in N): xb rises in ~120 ps,
  well inside the two input periods the cell allows.
- **Run:** `benches/checks/mmd_check.py --quick`, tt (then N = 31 and 17 by hand through the same deck).
