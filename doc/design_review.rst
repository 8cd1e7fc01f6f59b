Design review
=============

The plan was reviewed before design work by reviewers with no part in it, who had the requirements
and the plan only. They worked concrete cases by hand and reported faults that they could show. A
second reading of the revised plan added the last two cases. The table keeps each case, the fix and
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
     - Once limiter1 and limiter2 are drawn they get their layout keys in signoff/hemrx.toml, so the
       ac bench and the bandwidth rows (1.0 GHz, stretch 1.3 GHz) run on the extracted limiters at
       every corner. Not built yet.
     - pending list (layout of both limiters).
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
