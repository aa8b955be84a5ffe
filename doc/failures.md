# failures.md: design failures met, cause and fix

One note for each failure met while designing: what failed, its cause and its fix, with the
bench and corner where it was seen. Notes stand by block along the signal path, then the
benches; each keeps its words as written when it was met, so a later note on the same block
may supersede it. A run on "a commit not on main's history" (or "a folded commit") was made on
a tree that main does not hold (most of it folded into commits 48685e2 to 0550449): its figures
are records of that tree and cannot be re-run.

## 1 Bias and window comparators

- Amplifier headroom at ss_cold. With the reference diode moved to its zero-temperature-coefficient
  density (Vgs about 0.95 V), the amplifier could not pull the PMOS gate line low enough at 1.71 V;
  the levels came out 14% high. Fix: PMOS mirror at 0.25 uA per square and a wide input pair.
- Core loop oscillation. The diode path feeds back positively and faster than the resistor path;
  the loop crossed at 30 to 100 MHz. Fix (checked by a loop-gain analysis): 45 kOhm degeneration in
  the amplifier and 3.2 pF on the gate line; it now crosses at 5 to 10 MHz with at least 53 degrees
  of margin at every corner.
- Slow start-up, 1.4 us at ss_hot: the amplifier was slew-limited and the start-up device let go
  too early. Fix: four times the amplifier current at the same gain, a stronger start-up device
  that lets go only once R1 carries current; 0.15 us now (bench bias).
- Supply sensitivity of the port currents, 9%/V: the consumer's diode moves the port with the
  supply. Fix: cascoded outputs and master; 0.2%/V now.
- A resistor-free irefrep (an NMOS with its gate on a level) was worse than the 1/R copy: -24% at
  ss_hot, +35% at ff_cold, and out of headroom at ss_cold, since the slow corners make the resistor
  high and the MOS weak at once. Fix: kept irefrep as a 1/R copy (second review, case 2); the
  spread it leaves in the divider delay is measured by the divider bench on the real bias.
- Trapezoidal integration left about 1.5% alternating ripple in branch currents at steady state.
  Fix: the bias bench reads means over 2 us.

### 1.1 vwin

- Hysteresis came out 14 and 38 mV: a narrow PMOS carried three times its drawn current ratio,
  and the bench ramp was too fast. Fix: a 1/25 switched current and a 4 mV/us ramp; 4.5 to 7.5 mV.

## 2 Reference buffer, PFD and pump

- Amplifier input range: long-channel pfet_01v8 needs Vsg of 1.1 to 1.27 V at ss_cold and nfet
  needs Vgs 0.64 V, so neither pair alone covers vctrl 0.40 to 1.10 V at 1.71 V. Fix: the dummy
  buffer and the hold amplifier use NMOS and PMOS pairs with tied outputs; the clamp a PMOS pair;
  short-channel inputs.
- The reference buffer's output was inverted (three inversions). Fix: one inverter less.
- PFD master flipped at the clock edge: the slave's keeper, as strong as the forward gate,
  overpowered the master. Fix: weak keepers (L = 0.6).
- PFD rang and locked up when reset came while the clock was low: the weak keeper could not flip
  the slave node within the pulse. Fix: reset also pulls the slave node high.
- PFD reset pulse 390 to 520 ps. Fix: NAND plus one inverter, sized for 153 to 278 ps.
- PFD flip-flop mis-set at ss_hot and ff_hot (bench pump, pol_ok = 0 there): charge on the slave
  node flowed back through the clocked switch into the master's output. Fix: each side is now a
  D-high flip-flop of two static NAND latches (an arm latch set while the clock is low and cleared
  by reset, and the q latch), with nothing shared through a clocked switch; pol_ok = 1 at every
  corner (bench pump).
- The new PFD's overlap was 370 ps at tt: reset NAND, two inverters and four gates in the path.
  Fix: the NAND drives rstb directly, the reset path is widened, the qb NAND is minimum size:
  166 ps (ff_cold) to 276 ps (ss_hot).
- The new PFD read -5 ns as +15 ns at tt and ff_cold: at the DC point it resolved with UP already
  set, since q's holding pull-up was stronger than qb's. Fix: the skew reversed (0.42 and 1.26 um),
  so power-up and the DC point leave both outputs low at every corner.
- Clamp dip, still open: on a sustained UP at code 15 vctrl falls through 0.40 V at 25 to 40 mV/ns
  and the clamp amplifier's output must first slew about 0.7 V, so vctrl dips to 0.14 to 0.19 V for
  20 to 30 ns before settling at 0.382 to 0.393 V (bench pump). A clamp amplifier with about
  100 uA idle and a pre-biased output, or a fast comparator gating UP, is the planned fix.
- Mismatch 5.23% at ff_hot, still open: vfast is 0.409 V there, so the clamp already conducts at
  the window point 0.40 V. Part of the same clamp redesign.
- Hold amplifier offset of 34 mV at vfast: the output NMOS needed 0.96 V at the node where the PMOS
  half balanced at 0.5 V. Fix: mirror diode at the output device's density, output NMOS 100 um,
  longer NMOS-half load; at most 5.9 mV now (bench hold).
- Three devices (Xpf, Xnf, Xi2p) carried their junction areas after a '$' comment, which ngspice
  strips, so they ran with none. Fix: areas before the comment (cp.spice and pfd.spice have the
  same pattern).

### 2.1 Pump clamp (findings F5, F6)

- Current-mode clamp (amplifier output into a PMOS diode mirrored 16 to 64 times onto the clamp
  device): the diode's gate node, at a few uA, became the slowest pole; with vctrl's 1.6 pF acting
  as an integrator the loop rang at about 50 MHz (vctrl 0.27 to 0.53 V, tt) and kicked vfast by
  15 mV through the pair's gate. Fix: no high-impedance node in the path (resistor-loaded stages
  steering a standing current), vfast reaches the pair through 70 kOhm and 0.8 pF.
- Cross-coupled loads in the preamplifier latched while vctrl sat high: the off side collapsed to
  0.05 V and had to swing 0.7 V first (dip to 0.31 V at tt). Fix: resistor loads, swing It x R.
- Reverse conduction of the steering switch: with vctrl at 1.10 V above the steering node (about
  1.0 V) the into-vctrl device conducted from vctrl (mismatch 4.5% at 1.10 V, tt). Fix: the last
  stage's loads sit on a common 7.6 kOhm that lifts the steering node to 1.14 to 1.47 V.
- Gain against stability: each stage's gain goes as It R / (2 n kT/q), so three stages are two
  times softer at 100 C than at -40 C; loads of 17 kOhm oscillated at ss_cold (25 mV ripple) while
  the hot corners still needed more gain. The clamp now acts within about 3 ns and dips 1 to 3 mV
  below its settled level, but the settled level (0.352 V tt, 0.363 V ss_cold, bench pump) sits
  under 0.38 V: an onset that must stay off at 0.40 V where vfast is 0.4086 V (ff_hot) cannot
  also reach 75 uA by 0.38 V where vfast is 0.3976 V (ss_hot) with a loop of this bandwidth.
