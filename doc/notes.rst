Design notes
============

Each entry is a failure met while bringing up the receiver, first at the typical corner and then
over the corners, with its cause and the fix that went in. Figures are schematic, from ``signoff sim`` runs of the
named bench, at tt unless a corner is named. Figures from scratch decks that are not kept in the
project say so.

TIA
---

- Bandwidth was 1.33 GHz (tia bench) with only the mirror's own gate capacitance on the load gate.
  The load PMOS's Cgd couples vtia into that gate and cuts the loop gain near 1 GHz. A 2 pF cap_cmim
  from the load gate to vdd fixed it (1.71 GHz with 18 fingers).
- With an 18-finger gain device the bandwidth stopped at 1.71 GHz. Rf times Cgd (3.5 kOhm x 15 fF)
  dominated the first time constant. We went to 12 fingers (Cgd 10.4 fF), which gives 1.84 GHz (tia
  bench). limiter1's pair followed to 4 fingers a side to keep the current density.
- A double injection at the gain device's gate gave a wrong loop gain, because Cgd bridges the
  break. The TIA's phase margin is taken from the closed-loop damping instead, which on a linear
  model of the stage reads 5 to 15 degrees below the gain device's return ratio.
- A 4 x 4 um cap_cmim at the midpoint of Rf (24 fF) gave 9.7% ringing at ff_hot (stability
  bench) and no more chain bandwidth than 2 x 2 um. It is 2 x 2 um (6 fF), which leaves the ringing
  budget to the limiters.
- The TIA alone reaches 1.29 GHz at ss_hot (tia bench at the five corners, with the 5 uA mean and
  limiter1 as its load), just under the 1.3 GHz aimed at. A 2.5 x 2.5 um midpoint capacitor gave
  1.30 GHz there with 0.94 dB of peaking at ff_cold (tia bench at ss_hot and ff_cold, not kept), too
  little to matter to the chain, so the capacitor stays at 2 x 2 um.

Bias
----

- The core gave 45 uA with a 3.5 kOhm resistor (bias bench). It runs in moderate inversion, where
  the current goes as 1/R squared rather than ln(K)/R. The resistor is 6.4 kOhm for 20 uA.

Limiters
--------

- A long bleed (L = 0.3 um, 70 to 80 um wide) added about 40 fF to each output and cut the bandwidth
  to between 1.4 and 2.9 GHz (limiter benches). The bleed is now 36 um at L = 0.13 um.
- limiter2's tail gave 0.91 mA (limiter2 bench) at 0.26 V across it, from channel-length modulation.
  It has 110 fingers in place of 100.
- In the first cut a PMOS bleed at 0.24 V Vsd had a current over gds of only about 0.8 V, so the stage
  gain stayed near 3 and the bleed's drain capacitance held the bandwidth near 3 GHz. The active
  inductor was a small part of the load conductance, and the Q setting moved the peaking by less
  than 0.1 dB (limiter benches: gain 2.8 and 3.2, bandwidth 3.1 to 3.3 GHz). A rework that switched
  capacitance at node g in place of Rq gave 0.7 dB of range (limiter benches on a scratch copy, not
  kept) but left feedback-resistance Q control, which the specification names, so it was not taken.

Over the corners, three attempts were made on the limiter loads to meet the saturation margin, the
drop and a Q range of 1 dB at tt together. Each is kept here with its figures.

- Attempt 1 (replica-set drop and shift, a Q string that carries no DC): the Q setting moved the
  peaking by about 2 dB at tt (limiter benches), but the ringing at Q setting 3 read 59 to 115% over
  the five corners (stability bench). The peaking that gave the range was far more than the chain
  can take.
- Attempt 2 (no replicas, a drop servo on the outputs and a shift servo on the load gates): ringing
  5.9% at tt and 18% at ff_hot (stability bench), and no Q range left (limiter benches).
- Attempt 3, the one in the tree (the drop target from a vdd divider at 0.21 of vdd, a Q string of
  triode PMOS units with a 12 kOhm rsil clamp, limiter2 on a 16 um pair at 1.8 mA): ringing 2 to 5%
  at the five corners, drop 227 to 268 mV, load saturated by 35 to 89 mV (limiter benches at the five
  corners), but a Q range of 0.05 dB for limiter1 and 0.03 dB for limiter2 at tt. The rows
  limiter1_q_range and limiter2_q_range stay on the pending list. With 0.55 to 0.65 mA a side through
  PMOS inside 0.22 V, the bleed is wide and in triode and holds most of the output conductance, so
  the load's inductive part is small. In these three attempts a Q range that shows in the peaking
  came only with ringing over the 10% row.
