# crossings.md: the blocks at corners across the sign-off's

## 1 Crossing set

The five sign-off corners (signoff/jolt.limits.toml) pair slow devices with slow passives and the
low supply (ss, res and cap high, 1.71 V) and fast devices with fast passives and the high supply
(ff, res and cap low, 1.89 V), each at -40 and 100 C. The crossing set takes the other pairings:

| corner | devices | temperature | supply | res and cap | crosses |
|---|---|---|---|---|---|
| X1 (x1) | ss | -40 C | 1.71 V | low | slow devices cold at the low supply; passives fast against slow transistors |
| X2 (x2) | ff | 100 C | 1.71 V | high | fast devices hot at the low supply; passives slow against fast transistors |

They hold the three crossings the plan names: ss cold at 1.71 V (X1), ff hot at 1.71 V (X2), and
passives against transistors (both). They gate nothing: no row of the specification is judged at
them, and signoff/pending keeps no row for what misses here.

## 2 Configuration and command

- signoff/crossings.corners.toml: the two corners, as sign-off corners are written.
- signoff/crossings.toml, signoff/crossings_replica.toml, signoff/crossings_div_head.toml: each
  includes one sign-off configuration (jolt, replica, div_head) and the two corners. `signoff
  validate` accepts all three; the locked limits and the sign-off configurations are not touched,
  and `signoff run` is never given these files.
- `make crossings` runs each block's shortest bench at X1, then X2: `JOLT_JOBS=2 signoff sim
  signoff/CONFIG.toml BENCH --corner x1 -j 2 --out build/crossings/BENCH.x1`, its printed lines in
  build/crossings/BENCH.x1.log (two ngspice at most, one extraction at a time). It then runs `make
  crossings-table` (`python3 doc/crossings.py build/crossings`), which rewrites section 3 and exits
  non-zero if a bench gave no figure for a row. Neither CI nor `make test` calls it.

| block | bench | configuration | holds |
|---|---|---|---|
| bias | bias | crossings | bias (schematic) |
| window comparators, output buffer, filter, reference buffer | blocks | crossings | vwin, outbuf, lpf, refbuf, bias |
| pump and PFD | pump | crossings | cp, pfd, bias |
| hold driver | hold | crossings | cp, lpf, bias |
| divider on the direct supply | divider_direct | crossings | div_head (extracted), div_tail, lvlup |
| replica ring, drawn | ring | crossings_replica | replica (extracted), bias |
| divider on its rail | divider | crossings | div_head and replica (extracted), div_tail, ldo, lvlup, bias, vco |
| oscillator | vco | crossings | vco, bias |
| divider head, drawn | head | crossings_div_head | div_head (extracted); rail, tail, shifter, bias, oscillator |

## 3 Figures at the crossings

<!-- crossings:begin -->
<!-- crossings:end -->