- Bench: the clamp transient at a 20 ps step over 3 us with two bias blocks ran over 5 minutes.
  Fix: a 300 ns run at 20 ps (dip and response) and a 3 us run at 200 ps (settled level).
- The fast clamp alone (a folded commit) was too soft at the hot corners: at ff_hot it already gave
  about 6 uA at 0.40 V (pump_mismatch 27.8%, both bench pumps clamp) and settled at 0.332 V (bench
  pump, ff_hot). Fix: the level comes from a precise slow path again (the Miller-compensated
  amplifier, onset 1.4 x ratio under vfast, settled 0.382 V at tt), and the fast stages catch the
  dip with an onset 25 mV lower; the dip is still open (0.320 V at tt, bench pump).
- The band table now uses codes 5 to 11 (25 to 55 uA). With the catch's onset 25 mV under vfast
  its leak at 0.40 V (about 0.4 uA at ff_hot) gave 5.82% at code 5 and 5.22% at code 6 (bench
  pump's DC decks, ff_hot, a folded commit). Fix: onset 30 mV under vfast; the bench measures every
  code of the table: 4.84% worst at ff_hot (code 5, 0.40 V).
- Static phase error from the pump (review G7): at zero offset UP passed 3.3 fC more than DN a
  cycle (tt, 0.886 V), 68 ps of the loop's 91.6 ps. Cause: each steering pair conducts from its idle
  switch's turn-off to its main switch's turn-off; UP's window ran from upb (the PFD's TG path) to up
  (inverter pair), DN's from dn (inverter pair) to dnb (TG path), and the TG path led, so UP gained
  what DN lost. Fix: the DN outputs come from the inverted flip-flop output, so both windows run
  over the same kinds of edges; its first inverter sized for even rise and fall (1.44 um). Net
  charge 1.24 to 2.05 fC at 0.50 V over four corners, 2.80 at ff_hot (bench pump at 7f911b1); the
  loop's static offset -31.8 ps at tt (bench loop at 7f911b1).
- Cutting the PFD's outputs with rstb alone made it worse (-4.6 fC at tt, trial deck): the DN
  window shrank faster than UP's. With an own NAND of both flip-flops through two inverters at
  L = 0.15 um the outputs did not pulse at all at tt and ss_cold (a dead zone); the first inverter
  at L = 0.25 um gives 100 to 180 ps pulses at zero phase (bench pump, pfd_reset_ps, 7f911b1).
- Dummy switches on a held vctrl cannot change the net charge a cycle (each kick is undone when the
  gate returns); they stay for the kicks on the filter.
- The clamp's catch leaks 142 nA into vctrl at 0.50 V at ff_hot with the pump idle (62 nA at
  0.75 V): 2.8 fC a cycle, pump_net_charge's miss at ff_hot. Open with the clamp's redesign.
- Pump match under mismatch: with units at l=2 the mirrors alone put 10 of 30 samples over 5% at
  0.75 and 1.10 V. Fix: units at l=4 (every copy of ibias and vn with them): 0.75 to 3.52% there,
  none over 5%; 13 of 30 still miss at 0.40 V, where the clamp conducts (pump_match, tt, 7f911b1).
