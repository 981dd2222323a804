# Known answers at the checks' limits, for tests/test_limits.py (the spot
# arc's and the flop levels' filed cases are ../shared/cases/c-gates).
# Each value is written out, not derived from the limit it tests, so a limit
# moved in the code (loosened, tightened, or `<` for `<=`) fails a case.
# "pass"/"fail" is what the named judging function must say.

# rift.checks.sim_flops.reads_as (flop and logic checks): a level exactly at
# 90 % or 10 % of VDD is in the band between, which fails ("above 90 %").
[levels_at_limit]
cases = [
  { volts_over_vdd = 0.90, model = 1, expect = "fail" },
  { volts_over_vdd = 0.10, model = 0, expect = "fail" },
]

# rift.checks.sim_support: each support cell's pass figure (SI units).
# tie_1 at 1.80 V: HI >= 95 % (1.71 V), LO <= 5 % (0.09 V).
[tie_holds]
cases = [
  { hi = 1.7101, lo = 0.0, expect = "pass" },
  { hi = 1.7099, lo = 0.0, expect = "fail" },
  { hi = 1.8, lo = 0.0899, expect = "pass" },
  { hi = 1.8, lo = 0.0901, expect = "fail" },
]

# tap_1: |dV| < 1 mV with 1 mA forced, either sign.
[tap_shorts]
cases = [
  { drop = 0.999e-3, expect = "pass" },
  { drop = 1.001e-3, expect = "fail" },
  { drop = -0.999e-3, expect = "pass" },
  { drop = -1.001e-3, expect = "fail" },
]

# fill: |I(VPWR)| < 1 pA.
[fill_leak_ok]
cases = [
  { current = 0.999e-12, expect = "pass" },
  { current = 1.001e-12, expect = "fail" },
  { current = -0.999e-12, expect = "pass" },
  { current = -1.001e-12, expect = "fail" },
]

# decap: C >= 80 % of W*L*Cox (one-sided), |I(VPWR)| < 1 nA.
[decap_enough]
cases = [
  { cap = 8.001e-15, estimate = 10e-15, expect = "pass" },
  { cap = 7.999e-15, estimate = 10e-15, expect = "fail" },
]

[decap_leak_ok]
cases = [
  { current = 0.999e-9, expect = "pass" },
  { current = 1.001e-9, expect = "fail" },
  { current = -0.999e-9, expect = "pass" },
  { current = -1.001e-9, expect = "fail" },
]

# diode_2: reverse |I| < 1 nA, forward I > 1 uA (one-sided).
[diode_blocks]
cases = [
  { reverse = 0.999e-9, expect = "pass" },
  { reverse = 1.001e-9, expect = "fail" },
  { reverse = -0.999e-9, expect = "pass" },
  { reverse = -1.001e-9, expect = "fail" },
]

[diode_conducts]
cases = [
  { forward = 1.001e-6, expect = "pass" },
  { forward = 0.999e-6, expect = "fail" },
]

# rift.report.drift: a difference equal to the bound is inside, one part in
# 10^6 of the bound past it is not (10^-6 where the bound is 0); counts one
# past; an exact figure equal or changed.
[drift]
cases = [
  { kind = "relative", bound = 0.02, stored = 100.0, measured = 102.0, expect = "pass" },
  { kind = "relative", bound = 0.02, stored = 100.0, measured = 98.0, expect = "pass" },
  { kind = "relative", bound = 0.02, stored = 100.0, measured = 102.000002, expect = "fail" },
  { kind = "relative", bound = 0.02, stored = 100.0, measured = 97.999998, expect = "fail" },
  { kind = "relative", bound = 0.0, stored = 4084.0, measured = 4084.0, expect = "pass" },
  { kind = "relative", bound = 0.0, stored = 4084.0, measured = 4084.004084, expect = "fail" },
  { kind = "relative", bound = 0.0, stored = 4084.0, measured = 4083.995916, expect = "fail" },
  { kind = "absolute", bound = 0.05, stored = -1.378, measured = -1.328, expect = "pass" },
  { kind = "absolute", bound = 0.05, stored = -1.378, measured = -1.428, expect = "pass" },
  { kind = "absolute", bound = 0.05, stored = -1.378, measured = -1.32799995, expect = "fail" },
  { kind = "absolute", bound = 0.05, stored = -1.378, measured = -1.42800005, expect = "fail" },
  { kind = "absolute", bound = 0, stored = 128, measured = 128, expect = "pass" },
  { kind = "absolute", bound = 0, stored = 128, measured = 129, expect = "fail" },
  { kind = "absolute", bound = 0, stored = 128, measured = 127, expect = "fail" },
  { kind = "absolute", bound = 2, stored = 11, measured = 13, expect = "pass" },
  { kind = "absolute", bound = 2, stored = 11, measured = 9, expect = "pass" },
  { kind = "absolute", bound = 2, stored = 11, measured = 14, expect = "fail" },
  { kind = "absolute", bound = 2, stored = 11, measured = 8, expect = "fail" },
  { kind = "exact", stored = { 2 = 5, 4 = 1 }, measured = { 2 = 5, 4 = 1 }, expect = "pass" },
  { kind = "exact", stored = { 2 = 5, 4 = 1 }, measured = { 2 = 6, 4 = 1 }, expect = "fail" },
  { kind = "exact", stored = { 2 = 5, 4 = 1 }, measured = { 2 = 4, 4 = 1 }, expect = "fail" },
  { kind = "exact", stored = { 2 = 5, 4 = 1 }, measured = { 2 = 5, 4 = 1, 8 = 1 }, expect = "fail" },
]

# tests/test_liberty.py outcap_agrees: the Liberty's rift_output_capacitance
# within 10 % of ngspice's AC figure, as a multiple of the AC figure.
[output_capacitance]
cases = [
  { liberty_over_ac = 1.09, expect = "pass" },
  { liberty_over_ac = 0.91, expect = "pass" },
  { liberty_over_ac = 1.11, expect = "fail" },
  { liberty_over_ac = 0.89, expect = "fail" },
]
