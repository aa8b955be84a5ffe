# Design failures met, with cause and fix

One short note for each failure met while designing, newest blocks last. Figures name the bench and
corner where they were seen.

## bias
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

## vwin
- Hysteresis came out 14 and 38 mV: a narrow PMOS carried three times its drawn current ratio,
  and the bench ramp was too fast. Fix: a 1/25 switched current and a 4 mV/us ramp; 4.5 to 7.5 mV.

## vco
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

## divider (div_head, div_tail, replica, ldo, lvlup)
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

## refbuf, pfd, cp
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

## loop bench (model/jolt.py)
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

## benches
- A .meas that refers to another measure (at=, from= set by a measure) is refused in ngspice's hsa
  compatibility mode. Fix: find ... when ... and fixed numeric windows.
- .meas in an .op analysis is not supported by ngspice 45. Fix: a short .tran and find ... at=.
- In batch mode a deck with a .control section runs no analysis until `run` is called in it.