- Pump DC deck with gmin stepping allowed (review G9): each .dc point that fails Newton goes through
  dynamic gmin stepping, and where that fails ("Warning: Dynamic gmin stepping failed") true gmin
  stepping completes; the log at 7f911b1 holds no source-stepping failure at any of the five
  corners (bench pump). The currents agree to five digits with the same points reached by spice3
  gmin and source stepping (trial of the bench's tt deck at c91c006, codes 1 and 9).

## 3 Oscillator

- Tuning PMOS off at ss_cold: in this kit pfet_01v8 needs Vsg of 0.9 to 1.15 V to conduct at
  L >= 0.3 (0.86 V at L = 0.15, ss_cold), so at vctrl 1.10 V on 1.71 V (Vsg 0.61 V) it is off and
  no degeneration can linearise it (finding R2). Fix: the tuner is a pfet_01v8_lvt with its body at
  vdd; it still conducts at 1.10 V at ss_cold.
- The tuner's source sits below the ring's supply node, so it cannot feed it directly; and a ring
  PMOS at twice minimum length pushed that node past the mirrors' headroom at ss_cold. Fix: the
  tuning current is folded through an NMOS mirror; ring PMOS at minimum length (NMOS stays at 0.3).
- Kvco 25% off at ff_hot: at vlo the tuner went into triode against its NMOS diode. Fix: body at
  vdd, a narrower tuner (10/0.35) and a weak-inversion NMOS diode; spread 12.5% there now.
- Local Kvco wrong by up to 2x: slow poles in the tuning path (1.7 and 3 ns) corrupted the 25 mV
  steps. Fix: smaller NMOS mirror and L = 0.25 on the PMOS copy (pole about 0.3 ns).
- vmid coverage failed once at ss_cold (0.997 GHz at code 0) after a narrower tuner and a larger
  fixed capacitor. Fix: fixed MIM reduced from 7.8 to 6.9 um a side; 1.099 GHz now.
- Bench: a .meas whose crossing lies past the end of the run stops the bench. Fix: levels in
  falling order, fastest last, and a 16 ns tail. Periods from trig/targ intervals, since `when`
  results print only six digits.

### 3.1 With junction areas

- Code 0 too slow at ss_cold once the junctions were simulated: 0.992 GHz at vmid (vco bench,
  ss_cold, vco.spice of a commit not on main's history) against 1.05; 1.356 GHz at tt. Cause: drain
  junctions on the ring nodes, much of it from the off band switches, whose drains sit in series
  with their MIMs. Fix (a commit not on main's history): band switches in two fingers (half the
  drain junction on the node), fixed MIM 6.9 to 6.3 um; 1.092 GHz at ss_cold, 1.478 GHz at tt.
- The vco bench read local Kvco before the ring settled: each level was timed 3 ns after its step
  while vr settles with a time constant near 3 ns, so the first level of each triplet lagged and the
  spread read 13.9% at ss_cold (vco bench, a commit not on main's history) where settled decks of
  the same band give 19%. Fix: 12 ns after start-up or a step of 75 mV or more, 6 ns after a 25 mV
  step (12/6 and 24/12 ns agree within 0.5 MHz).
- Settled, Kvco sagged at the ends: at vhi at ss_cold (19%, band 1) and at vlo at ff_hot (13 to
  14%, bands 14 and 24). Cause: the x10 tuning copy at L = 0.25, whose current followed vr, plus a
  tuner too small for ss_cold's headroom at vhi. Fix: copy mirror at L = 0.5 (W doubled), tuner
  10 to 13 um (wider lifts vhi at ss_cold but drops vlo at ff_hot; 13 um gives about 12% at both
  in decks of bands 3 and 14), fixed MIM 6.5 um to hold code 0.

## 4 Divider

- First cell miscounted: the mod input was sampled on the falling clock output, leaving one input
  period for two flip-flop delays; N came out 10 at 1 GHz on 1.1 V and it failed above 1.4 GHz.
  Fix: a retimed cell that samples where the cell's clock output rises and holds it one more
  period: a whole output period, hold-safe by construction.
- A clock buffer on vdiv was too slow (225 ps edges at 1.1 V), so cell 1 never toggled at 1.4 GHz.
  Fix: cell 1 takes the 1.8 V clock directly.
- Bench start-up took 400 ns: at the DC point the replica ring does not oscillate, so vdiv started
  at 1.78 V, and the regulator cannot sink. Fix: initial conditions from a replica-only run, a
  kick to start the ring.
- The regulator rang at 11 MHz: 24 pF of decoupling put its output pole near 7 MHz at a 40 uA load,
  below the loop's unity gain. Fix: 6 pF decoupling and a 2 pF Miller capacitor.
- The rail stuck at vdd at ss_cold: with 2/0.5 PMOS loads the input pair left saturation; 4/0.15
  loads gave too little gain (dropout 310 to 370 mV). Fix: 8/0.3 loads, bias diodes at L = 0.5.
- Bench: the probe of cell 1's output is v(xdiv.out); the clamp deck once had ivco tied to vdd
  (fclamp read 0.81 GHz). Fixed.

### 4.1 Overhead and rail (findings F12, F14, F15)

- The replica ring (20 uA, one device a side) and the regulator (35 uA) drew 75 uA, as much as
  the four cells, and the ring's rail reached 1.275 V at ss_cold against 1.27 V with 0.27 V of
  dropout (findings F14, F15). Fix: a ring of two-device stacks fed 8 uA from a 2.5 uA diode
  (x3.2), the regulator at 10 uA (2.5 uA diode, 5 uA tail) with a 60 um pass device: overhead
  21 uA at tt (bench divider, tt), vrep 1.237 V and dropout 69 mV at ss_cold.
- The regulator's pair tailed straight by the bias block's 10 uA sink left the tail node at
  0.32 V at ff_hot, under the sink's 0.35 V compliance; an lvt pair, load and pass device raised
  it, but the lvt pass could not turn down to 20 uA at ff_hot (vdiv 50 mV over vrep). Fix: an
  NMOS tail of L 2 um inside the regulator, mirrored from its own 2.5 uA diode.
- With a 5 uA tail over 2 pF the pass gate slewed at 2.5 mV/ns and vdiv took 0.91 us to settle at
  ss_cold (bench startup), nearly the whole 1 us start wait. Fix: Miller capacitor 1 pF
  (5 mV/ns): 0.58 us at ss_cold, load steps still settle without ringing at tt and ss_cold.
- The ring's feed mirror (2/0.5 um units) gave 2.6 x at tt but about 2 x at ss_cold (the ring
  side at 0.5 V of Vsd against 0.9 V on the diode), so vrep sat at 1.20 V there. Fix: 16 units,
  sized on the measured corners.
- Cell 1 missed its swallow at N = 17 and 19 at 1.79 GHz (tt) while N = 20 counted: the path
  clk, QB, mo, NAND(mo, p), stage 1 of A was five gates in one input period at 1.12 V, and in
  flip-flop B the path clk, qa, qba, xb left xb at 0.6 V at the edge (N = 19 read 22). Fix:
  the NAND merged into A's stage 1 (xa from qbb and NOT p), qba's pull-down and B's stage-1
  pull-up widened: N = 17 and 19 count at 1.79 GHz at tt; still not at 1.96 GHz, the 1.2 x clamp
  frequency of the oscillator's latest code 0 (open).
- Drawn head: the substrate tap ran to both ends of its psdm strip, no enclosure there against
  0.125 um (the kit's periphery rules psd.5a and 5b, for diffusion and tap), which neither the
  kit's KLayout deck nor Magic's rules in the sign-off's DRC report. Fix: the tap
  ends 0.125 um inside the strip (layout/div_head.py); the extracted netlist is the same to the
  byte. The implant rules are checked on both drawn cells by layout/implants.py
  (tests/test_layout_implants.py, with the flush tap as a planted case).

## 5 Control logic

- Stuck divider in lock (bench logic): with the divider stopping only 2% above the target, the
  closed loop's acquisition overshoot stopped it, the PFD saw no fb, UP ran vctrl to the clamp and
  the oscillator stayed above the divider's limit; each search recovered (hold at vmid) and each
  acquisition latched again, three times, then search_fail. The logic's only way out of that latch
  is the search; the divider must count above the clamp frequency (R6). Fix in the bench: the
  scenario's divider stops above 1.15 x target, above the lock band's clamp frequency.
- The pump model drew UP current before the bias settled (no fb, ref edges only), dragging vctrl
  from VDD towards 1.1 V before the hold driver was on. Fix: pump idle until the bias settles.
- Icarus 13 gave $isunknown true for a concatenation of known wires. Fix: one $isunknown a signal.
- Lock flag blind to slow slips (finding G4; bench logic, dead_pump and band_end_hot on the RTL
  of b4b319a): a loss wanted a window two off or two windows one off in a row, and a window reads
  32 unless a slip falls inside it, so a dead pump stayed locked through 23 slips and code 0 heated
  out of reach through 16. Fix: a signed sum of (count - 32) since lock, a loss at 2; 64 cycles of
  below on code 0 (above on code 31) a loss too.
- Hang after the reference returned with the divider stopped (finding G6; ref_lost_stuck, same
  RTL): the search restarted at band 16 every cycle while the synchronised loss flag was high,
  band 16 at vmid stopped the divider, and the fb-domain flag cleared only on an fb edge; still
  searching 40 us later, disable and enable no way out. Fix: restart on the flag's rising edge
  (through the start wait); the ref_clk side clears the fb-domain flag asynchronously.
- Search two bands off on fine bands (finding G18; g18_bands_hi, same RTL: ended at 28, nearest
  26): a 32-cycle count resolves 3.1%, coarser than 1.5 to 2.7% steps, and lock wanted neither
  comparator firing. Fix: bit 0 from two 64-cycle counts (the code and its neighbour, a tie to the
  slower), lock on the count alone.
- Cold lock 8.86 to 9.50 us with a five-bit binary search followed by the two 64-cycle counts;
  stuck_div at 40 MHz took 10.2 us. Fix: the pair decides bit 0 (8.14 to 8.78 us); stuck_div's
  bound is 500 reference cycles, 10 us at the 50 MHz reference.
- Planted fault logic_rising_window no longer caught once the error sum replaced the old rule: a
  count sampled on the aligned edge reads 31/33 pairs, which sum to zero. Fix in the bench: a
  locked window whose fb edges all came must count exactly 32 (R3's contract), and fb_jitter (400 ps
  about the aligned edge); the fault gives 26 failures.

## 6 Noise budget

- Oscillator feed noise (model/noise.py at tt, band 5, vctrl 0.80 V, 1.0 GHz, tree of a commit not
  on main's history, before the re-centred oscillator): L(1 MHz) -76.7 dBc/Hz against the -95
  budget, 35 ps of output jitter from the oscillator alone. The ring's own devices give -102.9
  dBc/Hz (1.7 ps); the rest is current noise into vr: the fixed current is the bias block's 10 uA
  master copied x5 (ivco) and x26 (XMPO), so the master's white noise (XMNO, XMPD, XMPO, XOvco of
  bias) reaches vr 130 times larger, 5.3e-10 A/rtHz at 1 MHz, at 0.39 GHz/mA. Tried outside the
  tree: 100 kOhm and 10 pF on XMPO's gate gave 13 ps (the filter resistor itself and the tuning NMOS
  mirror XMND/XMNM, x10 through XMPTO, then lead with 5 to 6 ps each). Fix to make in the
  oscillator: a quiet fixed current (source degeneration of the x26 mirror with its gate filtered by
  a large MIM to vdd) and a tuning mirror in strong inversion with a lower copy ratio.
- Oscillator supply sensitivity (same run, 20 mV at 10 MHz on vdd, vctrl riding through the
  filter): 325 MHz/V at tt and 424 MHz/V at ss_cold (band 0), so 223 and 294 ps pp at the output
  against the 20 ps stretch row (budget 30 MHz/V). Cause: the x26 mirror into vr is a single
  L 0.5 um PMOS; vdd - vr moves with vdd and its output conductance moves the ring current. Fix:
  cascode the fixed and tuning copies into vr, or filter vdd into them.
- Fix tried for the feed noise (copy of the oscillator outside the tree, tt, band 5): XMPO's gate
  filtered by 300 kOhm (res_high_po 0.35 x 300 um) and 20 pF (MIM 100 x 100 um) to vdd takes the
  oscillator line from 38 to 9.4 ps and the total to 9.5 ps (L(1 MHz) -88.7 dBc/Hz); the tuning
  NMOS mirror XMND/XMNM (weak inversion, copied x10) then leads with 5.8 ps each. The filter's
  6 us time constant must be bypassed at start-up. Supply sensitivity with it: 210 MHz/V (an .ac of
  the current into vr: 0.51 mA/V from the oscillator's own mirrors, 0.83 mA/V at 10 MHz with the
  bias block), so the copies into vr still need a cascode.

- The budget's lines claimed more than they computed (design review G13): the reference line was an
  assumed crystal only; the divider line took the plan's 154 ps, an exponent of 1.2, 62 uA and vrep
  1.1 V with vrep noiseless; the pump's on time was the reset overlap only, though the loop sits
  92 ps off. Measured (bench model, tt, ebd7f65): fb's delay 335 ps with -886 ps/V on the rail (an
  exponent of 3.0), 33.4 uA at 0.8 GHz, and vrep's own noise (152 nV/rtHz at 1 MHz, from the
  replica's feed) above the regulator's: the divider line 0.02 to 0.25 ps; the pump line 1.07 to
  1.39 ps with DN alone 91.6 ps a cycle; the reference buffer 0.12 ps beside the assumed crystal.
  Fix: each line from its own runs, labelled with its source; the crystal labelled assumed.

## 7 Loop bench

- Too slow for CI: the whole loop is about 450 BSIM4 devices at about 5 us per device and Newton
  iteration, so at the default reltol the step was set by truncation error (12 ps) and 1 ns of
  loop cost 1.3 s. Fix: reltol 2e-3, so the 20 ps maximum step (50 a cycle) binds; about 1 s/ns.
- Band search in separate runs paid the bias block's 0.3 us start-up each time and read a
  drifting frequency (code 24 read 1.002 then 0.946 GHz). Fix: the whole successive approximation
  in one run (stop, measure, alter the band sources, resume), from the DC point.
- In that search, `alter vbN dc = vdd * qN` in the .control block took `vdd` as the node voltage
  vector, not a number, so the bits were wrong (code 16 read 1.28 GHz, in fact 0.69). Fix: the
  corner's supply written as a number.
- Power-up with uic and the hold driver holding vctrl: vctrl went to VDD (the hold driver does not
  hold while the bias block starts from rest) and charged the 65 pF capacitor wrong, so after the
  release the loop was still slewing at 3 us. Fix: the loop starts from its DC point (bias,
  replica and regulator settled), with the filter nodes at vmid, one node of each ring held low
  and the rails given a starting value so that the DC point converges.
- With a .meas line in the deck, ngspice in batch mode ran the whole transient a second time
  after the .control block (CI run at dac697e: the loop runs took twice as long). Fix: every
  .control block ends with quit.
- Run length: from a band up to one step fast, the ref-to-fb spread of the 40-cycle window falls
  only 0.56 times every 0.4 us (the filter's zero at 196 kHz), so 3.6 us left 70 ps at tt (not
  locked by the bench's rule). Fix: 4.2 us (about 30 ps expected at tt).

### 7.1 Phase step from a preset

- From the DC point the divider's first two fb periods were 12 oscillator cycles, not 20 (its
  cells start in no counting state; tt, band 5), so a reference edge placed 0.5 ns before fb's
  first edge met fb's second edge 8 ns early: the run became an 8 ns DN kick and an acquisition
  (spread 307 ps after 1.6 us). Fix: a settling run with the pump off (code 0) and the reference
  low lets the rails and divider settle; the loop run restarts from that run's node voltages just
  after a full-count fb edge (PFD, pump and filter left to the operating point, the filter at the
  preset voltage), and the reference's start sets the step against the next fb edge.
- The model's first phase error is a little under the step (the pump acts within the first
  pulse: 0.998 of it at tt), so the step about the settled value is read from the whole sequence,
  not taken as the first edge's offset.