- At the crossing ff_low_hot the load's margin is 2.6 mV in limiter1 and 6.5 mV in limiter2
  (crossing run 1 in the crossing corners document), against 30 mV. Fast PMOS at 100 C need the
  least Vsg, and the drop target, a fixed fraction of a low supply, leaves the least Vsd. It is on
  the pending list.

Buffer
------

- Gain was 1.35 (buffer bench) with a 32 um pair, because velocity saturation holds gm/I near 9 per
  volt. The pair is 48 um with 265 Ohm loads (gain 1.59, buffer bench).
- The outputs differed by 7 mV (buffer bench) from unequal load lengths (74 and 70 um). Both are 74
  um.
- The first rework of the buffer (30 um pair) took its tail from an rsil to vdd, so the tail
  current and the gain followed the supply, which a review of the change showed. The tail now
  copies a Vgs over an rsil, with a replica of the pair's source, so the gain rises where rsil is
  low and holds within a few percent over supply (buffer bench in crossing run 1: gain 1.71 to 2.19,
  incremental gain 0.79 to 0.82 of the small-signal figure at the data levels).

Offset loop
-----------

- The weak-inversion pair sat in triode at the 1.05 V input common mode with its drains held low. A
  PMOS cascode fold, its gate set by a diode at the reference's current density, fixed it.
- The integrator's offset moved 12 mV per volt of vref (offset_loop bench), because halo NMOS legs
  have a low output resistance even at L = 8 um. NMOS cascodes on the pull and copy legs fixed it.
- Start-up took 300 ns (offset_loop bench) because the pair started in triode and the fold had to
  charge its channel. The pair drains are now held at vdd in power-down.
- Power-down drew 29 uA (offset_loop bench) where the cascode-gate pull-up fought its diode. A
  switch now opens the diode in power-down.
- pbias took about 500 ns to settle (offset_loop bench), since large fold gates hung on a 5 uA
  diode. A short 20 uA PMOS diode and small boost legs fixed it.
- Switching output legs for the fast phase left almost no phase margin, because the mirror poles
  (about 8 MHz) sat at the fast crossover (offset_loop bench). The fast phase now raises the tail
  and fold currents tenfold, which moves the mirror poles with it.
- The end of the boost kicked vref by 2 to 3 mV (offset_loop bench), because the push path has one
  more mirror pole than the pull path. The outputs park on vtia for about 45 ns after the boost.
- The preset switches were kilohm-scale at 0.68 V, where both halves have little overdrive, so vref
  trailed vtia by 17 mV when the strong part ended (offset_loop bench). Both switches are four times
  wider.
- In the receiver the chain's DC gain from vref to the output is about 11, half of the estimate, so
  tau came out at 157 ns (ac bench). The pull and push legs went to two units each and C_int to 8.7
  pF, for 81.6 ns.
- The loop's phase margin was then 60.7 degrees in the normal phase and 39 degrees in the fast phase
  (stability bench), because the mirror poles near 11 MHz sit close to the fast phase's crossover. A
  1.75 kOhm rsil in series with C_int puts a zero near 11 MHz, which gives 73 and 67 degrees. The
  preset switches drive the capacitor's own node, so the zero resistor stays out of the preset RC,
  which otherwise left 26 mV of data ripple on vref.
- At ff_cold the Gm fell to 2.6 uS (offset_loop bench at ff_cold). The fold cascode's gate was
  referred to ground while the pair's source follows the sense common mode up with vdd, so the pair
  had 13 mV across it. The cascode's gate now hangs from vdd on a long PMOS diode, and the pair
  keeps 0.21 V there.
- In the first cut the fast phase's Gm was 3.4 times the normal one (offset_loop bench), not four.
  The long PMOS diode that set the cascode gate squeezed the boosted fold sources.
