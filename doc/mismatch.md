# Mismatch over 30 dies a corner

`make mismatch` runs the zero bench and the gain bench over 30 dies at tt, ss_cold and
ff_hot (`benches/sweeps/mismatch.toml`), then lists every die whose trim word lies within 4
of either end of its range or that misses the zero or gain row
(`python3 -m benches.sweeps.dies`).

## Zero bench

Run: `signoff sim benches/sweeps/mismatch.toml zero --corner tt,ss_cold,ff_hot --samples 30
-j 8` on commit 7bf1843 (2026-12-23, 54 minutes, shared with a CI run), schematic channel
with the extracted comparator. Each die is trimmed at 27 C and nominal supplies from its two
inject codes read at TO = 24, then converts zero input at the corner.

| Corner | TS after trim | TO after trim | Zero code (29 to 35) | Zero-input code before trim |
|---|---|---|---|---|
| tt | 32 to 43 (sigma 2.5) | 11 to 18 (sigma 1.8) | 30 to 33 | 45 to 60 |
| ss_cold | 47 to 58 (sigma 2.7) | 10 to 18 (sigma 2.0) | 31 to 34 | 45 to 62 |
| ff_hot | 18 to 27 (sigma 2.3) | 11 to 19 (sigma 2.0) | 29 to 32 | 44 to 58 |

Every one of the 90 dies met the zero row, and none needed a trim word within 4 of an end of
its range, so the report lists no die. The nearest are TS = 58 at ss_cold (5 below the top)
and the zero code of 29 at ff_hot, on the row's lower limit: the offset drifts by about
-2 LSB from the 27 C trim to 85 C, which the plan's budget of 1.2 LSB did not foresee.

## Gain bench

Not run. The gain bench takes about 6 CPU minutes a die, so 90 dies need about 9 CPU hours,
which did not fit beside the design work. It stays listed in `signoff/pending`.