- The lock voltage interpolated from the oscillator's block tuning left the loop's own oscillator
  and divider 636 to 3264 ppm off N x 50 MHz (tt 636 to 720, ss_hot 2017, ss_cold 3264 ppm,
  pump off), a drift of up to 65 ps a reference cycle that the window still showed after 1.6 us
  (tt at 745 ppm: spread 54.9 ps, not locked). Fix: one step along the band's local slope from the
  settling run's measured fb rate (tt 309, ss_hot 225, ss_cold -425 ppm left); the model of the
  step carries what is left as a reference step every cycle (tt: model error 13.8% without it,
  6.1% with it, on the same run).
- The band search's 34 ns step times 8 periods only down to 0.57 GHz; at ss_hot the first trial
  band is slower and the measure failed. Fix in the loop bench: a 60 ns step (down to 0.25 GHz).
- At ff_hot the 150 ns settling run had not ended after 4.9 core-minutes (tt: 1.6, ss_cold: 1.9;
  ff_cold also past 1.7 when stopped), so the deck costs at least three times more a simulated
  nanosecond at the fast corners and their 1.6 us loop run cannot stay under 25 core-minutes as it
  is (open: find what shortens the step there).

- The comparison with the model took the step from the transistors' first sample and divided by
  it, so a flipped sign or a doubled step read 0.00% and a loop gain 1.4 times read 17.3% (design
  review G11); against the applied step, gains of 1.4 and 0.7 times still left gaps of 16.0 and
  16.3%, inside the 20% (G17). Fix: the gap is read against the applied step (500 ps, reference
  leading), and one loop-gain factor k is fitted to the sequence; model_error_pct is the larger of
  the gap and 100 |k - 1| (tests/test_loopmodel.py). tt at 51dd6ea: gap 4.26%, k 0.976 (bandwidth
  2.226 MHz against the model's 2.284).

## 8 Model bench

- Pump currents by a DC sweep of six codes on one deck ran over 8 minutes (each sweep point of a
  self-biased bias block and pump took about 10 s). Fix: one transient steps the codes and the
  vctrl levels, two unread 80 ns segments after each code change (the 5 uA mirrors settle in
  about 150 ns after 0111 to 1000); a free code-15 UP pump beside them settles at the clamp level.
- Divider count at 1.2 x code 0 at the clamp failed at ff_hot (2.14 GHz, two fb edges) when the
  count deck started from the rail of the start-up run (a 1 GHz load). Fix: start from the
  regulator's rest point at the count's own load (a DC sweep of the regulator at that vrep); it
  then counts 20.001 at 2.144 GHz.
- A tuning level whose last crossings fell past the end of the run made ngspice print
  "Error: measure ... out of interval", which fails the deck. Fix: the last level asks for fewer
  crossings and the run ends 15 ns after that level's first timed edge.

- The filter was fitted on lpf alone (C2 1.61 pF at tt), but the idle pump, the oscillator's
  tuning input, the window comparators and the wire sit on vctrl too (design review G12): at the
  lock voltage C2 is 2.55 pF with a 14 to 37 MOhm shunt at tt (bench model, ebd7f65; 2.24 to 2.30 pF, 79 to 502 MOhm at
  ff_cold), the bandwidth about 5% higher and the phase margin 66 to 67 degrees, not 72. Fix: R,
  C1, C2 and the shunt fitted to vctrl's impedance on the assembled blocks at the lock voltage, in
  both benches. That deck's operating point needed gmin stepping ("dynamic gmin stepping failed"
  before true gmin stepping converged: the pump's hold logic); it now uses source stepping and
  fails on any stepping failure in its log. Above 10 MHz (above 5 MHz at ss_cold) the vctrl load
  turns resistive (a series RC), and at ff_hot near vhi an element of about a millisecond shows
  below 100 Hz: the 10 Hz to 10 MHz fit missed by 2.2% (ss_cold) and 13% (ff_hot) against 2%.
  Fix: the sweep covers the loop's band, 1 kHz to 5 MHz (zero near 200 kHz, unity gain near
  2 MHz), where every corner fits within 1% and C2 moves under 0.5%.