- In the first cut, when the fast phase's current boost ended, the integrator's mirrors settle to a tenth
  of their current and pulled the output offset from about -7 mV back to -19 mV over 45 ns at tt. The
  park on vtia only delayed it (burst bench at tt on a scratch copy without the park, not kept). The
  second cut's mirrors settle within 5 to 10 ns, and the boost-end step on C_int is under 0.3 mV at
  the five corners (offset_loop bench).

Over the corners the loop's first cut missed tau (47 to 128 ns), peaked the passband by 2 to 3 dB
near 10 MHz, and its pair left saturation when hot. The second cut in the tree mends the last two
and records three attempts on tau.

- The cascode gate hung from vdd on a strong-inversion PMOS diode, which drifts from the pair's Vgs
  by about 1 mV/K, so at ff_hot the pair had 46 to 76 mV across it. Two NMOS followers from the sense
  nodes now set the cascode gate, as the pair's source is set, and the pair keeps 69 to 276 mV over
  its Vdsat at the five corners in both phases (offset_loop bench and a scratch deck on the cell).
- The mirrors (L = 8 um) had poles near 8 to 11 MHz, which peaked the closed loop by 2.6 dB in the
  normal phase and 7.9 dB in the fast one at tt (stability bench). With 1 x 1 um mirror units the
  Gm path's pole sits 8.6 to 17 times above the normal crossover and 6.1 to 12 times above the fast
  one, and a 600 Ohm rsil in series with C_int cancels the sense pole. The peaking is 0.38 to 0.60 dB
  in the normal phase and 0.61 to 0.94 dB in the fast one, and the phase margin 82.7 degrees or more
  (stability bench at the five corners).
- The small mirrors raised the integrator's input-referred random offset sigma from 1.19 to 6.5 mV
  (40 mismatch seeds of the cell at tt on a scratch deck, not kept). Mirrors at 2 um gave 3.3 mV but
  1.29 dB of fast-phase peaking at tt and 1.50 dB at ff_cold. The auto-zero of the design review's
  case R20 is not built, so wake_mismatch stays pending.
- A boost to 4.3 times the normal Gm in the fast phase gave 2.3 to 2.6 dB of peaking without the
  zero and 1.1 to 1.3 dB with it (stability bench), so the boost is 2.6 to 2.8 times.
- A sense shunt of 7 x 7 um lifted the sense pole but moved the settled offset at tt to -6.2 mV
  (burst bench), so the shunt stays at 11 x 11 um.

Three attempts on tau over the five corners, untrimmed (ac bench, the last two on a scratch copy):

- Attempt 1, the tail mirrored from the bias block's flat current: 66.8, 73.5, 128.8, 45.0 and 85.4
  ns at tt, ss_cold, ss_hot, ff_cold and ff_hot, a spread of 2.86.
- Attempt 2, three reference units less a Vgs over a 57 kOhm rsil, fed to the tail through a PMOS
  mirror: 49.3, 78.8, 88.4, 32.0 and 51.5 ns, a spread of 2.77.
- Attempt 3, as attempt 2 with a PMOS Vsg over rsil: 63.9, 79.1, 107.2, 41.4 and 63.5 ns, a spread of
  2.59.

The limit of 53 to 88 ns needs a spread under 1.66. With this chain, 70 ns at every corner needs a
tail current of 0.85, 1.52, 0.87 and 1.69 times that at tt at ss_cold, ss_hot, ff_cold and ff_hot:
flat over process and rising about 1.85 times from 0 to 100 C, since the chain's gain falls by about
32% over that range. Subtracting a falling current flattens the temperature slope but widens the
process spread, because every current made from these devices is larger at ff. The tree keeps
attempt 1, centred for wake-up, and loop_tau stays on the pending list. The answer that remains is
a tau trim of a few bits on the tail, set once per part, which is not built.

Chain bandwidth
---------------

The bandwidth row is missed at the slow corners. The steps taken on it, with the chain's figures
from the ac bench:

- First cut: 0.81 GHz at ss_hot and 1.02 GHz at ss_cold on the schematic, with the offset loop's
  bump lifting the reference.
- A capacitor at the midpoint of Rf, the buffer's pair halved to 30 um with its tail from an rsil
  reference, limiter2 on a 16 um pair, and the loop's peaking taken under 1 dB: 0.88 GHz at ss_hot
  and 0.95 GHz at ss_cold on the schematic limiters (1.17 GHz at tt).
