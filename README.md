# Jolt-Replica

Jolt-Replica is a 0.8 to 1.0 GHz integer-N core-clock PLL for a many-core accelerator die, on SKY130
at 1.8 V (1.71 to 1.89 V, -40 to 100 C). A 50 MHz reference and divide ratios N = 16 to 20 give the
output; the loop bandwidth is planned at 2 MHz. Its divider, a chain of four TSPC 2/3 cells, runs on
its own regulated rail whose voltage a current-starved replica ring sets, after *Replica Bias Scheme
for Efficient Power Utilization in High-Frequency CMOS Digital Circuits* (Kathiah and Aniruddhan,
2014), section "Proposed Implementation". Every block is a hand-written SPICE subcircuit on the kit's
devices (spice/), with the reasons for its sizes beside the devices.

```
 ref 50 MHz    +------+ ref_clk +-----+ up/dn +----+ vctrl +-----+ vco_out +------+ clk_out
 50 R, 1 pF -->|refbuf|-------->| PFD |------>| CP |---+-->| VCO |-------->|outbuf|--> 200 fF
               +------+   +---->|     |       +----+   |   +-----+    |    +------+
                          |     +-----+  icp^ hold^  [LPF]   ^band    |
                          | fb                        to VDD          v
                          |  +-----+  +-----------------------------------------+
                          +--|lvlup|<-| divider: div_head (cells 1,2), div_tail  |
                             +-----+  | (cells 3,4), all on vdiv                 |
                                      | replica ring --vrep--> LDO --vdiv-->     |
                                      +-----------------------------------------+
     bias: irefcp, ivco, irefrep, irefldo (~1/R of res_high_po); vmid, vfast, vslow, vlo, vhi
     vwin: vctrl against vlo and vhi (below, above)      ref_clk and fb are ports for the logic
```

## Results

<!-- results:begin -->
(filled from the sign-off run by docs/results.py)
<!-- results:end -->

Only `signoff`'s last line SIGNOFF PASS means signed off; SIGNOFF OPEN means everything that fails
is on the list signoff/pending (printed by CI), with its reason.

## Set-up: two commands

```
make loop     # the whole transistor loop at typical: band search, lock, figures; writes docs/plots/lock_tt.png
make test     # the sign-off: signoff run signoff/jolt.toml (every bench at every corner)
```

`make sim BENCH=vco CORNER=tt` runs one bench at one corner while designing; `make tuning` redraws
docs/plots/tuning_tt.png. CI (.ci/run) installs what the project uses (requirements.txt, pinned),
prints signoff/pending and runs `make test`.

Tools the project needs, as installed on the chip machines: `signoff` (the project's sign-off
command: it judges every row of the specification; only its last line SIGNOFF PASS is signed off),
ngspice 45, the sky130A kit under $PDK_ROOT, python3 with numpy, scipy and matplotlib, make.

## Layout of the repository

| path | what |
|---|---|
| spice/ | one leaf block a file (refbuf, pfd, cp, lpf, vco, outbuf, div_head, div_tail, replica, ldo, lvlup, bias, vwin), and the parents divider.spice and jolt_pll.spice |
| benches/ | command benches (vco, divider, pump, hold, bias, blocks, startup), the behavioural loop deck loop_behav.cir |
| model/ | jolt.py (the loop bench: band search and the whole transistor loop), lock.py (lock figures), spice.py (runs the decks), plot_lock.py |
| signoff/ | jolt.toml (cells, benches, the project's own rows), jolt.limits.toml (the locked limits, an exact copy), pending (open items) |
| docs/ | datasheet.md, design-review.md (each finding and its test), failures.md (design failures met), plots/ |

## Status

The first release is the whole loop on first-cut transistors at the typical corner. Not built yet,
and listed on signoff/pending: the loop model and noise budget (bench `model`), the SystemVerilog
control logic with its bench and flow, the drawn divider head and replica, and the tests of the
findings that need them (docs/design-review.md).