## 9 Netlists and benches

- A .meas that refers to another measure (at=, from= set by a measure) is refused in ngspice's hsa
  compatibility mode. Fix: find ... when ... and fixed numeric windows.
- .meas in an .op analysis is not supported by ngspice 45. Fix: a short .tran and find ... at=.
- In batch mode a deck with a .control section runs no analysis until `run` is called in it.

### 9.1 Junction areas behind inline comments (finding F16)

- The areas added by formula to every MOS landed after the `$` inline comment on 34 devices of the
  pump and the PFD (and on the reference buffer's), where ngspice reads them as comment: those
  devices were still simulated with no junction capacitance. Fix: the areas moved ahead of the
  comment; a read of spice/ (`grep '\$.*ad='`) finds none behind a comment.

### 9.2 Blocks bench

- The refbuf delay, taken as the difference of two absolute .meas times near 2 us, came out in
  whole 10 ps steps (360, 450 ps): a .meas result prints six digits. Fix: trig/targ measures of
  the delay itself (362.2 ps at tt, 452.6 ps at ss_cold).

### 7.2 Loop bench cost at ff and the preset's trim

- The threefold cost a simulated nanosecond at ff_hot was the operating point, not the step. With
  the divider head as netlisted before its first cell was drawn, the settling deck's DC point at
  ff_hot failed gmin and source stepping and ngspice fell back to a transient operating point (a
  40 ns piece: still inside it after 4.3 core-minutes; at tt true gmin stepping converged and the
  whole piece took 0.8). With the drawn first cell both corners converge by true gmin stepping and
  the transient costs the same: 150 ns from DC, ff_hot 7697 time points, 142 rejected, 150 s; tt
  7738, 150 rejected, 153 s; in both the 20 ps limit binds (96% of steps, none under 5 ps). Fix:
  none in the bench; the operating point at every corner is the thing to watch.
- One trim step by the band's block slope left 225 to 425 ppm. Three steps on the measured slope
  left -58 ppm at tt and 114 ppm at ss_hot: the oscillator still creeps about 15 ppm every 10 ns at
  the end of the 150 ns settling run (tt, clk_out in 10 ns windows: 1.00038 GHz at 20 ns, 1.00081
  at 130 ns) while the divider rail comes down from its start (vdiv 1.32 V at 20 ns to 1.12 V at
  110 ns, tt; 1.40 to 1.02 V still moving at 140 ns, ff_hot), so each 45 ns trim reads a moving
  target. Open: a settling run long enough for the rail (about 250 ns) or the rail started at the
  corner's replica level.

## divider head speed (row r6_clamp_count)
- Cell 1 on the rail missed N = 17 and 19 at 1.2 x code 0 at the clamp (2.55 GHz at ff_hot, rail
  1.02 V). Two paths: the two-period loop (clock, qa, co, cell 2's flip-flop B, mo, cell 1's xb)
  took 820 ps against 784, and B's one-period path (clock, qa, qba, xb rising in the low phase)
  left xb low across two edges, so cell 1 swallowed twice (N = 17 read 19). Widening cell 1 2x to
  3x fixed the loop but not the one-period path. Fix: cell 1's flip-flops on vdd, out's inverter
  on vdiv, mi shifted to 1.8 V; counts at 2.8 GHz at ff_hot (free-form decks, ideal rail).
- Cell 1's flip-flops on vdd first ran through: stage 1's clock PMOS sat at the supply, and when
  qa fell with the clock high the charged node between the PMOS shared onto xa (1.1 V at 1.8 V),
  enough to discharge y. Fix: the clock PMOS next to xa and xb, the logic PMOS at the supply.
- A 1.8 V version of qbb for A's swallow input (cross-coupled shifter driven by qbb and mo) took
  225 ps at ff_hot and missed the swallow (N = 17 read 16). Fix: flip-flop B on vdd as well, so
  the shifter moved to mi, which has two input periods.

- Cells 2 to 4 on the direct supply (bench divider_direct, tt, ss_hot, ff_hot; schematic): the
  same charge sharing as in cell 1 above. Their stage 1 still had the clock PMOS at the supply;
  at 1.8 V, in the last cell's 8 ns clock-high phase, xa sat near 0.6 V and drained y, so that
  cell divided by 3 (N = 20 read 28 at tt and ss_hot; at ff_hot fb never rose). On the 1.1 V rail
  they counted, and the head's fastest count at N = 20 was 2.2 GHz at tt. Fix: the clock PMOS
  next to xa and xb in cells 2 to 4 as in cell 1. Then the direct supply counts N = 20 at all
  five corners, and on the rail fmax at N = 20 reads 3.8 GHz at tt (delay 131.5 ps against
  131.6).

- Drawn head (extracted, tt): N = 20 miscounted at 1.2 x code 0 at the clamp (2.016 GHz; fb
  periods of 2 then 18). The modulus path, clock to qa, qba, c1, cell 2's yb and qbb, m1 falling,
  the level shifter's mib rising and mih falling, must end and let cell 1's xb recover before
  flip-flop B's next sampling edge, two input periods on. Extracted wiring on c1, m1, cell 2's
  qbb and the shifter (3 to 9 fF against the 1 to 2 fF wire loads) put mih's fall at 585 ps
  against the edge at 682 ps with xb still recovering, so B sampled mi twice; the schematic's
  head failed the same way in a band near 2.44 GHz (N = 20 at 2.436 GHz read 2 then 18 at tt).
  Five placements and track plans left it failing, 20 to 40 ps short. Fix: the shifter's mib
  inverter three times wider (XL5 2.52, XL6 1.26 um) and mih's pull-down twice (two 1.68 um
  fingers). Schematic head at tt: clamp_ratio 1.55 (N = 20 to 2.60 GHz) against 1.40; drawn head:
  the N = 20 count at 2.016 GHz passes, divider fmax 2.6 GHz at tt.