- Both limiters drawn: 0.81 GHz at ss_hot and 0.83 GHz at ss_cold (1.06 GHz at tt, CI run), with 18
  to 24 fF of extracted capacitance on each stage's outputs against 5 fF estimated.

At ss_hot the TIA alone gives 1.29 GHz and each drawn limiter 1.6 GHz, and limiter2's tail is out
of saturation at ss. A smaller Rf buys bandwidth there only by losing the eye at ff_cold (236 mV
now), where the chain's Zt is lowest, so the row stays pending.

Vertical eye at 1.08 V
----------------------

With fast devices at 1.08 V the eye misses its 200 mV row. With the limiters extracted the burst
bench reads 166.9 mV at ff, 1.08 V, 100 C and 103.7 mV at 0 C (row eye_height_fast_low_supply, CI
run). At 0 C the loop settles fast enough that wake-up reads 51 ns, the first bit that the eye
measurement's centred 127-bit offset window defines, so the eye takes in bits that are still
settling. The last 127 bits of that run open about 193 mV. On the schematic limiters the bench
reads 166.2 mV at 100 C and 183.7 mV at 0 C. The same devices at 1.32 V give 220 and
236 mV (CI run). The chain does not limit at 10 uA peak-to-peak where its gain is lowest, so the
eye follows its transimpedance, 19.4 kOhm at ff, 1.08 V, 100 C against 25.6 kOhm at ff_hot (ac
bench).

Every stage loses gain at the low supply (limiter and buffer benches at ff_hot with vdd at 1.08 and
1.32 V, limiters extracted). limiter1 gives 1.96 against 2.12 at setting 2, limiter2 2.13 against
2.32, and the buffer 1.71 against 1.84. The drop target is 0.21 of vdd, so the bleed's Vsd falls
with the supply while its current falls less, and the loads keep only 2.6 mV (limiter1) and 6.5 mV
(limiter2) of saturation margin at ff, 1.08 V, 100 C (crossing run 1). The buffer's supply current
falls from 2.38 to 2.05 mA.

The drop sets the chain's gain, and it is held from both sides. With the target set by an ideal
source on a scratch copy (ac and stability benches, schematic), Zt at ff, 1.08 V, 100 C reads 18.8,
25.1 and 30.5 kOhm for targets 0.22, 0.25 and 0.28 V below vdd. The ringing at Q setting 3 rises
with the drop, about 2% per 10 mV at ss_hot (5.3% at 228 mV, 7.7% at 241 mV, 11.4% at 260 mV), and
the extracted stages add 2.4% at ss_hot and 2.9% at ff_hot (7.75% and 9.26% on the stability bench
against the schematic's 5.3% and 6.3%). So the drop can rise by about 10 mV at ss_hot and by
nothing at ff_hot. The locked 250 mV caps it at ss_cold, limiter2's tail keeps 30 mV at tt only up
to about 265 mV, and the offset loop peaks by 0.94 dB at ff_cold against 1 dB, which more gain at
ff_cold would exceed. The eye at ff, 1.08 V needs a drop of about 240 mV against 219 mV now.

Three attempts, on scratch copies that are not kept:

- Attempt 1, the target set by a bias current through rsil (two units of the stage's 20 uA
  reference into 5.6 kOhm from vdd), so that the drop no longer follows the supply: Zt 33.7 kOhm at
  ff, 1.08 V, 100 C and 26.5 kOhm at 0 C (ac bench, schematic). The current through rsil rises
  about 26% from 0 to 100 C, so the drop reached 336 mV at ff_hot and 268 mV at ss_hot, and the
  ringing 17.2% and 12.4% (stability bench, schematic).
- Attempt 2, the target from a divider at 0.18 of vdd with 20 uA of the stage's reference drawn
  from its tap (2.5 kOhm seen there), and the TIA's midpoint capacitor removed for ringing margin:
  eye 222.3 mV at ff, 1.08 V, 100 C and 225.9 mV at 0 C (burst bench, schematic limiters). The
  ringing read 10.4% at ff_hot and 8.8% at ss_hot on the schematic, about 13% and 11% once
  extracted, the loop peaked by 1.07 dB at ff_cold and limiter2's tail kept 28.8 mV at tt, so
  four rows that hold now would be lost.
- Attempt 3, the buffer's reference loop with its NMOS at L = 2 um to cut its supply coefficient:
  buffer gain 1.74 against 1.71 at ff_hot, 1.08 V (buffer bench), with start-up stretched from 15
  to 22 ns.

A drop made of a vdd fraction and a bias current through rsil moves with supply and temperature
together from ss_hot to ff_hot, so at ff, 1.08 V it can rise above the drop at ss_hot only through
the current's process spread (about 12%), which brings the current's 26% rise over temperature with
it and lowers the drop at ff, 1.08 V, 0 C. An ideal target on a scratch copy, flat over process and
temperature at 240 mV below vdd at 1.08 V and rising 0.1 V per volt of supply, gives 23.0 kOhm at
ff, 1.08 V, 100 C, an eye of about 198 mV at the chain's 8.6 mV per kOhm, and 23.7 kOhm at ff_hot
against 25.6 kOhm now, while ss_cold rings 8.2% on the schematic (ac and stability benches). At
equal drop the chain's gain is 2.2 times higher at ss than at ff (52.0 kOhm at ss_hot against 23.0
kOhm at ff_hot, both at 1.08 V with the same target), from rsil in the TIA's Rf and the lower stage
currents at ss. The ringing at the slow corners and the eye at the fast ones leave the drop no
window, so the tree keeps the 0.21 of vdd divider and the row stays on the pending list with 103.7
mV at 0 C and 166.9 mV at 100 C. Meeting it needs the chain's process spread narrowed.

