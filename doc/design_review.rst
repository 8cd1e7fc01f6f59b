Design review
=============

The plan was reviewed before design work by reviewers with no part in it, who had the requirements
and the plan only. They worked concrete cases by hand and reported faults that they could show. A
second reading of the revised plan added the cases S1 and S2. A device-level reading of the
netlists, runs at the crossing corners and scratch studies gave R8 to R20. The rework of the
limiters, the buffer and the TIA was then read by a reviewer with no part in it, who had the
specification and the change only and worked cases A1 to A8 on scratch decks. The second cut of the
offset loop was read the same way (cases L1 and on). The table keeps each case, the fix and
the run that covers it. Where a run is not built yet, the case is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Level-shift current drawn from the output through long rsil strings loaded each limiter output
       with 110 to 300 fF, starved the load, gave 11 to 23 dB of peaking and left no floor on the drop
       (0.07 V at ff_hot).
     - high
     - NMOS follower senses the output and drives the load gate through Rq, Rq is a few hundred
       squares with switches at its low end, and a PMOS bleed carries most of the pair current.
     - headroom bench at every Q setting (row load_drop at ss_cold, project row load_drop_min at
       every corner), ac and stability benches, limiter benches for the stage gain.
   * - R2
     - A two-pole TIA with Rf = 7 kOhm reaches at most 0.71 GHz at tt and 0.51 GHz at ss_hot.
     - high
     - Rf near 3.5 kOhm, open-loop gain near 8, Cgd near 10 fF. The limiters carry the chain's gain.
     - ac bench with the 5 uA mean at every corner, tia bench (Zt and bandwidth).
   * - R3
     - A matched integrator pair hung on the buffer outputs cut the chain's bandwidth, and the full
       data swing on the Gm stretched tau while data is present.
     - high
     - 5 kOhm rsil per side with a cap_cmim shunt between the buffer and the Gm, about 19 fF seen by
       the buffer.
     - ac bench (bandwidth with the sense network), burst bench (settling with data), stability bench
       in both loop phases.
   * - R4
     - Preset from the instantaneous vtia, the chain's own offset and the integrator's offset left
       about 300 mV at the output, and wake-up took 480 to 538 ns at ss_hot.
     - high
     - Preset ends on a weak switch, a timed fast phase at four times the Gm follows, and mismatch is
       also drawn at ss_hot.
     - rows wake_mismatch and eye_height_mismatch, 8 samples at tt and ss_hot.
   * - R5
     - A 127-bit window that looks ahead reads an offset decaying with 88 ns at 0.59 of its start
       value, so wake-up reads about 46 ns early.
     - medium
     - The window is centred on the bit it describes.
     - tests of scripts/eye.tcl with an exponential offset, which must wake within one bit of the
       centred crossing.
   * - R6
     - ngspice's input noise divides by the falling gain below the loop's corner, so the integrator's
       share grows as the start frequency falls (0.44 uA from 100 Hz).
     - medium
     - Output noise from 1 kHz to 1 GHz over the mid-band transimpedance.
     - noise bench, with project row noise_resistors showing that a lone rsil makes its thermal noise.
   * - R7
     - The CPU budget counted 80 transistors where the blocks need about 105, and left out the planted
       faults.
     - medium
     - 180 core-minutes budget, the burst run kept short, faults aimed at short benches.
     - CI log with the time of each bench.
   * - S1
     - The bandwidth rows are specified with the limiting stages extracted, but the plan names no
       full-chain bench on the extracted limiters. A chain at 1.05 GHz on the schematic could lose
       10% to layout capacitance and still pass every check.
     - high
     - Both limiters are drawn, and their layout keys in signoff/hemrx.toml put the extracted
       stages under every receiver bench at every corner. The chain reads 0.81 GHz at ss_hot
       there, so the row is pending.
     - ac bench (rows bandwidth and bandwidth_stretch) on the extracted limiters in CI.
   * - S2
     - The settled-offset budget does not add up. Three sigma of the integrator (2.4 mV) plus PRBS7's
       imbalance (2.4 mV at the smallest swing) leaves 0.2 mV of the 5 mV, and data in the limiting
       chain roughly halves the loop gain, which pushes wake-up past 500 ns. Eight samples rarely
       hold a three-sigma integrator.
     - high
     - Still open. The budget part holds in ``signoff run`` (burst bench): the settled offset at tt
       is -3.6 mV with no mismatch, about -2.6 mV of it from PRBS7's imbalance (0.66 V between the levels over 254), and five of the
       sixteen mismatch samples end between -5.1 and -5.9 mV. The integrator's sigma is about 1.5 mV,
       from 60 samples of a mismatch deck on the offset_loop cell that is not kept in the project.
       The loop-gain part did not show at tt, where the settling time constant with data present is
       58 ns against the small-signal 68 ns. The integrator's sigma is to be brought to 0.5 mV, the
       fast phase set on the time constant with data present, and a wake-up run with a three-sigma
       integrator offset added.
     - burst bench (settling with data, final offset), pending list.
   * - R8
     - The load PMOS sat in triode at every corner (limiter1 at tt: Vsd 0.178 V against Vdsat 0.330
       V), because the follower's Vgs plus I x Rq exceeded |Vtp|. The bleed's conductance was most of
       the output's, and the Q setting moved the peaking by under 0.1 dB.
     - high
     - The follower is gone. A servo sets the shift from the output to the load gate from a sensed
       copy of the load's Vsg, and the Q string (triode PMOS units with an rsil clamp) carries no DC
       current. The load is now saturated (35 to 89 mV of margin at the five corners). The Q range
       is still 0.05 dB at tt, against the 1 dB asked.
     - limiter benches at every corner (project rows limiter1_saturation and limiter2_saturation,
       at least 30 mV; limiter1_q_range and limiter2_q_range at tt, pending), crossing run 1.
   * - R9
     - The load drop followed the PMOS while the shift followed the NMOS, so a drop tuned to 0.25 V
       at ss_cold fell near 0.12 V at ff_hot, and limiter2 read 284 to 324 mV at the slow-PMOS
       crossings.
     - high
     - A drop servo drives the bleed gates so that the mean of the outputs sits at a fixed 0.21 of
       vdd below vdd, from an rsil divider. The drop is 219 to 273 mV at every corner and crossing.
     - row load_drop at ss_cold, project row load_drop_min at every corner, the limiters' own rows
       in the drawn-stage configuration, headroom bench in crossing run 1.
   * - R10
     - NMOS Q switches at node g barely conducted at ss_cold (4.65 kOhm for 2/0.13 um).
     - high
     - The Q elements are PMOS units in triode between the output and the shift node, whose gates
       are the setting bits, with a 12 kOhm rsil clamp beside them for ss_cold.
     - limiter benches print the peaking at every setting at every corner, crossing run 1.
   * - R11
     - The integrator's mirror poles near its crossover lifted the passband 2 to 3 dB near 10 MHz,
       and the ac bench read its reference at 100 MHz, under the bump.
     - high
     - The ac bench's reference is the largest response. The stability bench prints the closed
       loop's peaking over the open chain in both phases, held by the project row loop_peaking.
       The integrator's mirrors are 1 x 1 um units, whose Gm path sits 8.6 to 17 times above the
       normal crossover and 6.1 to 12 times above the fast one, and a 600 Ohm rsil with C_int
       cancels the sense pole (peaking 0.38 to 0.94 dB at the five corners).
     - ac and stability benches at every corner (project row loop_peaking, at most 1 dB), and
       the offset_loop bench's Gm-path poles in both phases.
   * - R12
     - The startup row passed with a dead bias core, since its mark came from the run's own final
       current.
     - high
     - The startup bench reads the final supply current and the bias block's current against their
       typical figures at tt (project rows startup_current and startup_bias).
     - those rows, and the planted fault tests/faults/dead_startup.patch (injector gate on vss),
       which the startup_current row catches.
   * - R13
     - The ringing window started 2 ns after the step and missed the overshoot.
     - medium
     - The stability bench holds the offset loop at its own operating level for the step and
       starts the window at the step.
     - stability bench (row ringing) at every corner.
   * - R14
     - Power-down current flowed in limiter2's and the buffer's tails, under pairs whose inputs
       floated near vdd.
     - medium
     - Both limiters pull their outputs to vss in power-down and the buffer's tail reference is
       switched off.
     - powerdown bench, which prints each block's share at ff_hot (row powerdown); the blocks'
       benches at the crossings (run 1).
   * - R15
     - A chain that limits starved the offset loop, since the buffer's incremental gain fell to
       0.58 at 55 kOhm.
     - high
     - The buffer's incremental gain at its data levels is printed by its bench (0.79 to 0.82 at
       the crossings), and the chain's Zt by the ac bench at every corner. The burst bench prints
       the settling time constant with data.
     - ac bench (zt_kohm) and burst bench (settle_tau_ns) at every corner, buffer bench in
       crossing run 1.
   * - R16
     - The normal phase of the wake-up budget was too short, and the first cut's boost end stepped
       the output by about 12 mV.
     - medium
     - The second cut's mirrors settle in 5 to 10 ns and the park after the boost is that short.
       The boost-end step on C_int is -0.30 to +0.08 mV at the five corners.
     - offset_loop bench (loop_step_mv) at every corner, wake row at every corner.
   * - R17
     - The settled-offset split rested on a wrong level spacing, and a pair large enough for a 0.44
       mV sigma would pull the mirror poles under the crossover.
     - high
     - Not mended. The burst bench prints the settled offset with no mismatch at every corner
       (-4.5 mV at tt with the second cut). The auto-zero is not built, and the second cut's small
       mirrors raised the integrator's sigma to about 6.5 mV.
     - burst bench (final_offset_mv), rows wake_mismatch and wake_integrator_offset (both
       pending).
   * - R18
     - The integrator's Gm collapsed when hot, because its pair left saturation, and tau spanned 47
       to 128 ns over the five corners.
     - high
     - The pair now keeps 69 to 276 mV over its Vdsat. Tau still spans 45 to 129 ns, since the bias
       current is flat with temperature while the chain's gain falls by about 32% from 0 to 100 C,
       and every current made from the kit's devices is larger at ff. Three attempts are recorded
       in the design notes. A tau trim is not built.
     - ac bench at every corner (row loop_tau, pending), offset_loop bench (loop_pair_vds_mv).
   * - R19
     - limiter2 was benched into 25 fF where the buffer loads it with about 86 fF.
     - high
     - The limiter benches drive the real next stages (limiter1 into limiter2 and the buffer,
       limiter2 into the buffer). The buffer's pair was halved to 30 um (59 to 68 fF at the
       crossings), its tail set from a local rsil reference so that its gain rises where rsil is
       low, and the TIA has a capacitor at the midpoint of Rf.
     - limiter and buffer benches, ac bench at every corner, crossing run 1.
   * - R20
     - The settled offset is three systematic terms plus a random one that only an auto-zero at
       normal bias removes.
     - high
     - Not mended. The auto-zero, the cut of the chain's pulse-width distortion and the fixed
       differential are not built.
     - burst bench (final_offset_mv) at every corner, rows wake_mismatch and
       wake_integrator_offset, pending.
   * - A1
     - limiter2's tail leaves saturation at 1.08 V with slow NMOS (-33 mV at ss_cold, -79 mV at ss
       with bcs passives, 0 C), so it carries 1.07 to 1.38 mA against the 1.40 mA its mirror
       ratio gives, and its conductance is 2 to 6 times that at tt. The pair's Vgs at 56 uA/um
       (0.72 to 0.75 V) leaves too little of limiter1's output common mode for the tail. A 32 um
       pair is not enough and costs bandwidth.
     - high
     - Not mended. The tail needs its own headroom (a replica of the pair's source setting its
       reference, as in the buffer), which changes limiter2's drawn circuit.
     - limiter2 bench (project row limiter2_tail_saturation, at least 30 mV, pending).
   * - A2
     - The chain misses 1.0 GHz at ss with wcs passives at 100 C even on the schematic, where
       limiter1 (1.45 GHz) and the TIA (1.55 GHz, Rf near 4.06 kOhm) are slowest and the limiters
       show almost no peaking.
     - high
     - Not mended. Row bandwidth stays pending with its figures.
     - ac bench at every corner on the extracted limiters (rows bandwidth and bandwidth_stretch).
   * - A3
     - Held fully switched by a static input offset of 0.12 to 0.2 V, limiter2's drop servo breaks
       into an 80 MHz limit cycle at ss, 1.32 V, 0 C, because its weak-inversion error pair follows
       only the high output. With the offset loop working, the input offset stays within about
       45 mV, where the servo is well damped.
     - medium
     - Not mended. A true mean of the outputs (an rsil average) would fix it.
     - limiter2 bench, held at a 0.15 V offset with a 2 mV kick (project row limiter2_held_still,
       at most 5 mV peak-to-peak, pending: 21 mV at tt, none at ss_cold).
   * - A4
     - The loads' saturation margin is 13 to 19 mV at ff, 1.08 V, 100 C, and loads enter triode in
       6 to 8 of 40 mismatch samples there, though the eye still passes.
     - low
     - Not mended. The same corner is the crossing miss on the pending list.
     - crossing run 1 (limiter benches), pending list.
   * - A5
     - The TIA's midpoint capacitor puts its zero near 37 GHz, not 4 GHz, and moves the chain's
       bandwidth by 2 to 3%.
     - low
     - The comment now says so. A 2.5 x 2.5 um capacitor was tried (design notes).
     - tia bench.
   * - A6
     - The buffer's replica pair is in deep triode at fast and hot corners, 125 mV from the tail
       node, and the gain spreads by about 8%, not a few percent.
     - low
     - Comment corrected. The tail stays saturated there.
     - buffer bench in crossing run 1 (gain 1.71 to 2.19).
   * - A7
     - The injector runs in triode and does not match the sinks, so 2.5 to 11 uA flows through the Q
       string and moves the triode units' resistance with the corner.
     - low
     - Not mended. The Q range is pending in any case.
     - limiter benches (Q range at every corner).
   * - A8
     - The TIA's load PMOS is in triode at ss with bcs passives, 1.08 V, 0 C.
     - low
     - Not mended. The TIA keeps 1.84 GHz and 65 degrees there.
     - tia bench in crossing run 1.
   * - L1
     - The loop settles the buffer's output to the integrator's own input offset. With 1 x 1 um
       mirror units its sigma is 4.55 mV (60 mismatch copies of the cell at tt), 16 of 60 copies
       lie outside 5 mV, and all six seeds of the chain at ss, 1.08 V, 100 C settle 6.8 to 13.6
       mV off.
     - high
     - Not mended. Larger mirrors lower the sigma but lift the peaking over 1 dB (design notes).
       The auto-zero at normal bias is the fix and is not built.
     - burst bench with mismatch (row wake_mismatch) and with a three-sigma integrator offset (row
       wake_integrator_offset), both pending.
   * - L2
     - The fast phase takes 80% of its tail and fold current from separate boost devices, so its
       offset is another random value (sigma 6.0 mV), and two of six seeds at ss, 1.08 V, 100 C
       drifted about 10 mV after the handover, over about 120 ns.
     - medium
     - Not mended. The boost would raise the reference through the same devices instead.
     - burst bench with mismatch (row wake_mismatch, pending).
   * - L3
     - The untrimmed tau spread of 45 to 129 ns is outside 53 to 88 ns. At 45 ns PRBS7's longest
       run droops 11.7%, and at 129 ns the settling alone passes 500 ns.
     - medium
     - Not mended. Three attempts are in the design notes. A tau trim is the answer that remains.
     - ac bench at every corner (row loop_tau, pending), burst bench (wake at every corner).
   * - L4
     - The park after the boost is 3.6 to 12.6 ns over the corners and vanishes in 2 of 200
       mismatch copies at the slow corner, though without it the output moves only about 1.4 mV.
     - low
     - Not mended. The comment gives the corner range.
     - offset_loop bench (park_ns at every corner).
   * - E1
     - Eye 103.7 to 166.9 mV with fast devices at 1.08 V. The drop follows vdd, so the stages
       lose gain.
     - high
     - Not mended. More drop at 1.08 V breaks ringing at ss_hot and ff_hot.
     - burst bench, row eye_height_fast_low_supply, pending.