- Drawn head at ff_hot after the shifter fix (extracted, 2.55 GHz, N = 20): clamp_ratio 1.15.
  m1, cell 2's mo on the 1.02 V rail, fell 0.6 input periods after cell 2's qbb rose (it drives
  5.5 um of shifter gate and 5 fF of wire from a 1.26 um NMOS), so mih fell 0.3 periods into
  flip-flop B's next evaluation. Fix: cell 2's mo driver 3.36 um PMOS and two 1.26 um NMOS
  fingers; clamp_ratio 1.55 at tt and ff_hot. Record: doc/attempts/head_margin.md.

- Bench divider's dropout (row r7_dropout; CI at 2ffe894: 241.5 mV at ss_cold against 200): the
  dropout deck loaded the regulator with all that the divider draws from VDD at 1.2 x the clamp
  frequency. Since cell 1's flip-flops moved to vdd that includes their current, which
  never passes the regulator; with the drawn head it grew (200 uA at ss_cold against 65 uA through
  the pass device). Fix: the counting decks measure the pass device's current, and the dropout is
  taken at the highest of it (printed as rail_load_ua): ss_cold 31.2 mV at 65.1 uA, headroom
  442.8 mV (design run).

## oscillator feed filter
- A 1 MOhm gate filter with a 1 um PMOS pull-up to vdd (en = 0) on the filtered gate: the pull-up's
  off leak through the resistor held the gate 13 mV above the diode at ff_hot (operating point),
  150 uA (11%) less fixed current. Fix: nothing but the resistor, the bypass switch and the MOS
  capacitor on that gate; the bypass's PMOS half pulls it to vdd through ivco when en = 0 (offset
  0.5 uV at tt, 0.15 uV at ff_hot).
- The first start-up bypass let go at 0.48 us (tt), while ivco was still settling: the gate was left
  1.2 mV low and the ring 0.5% fast, decaying with the filter's 20 us. Fix: timer 0.8 MOhm and
  2.1 pF (bypass off at 0.70 us ff_hot, 0.85 us tt, 1.02 us ss_cold); the ring is then within
  0.04% of its settled frequency from 0.7 us at tt and ff_hot, 0.9 us at ss_cold (transient of
  bias and oscillator from en, band 7 / vctrl 0.756 V, outside the sign-off).
- A second device named XRF in the oscillator (the filter beside the level restorer's XRF) made
  ngspice stop with "device already exists" on the kit resistor's inner element. Fix: XRG.
- Tuning NMOS mirror at L = 2 (flicker down 3.5x, 7.1 ps) put 2 x 770 um2 of gate on td: the
  tuning path fell to -3 dB at 20.5 MHz at ss_cold (81 MHz before), 7.8 degrees of lag at 2 MHz
  (1.9 before). Kept L = 1: 53 MHz and 3.1 degrees at ss_cold (.ac of the current into vr).
- The restart left the PFD to the operating point, where its DN latch came up set (dq 1.71 V, uq 0)
  with reference and fb both low: at ss_hot (a folded commit, pump code 6) DN ran from t = 0 to the
  first reference edge at 17 ns, vctrl rose from 0.857 V to 1.09 V by 100 ns, fb slipped a cycle
  and the window was not locked (spread 1080 ps). At tt the same restart kicked vctrl 8 mV. Fix:
  the restart's .ic sets both latches to reset (uq = dq = 0, uqb = dqb = vdd); a 4 ns piece of
  the same ss_hot deck then holds vctrl within 0.1 mV with UP and DN off.
- Bench model with one ngspice at a time (JOLT_JOBS=1) on a busy machine, a folded commit: ff_cold
  hit the bench's 30 minutes in its logic bench (13 bands tuned), tt ended at 29.6 and ss_cold,
  ss_hot at 23 to 24 minutes; the 1 us start-up transient alone took 10 minutes and runs first.
  With two (JOLT_JOBS=2, as CI) the start-up overlaps the tuning runs. Fix: run the bench with
  two ngspice, never one.
- Oscillator bench, cost: dropping the vhi and vlo centre levels (Kvco by the two side levels,
  8 ns after the 50 mV step between them) moved Kvco by up to 0.85% (band 2 at vhi, tt) and
  0.5% at vmid (band 31), although no vmid level changed: each level's residual settling of the
  tuning mirror carries into the next. Kept all twelve levels and their timing; the cost cut is
  the band's time step only. Ending the run at the last window (no 16 ns tail) left the last
  level's later crossings unmet, which ngspice prints as an error: the tail stays.
- Divider and pump benches, cost: every .dc sweep point took 1 to 4 s. In the kit's HSPICE mode
  (ngbehavior=hsa) ngspice solves each .dc point from nothing, and there the bias block's loop
  fails plain Newton and dynamic gmin stepping; true gmin stepping then finds it. The pump's
  seven 15-point sweeps were 470 of its 734 CPU seconds at tt (a folded commit). Fix: one operating
  point first, then the sweep with a .nodeset on every node from it and source stepping where
  Newton still fails: 57 s to 7 s a sweep, the pump's currents the same to five digits (tt,
  ss_cold). The regulator's load sweep moves its pass gate too far for the nodesets to hold at
  every point; source stepping still halves it.