Layout
------

Both limiters are drawn from Magic Tcl scripts and extracted with capacitance only. The failures
met while drawing them:

- The half-unit Q switches were 0.375 um wide. The kit's generator centres a device on the 5 nm
  grid and drew 0.38 um, 1.3% off, which LVS refuses. The netlists now have 0.38 um.
- A rebuild read the previous run's limiter2.mag, so every device was placed twice and shorted. The
  script deletes that file before it draws.
- The generator's own cells broke DRC in places: pSD spacing at a gate end with no contact, Metal2
  spacing from its gate via on narrow single fingers and on multi-finger devices at L = 0.5 um. The
  scripts draw those contacts and vias themselves.
- A Metal4 shield under limiter2's bypass capacitors moved the plate's capacitance from gate_p to
  shift_p but added about 15 fF there and cost bandwidth, so it was taken out.
- The first drawings had straight rsil bars up to 214 um long, and limiter2 covered 83,517 um2. Each
  string is now folded into bars of about 35.5 um at one height, and limiter2 covers 20,942 um2
  with its fast nodes as light as before. By the model each extra bar end adds 9 Ohm, about 3% on
  a clamp string and under 2% on a level string.
- The extracted outputs carry 18 to 24 fF against the 5 fF that the schematics estimated, most of it
  the contact metal between fingers, and the load gates 19 to 25 fF against 3 fF, mostly the
  bypass capacitor's bottom plate, which the netlist puts on gate_p. Each stage lost 4 to 10% of
  its bandwidth to them (limiter benches at tt and ss_hot, schematic with wire loads against
  extracted).

Benches
-------

- ``.noise`` saved nothing when the deck had a ``.save`` list without the noise vectors. The noise
  bench has no ``.save``.
- ``meas`` in a control block does not take ``par()``. The headroom bench builds each difference
  with ``let`` first.
- ``tran`` in a control block does not evaluate braces, so the burst bench names its stop time.
- On the extracted limiters a 760 ns burst run took 14 to 18 minutes with the default solver, 6 to 14
  times the schematic's, and two runs passed the bench's 20-minute limit (``signoff run`` on this
  tree, killed). Magic's netlist holds one MOS a finger and about 900 coupling capacitors a stage.
  Merging the fingers did not help (a 250 ns run at tt took 10 minutes either way). KLU factors that
  matrix about five times faster, so every transient bench now sets ``.option klu`` (burst at tt in
  about 6 minutes, eye and wake-up within 1% of the default solver's). The noise bench keeps the
  default, since KLU breaks ``.noise``.
- The drawn-stage configuration failed its load-drop rows with the figure met, because the limiter
  benches held the bias cell and the buffer, which have no layout. Those two are now included by
  the benches as surroundings, and the configuration lists the limiters only.