- Loop bench, ff_cold, a folded commit: the settle deck (150 ns from a DC start with the filter,
  the ring and the replica set by .ic) ran over 30 minutes against 2 at a folded commit. Cause: its DC
  operating point failed gmin and source stepping for a preset 0.6 mV away (0.76686 V against
  0.76624) and fell to ngspice's transient operating point; the earlier deck had converged only
  by source stepping. Fix: the DC start alone takes `.options rshunt=1e12` (1 pA a volt, a 1 ms
  time constant on 1 fF); both presets then converge by source stepping in 30 s for 10 ns.
- Sign-off run of CI at a folded commit (loop bench at 1.8 us): SIGNOFF FAIL after 101 minutes; the
  run measured no loop figure at any corner (the part of CI's output on record lists the figures of
  the run; the failing rows themselves were not in that part). Likely cause: each loop corner needed
  24 to 27 core-minutes of transient plus its preset on a machine running sixteen ngspice, about the
  bench's 60-minute limit; the clean-clone run at a folded commit had also shown drift_steps 0 at
  ff_cold and bandwidth 3.45 MHz at ss_cold with the pump table of a commit not on main's history.
  Fix: the loop back at 1.6 us with the table of a folded commit (spread 21 to 34 ps), the short
  benches' ngspice at nice 10 below the loop's, and the short benches cut 1.4 to 4 times; the
  clean-clone run at a folded commit ended SIGNOFF OPEN in 66.4 minutes.
- Logic bench, a folded commit: scenario registers failed (ICP after reset a9, expected 99): the
  check held the old table's code for band 16 as a constant. Fix: the bench reads
  rtl/icp_table.mem itself ($readmemh, apart from the logic) and expects its band-16 code.
- Model bench, a folded commit: the start-up deck gained a .save line naming the same nodes as its
  wrdata line, so the model's edit of that deck (adding the pass gate) matched twice and its own
  guard would have stopped the bench. Fix (a commit not on main's history): the guard checks the
  .save and wrdata lines themselves; the model's runs at a folded commit and another folded commit
  use it.
- Sign-off run with up to four ngspice a bench (a commit not on main's history, clean clone): the
  vco bench took its five corners' slots 1.4 minutes longer, the last two loop corners started
  later, and the spec phase took 62.5 minutes against 50.8 for the run at a folded commit (two
  ngspice a bench), with the same verdict on every row. Back to two.
- Divider bench, commit 2d38b62: the counting decks and the 1 GHz deck started the rail from the
  regulator's rest point at a guessed load of 70 uA a GHz, about twice what the four cells draw
  (34.5 uA at 1 GHz, tt). vdiv started 20 to 40 mV high and was still falling when counting
  began, so the counts ran on a raised rail: fmax read 3.4 GHz at tt, and the 1 GHz deck's delay
  read 128.2 ps on a rail falling 17 mV across its window. Fix: the start load is the cells'
  measured 34 uA a GHz; from there the rail is within a few millivolts of its loaded rest point
  when counting starts. With 31 uA a GHz (a trial): fmax 2.2 GHz at tt, 1.8 at ss_cold, 2.6 at
  ff_hot; delay 131.8, 154.8 and 110.8 ps; the clamp counts at N = 17, 19 and 20 still pass at
  those three corners.
- Oscillator bench, measured at tt (band 0, 40 ns levels): after a 25 mV step the frequency is
  within 0.02% of its settled value only after 10 to 12 ns, and 12 to 20 ns after the 75 and
  200 mV steps; the bench settles 6 and 12 ns, so band 0 reads 0.04 to 0.12% low at some levels
  and the local Kvco's spread over vlo..vhi reads low: band 0 about 6.0% settled against 4.2 to
  4.5% as timed, band 31 3.84% against 3.4 to 3.6%. Not mended: a longer settle costs about 1.6
  times the bench's time; r1_kvco_flat (15%) stands at 11.3% worst (ff_hot) as timed. Listed.
- Oscillator bench, commits a04010f to fe1a32e: each band's windows were sized from the two
  highest bands already measured, and which bands had finished depended on the machine's load, so
  the same code gave different windows and, through the short settle (note above), different
  figures: Kvco spread at tt 3.84% in a design run and 5.47% in the sign-off run at bd3357e
  (4.15% with fixed windows). Fix: fixed windows again (the bench of 0550449); a bench's figures
  must not depend on the order its decks finish in.

## control logic flow and benches as decks

- Flow, first run (stock flow, fb 6.0 ns): setup missed by 3.57 ns at the slow corner (ss -40 C
  1.60 V). The window count's Gray-to-binary conversion and subtraction, and the sequencer's
  decision on it, shared ref_clk's 10 ns falling half cycle. Fix: the window count and the band
  pair test registered on the falling edge (the values reach the sequencer at the same rising edge;
  the logic bench's output unchanged), and ABC's adders in place of the platform's ripple chains
  (-0.15 ns with the chains, +2.68 ns with ABC's). doc/flow.md.
- Flow, DRC: 66 licon.8a errors in Magic's full deck, two an instance of the kit's
  clkdlybuf4s15_1 (a2111oi_0, buf_16 and clkdlybuf4s18_1 the same). Fix: those cells left out of
  the flow (DONT_USE_CELLS).
- Flow under `make test`: the stock flow's make inherited the -j3 and -k of `make test` through
  the sign-off and its floorplan step raced (no rule for 2_1_floorplan.sdc); CI at f8ecada had no
  flow figures. Fix: flow/flow.py drops MAKEFLAGS before calling it; `make -k -j3 flow` gives the
  same six figures.
- Decks with .if: any .if in a deck stops ngspice with this kit's combined models ("Undefined
  parameter" for the unused parasitic models mcp1f, mcl*, mcm*, mrrdl and others, which a deck
  with .if keeps and evaluates). Fix: benches/kit_unused.spice gives those parameters values; no
  cell uses the models.
- Decks: .options set in one circuit of a deck stay set after alterparam and reset (gminsteps=0
  leaked into the divider's runs at ss_cold); the divider and head decks set one .options for all.
- Planted fault: ref and fb crossed at the PFD's ports made the pump deck's clamp run (its UP held
  by one ref edge through the PFD) unable to measure, so the bench stopped, which is no catch. The
  circuit fault moved to the hold bench (the hold mux's fast and slow levels crossed).
- Mismatch: under device mismatch a PFD latch can power up set (7 of 30 samples without .ic),
  draining the pump's dummy-buffer node for over 100 ns (bench phase_offset starts the PFD reset).
  The loop's start-up under mismatch is not run.
- Mismatch, open: the pump's UP/DN match misses 5% in 21 of 30 samples; the clamp's onset follows
  vfast (sigma 17.9 mV), so it conducts inside the window at 0.40 V in some samples, and at 0.75 and
  1.10 V alone a third of the samples still exceed 5% (row mm_pump_mismatch, signoff/pending).

## run logs and the window comparators under mismatch

- Sweeps that did not converge (finding G9): with gmin stepping off, a sweep point whose source
  stepping fails goes on through ngspice's transient operating point and prints a value; at a
  corner outside the sign-off set the pump deck's log held 36 such failures and the bench read
  12.46% where a converged sweep gives 1.8% (design review).
  Fix: model/runlog.py fails a run whose log reports gmin stepping that ends failed, source
  stepping failed, the transient operating point, a timestep too small or an aborted analysis;
  model/spice.py and every post call it (tests/test_runlog.py). A dynamic gmin failure that true
  gmin then completes is ngspice's own chain, not a failure (32 of them in the oscillator bench
  at tt).
- Sign-off run at 07a05d7 (clean clone): SIGNOFF FAIL. The log check read a gmin chain that
  source stepping then completed (dynamic and true gmin failed, "Source stepping completed") as a
  failure, so the oscillator bench and the loop at ff_cold, the model bench at ff_cold and
  ff_hot, the drawn head at tt and 8 of 25 divider mismatch samples gave no figure. Cause: the
  check ended a gmin chain at "Starting source stepping" instead of at its outcome. Fix: any
  later method that completes (gmin or source stepping) mends the chain; source stepping that
  fails stays a failure (tests/test_runlog.py, test_gmin_mended_by_source_stepping_passes); no
  log of that run fails under the mended rule.
- Window comparators' mismatch bench, first ramps: a fixed 50 mV either side of 0.50 and 1.00 V
  missed the trip points in 9 of 30 samples, as the bias block's levels spread by tens of mV
  under mismatch; a vctrl that followed the live vhi and vlo instead read hysteresis 3.7 mV
  against 5.1, as it followed the comparator's own kick on its reference. Fix: each sample's
  levels from its operating point first, the ramps centred on them (bench vwin_mc).
- Mismatch, open: the trip points sit up to 70.1 mV from the plan's 1.00 and 0.50 V (vhi sigma
  44.7 mV): the bias block's levels move together with its core, while the comparators alone
  stay within 12.2 mV (row mm_vwin_offset, signoff/pending).
- Model against transistors: in the clean-clone sign-off run at d609690 the loop's step settled
  faster than the model at all five corners (k 1.11 to 1.26, model_match 26.15% at ss_hot).
  Cause: the PFD and pump deliver up to twice their DC current's charge a picosecond near zero
  offset (65.3 uA against 34.06 at ss_hot, 1.48 to 1.58 times at tt): the output cut's NAND falls
  later when both flip-flops rise together, and short pulses end before the switch's source node
  recovers. Fix: the model pumps the measured charge curve (3.22% at ss_hot, 3.37% at tt); the
  model bench judges bandwidth at the gain at lock, which misses 3 MHz with the present pump
  table (row bandwidth, signoff/pending); doc/attempts/model_match.md.
- Oscillator deck at reltol 1e-3 (a quarter less time, periods within 40 ppm at tt): in the
  clean-clone sign-off run at 4ca27e1 band 3 at ss_hot aborted (timestep too small at a control
  step), so the oscillator bench gave no figure there. Fix: the deck back at the configuration's
  1e-4 (5e-4 passed bands 0 to 3 at ss_hot but saved only 9%). The head deck keeps 1e-3: the
  same head_margin at all five corners in that run.
- CI time: the clean-clone CI at c19d184 took 37.3 minutes on 8 cores against the aim of 30
  and the bound of 35 (33.9 at 4ca27e1 with the oscillator deck at reltol 1e-3, where one corner
  aborted). The sign-off is throughput-bound: the machine stays full until the mismatch samples
  and the faults at its end. Fix: the loop filter's figures in a bench of their own (one AC run),
  so the C2 fault reruns seconds instead of the blocks bench (faults 44 s in all instead of 2.2
  minutes); the PFD and pump's charge curve in one transient, one offset a cycle (loop bench 11
  offsets in 252 ns instead of 11 runs of 42.5 ns; model bench likewise); the tests beside the
  sign-off; the head deck at reltol 1e-3. Clean-clone CI at 8c738f1: 33.1 minutes. The largest
  shares stay the loop bench, the model bench (band tunes, start-up, tt's noise decks) and the
  oscillator bench.
- Loop start at other divide ratios (G20): trial decks of the loop bench's DC start as at
  c19d184 (its settle deck's .ic lines, the operating point and 3 ns, reference low) found no
  operating point at ff_cold with N = 17 and 19 (dynamic and true gmin and source stepping all
  failed; ngspice's default transient fallback ran 9 core-minutes without ending), and every other
  (corner, N) needed true gmin or source stepping. Cause: with the clock standing at DC no device
  sets the TSPC cells' dynamic nodes (qa and qbb with the clock low, xa and ya with it high);
  at the ff corners the oscillator's AC-coupled restorer held the divider's clock mid-rail, so
  cell 1 was half clocked and its leakage-set qa clocked cell 2; the p bits change which loops
  close, hence the N. The bias core's self-biased OTA and the band capacitors' bottom plates
  made the gmin steps fail at every N. Fix: the DC start holds the divider's clock low (the
  restorer's nodes at 0), every cell's QA = QB = 0, the 15 band plates at 0 V and the bias
  core's OTA output where the block settles alone from a supply ramp (a short deck a corner),
  with a 10 ps transient fallback so that a start with no DC point fails at once; bench
  loop_start runs N = 16 to 20 at every corner (design runs at 25a4576: operating point by
  dynamic gmin at all 25, first 3 ns reached).

