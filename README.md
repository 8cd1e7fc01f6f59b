# HEMRX

HEMRX is a burst-mode optical receiver front end on IHP SG13G2 at 1.2 V. It turns a photodiode's
current into a limited differential output for the CDR: a clean 1.25 Gb/s eye from 10 uA
peak-to-peak, and a wake-up fast enough for the link to sleep between bursts. Every block is a
hand-written ngspice subcircuit on the kit's sg13_lv MOS, rsil and cap_cmim.

```
          vdd
           |
         [PD 150 fF]
           |
  iin -----+--[ tia ]-- vtia --+--[ limiter1 ]==[ limiter2 ]==[ buffer ]==+==> outp, outn
                               |        ^ vref                            |    (100 fF each)
                               +--------+--[ offset_loop ]<===============+
  en -----> [ bias ] --> a reference current to tia, limiter1, limiter2 and offset_loop,
                         and enb to every block
  q1 q0 --> limiter1, limiter2 (Q setting)
```

The TIA is a shunt-feedback stage with an NMOS common-source core and a 2.9 kOhm rsil feedback
resistor, split in two with a small cap_cmim at its midpoint that lifts the closed-loop response
near its edge. The two limiting stages have PMOS active-inductor loads. A shift servo sets each
load's gate below its output from a sensed copy of the load's Vsg, so the load stays saturated,
and the Q setting is a string of triode PMOS units that carries no DC current. A drop servo drives
the PMOS bleeds so that the mean output sits 0.21 of vdd below vdd. limiter1 is pseudo-differential
with grounded sources at the TIA's current density, and limiter2 has a tail of 1.6 mA at tt. The CML buffer
takes its tail from a Vgs over an rsil with a replica of the pair's source, so its gain rises where
rsil is low and holds over supply. The offset loop senses the buffer outputs through an rsil and
cap_cmim low-pass and integrates their difference onto vref, limiter1's reference gate. On enable
it presets vref to vtia, runs a timed fast phase at a raised Gm, and then settles at its normal
time constant. The bias block is a self-biased core with a start-up branch and power-down. In
power-down every block parks its wide devices' inputs, so the stacks under them are off.

limiter1 and limiter2 are drawn in Magic from Tcl scripts in `layout/` (common-centroid input pair,
interdigitated loads and bleeds, the Q strings of both sides in one array with end dummies, tap
rings), and every receiver bench runs on their extracted netlists (capacitance only). The other
blocks are simulated from their schematics with junction areas and estimated wire loads.

| Drawn cell | Size | Area |
|---|---|---|
| limiter1 | 333.8 x 68.1 um | 22,742 um2 |
| limiter2 | 318.0 x 65.8 um | 20,942 um2 |

![limiter1](doc/limiter1_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 to 100 C |
| iin | input | photodiode anode |
| en | input | 1 receives, 0 is power-down. Raise en only after vdd has settled. The offset loop's preset and fast phase are timed from the rising edge of en, so with en held high through a slow supply ramp the output offset stays far outside 5 mV for microseconds after the supply settles at the slow corners. |
| q1, q0 | input | Q setting 0 to 3 (2 q1 + q0), default 2 |
| outp, outn | output | CML data to the CDR, 100 fF per side; light is outp high |

## Results

Every receiver figure below comes from the receiver benches with limiter1 and limiter2 extracted
from their layouts (capacitance only) and the other blocks on their schematics. The ac and burst
figures are from the CI run of this tree (`bash .ci/run` on a clean clone, 2052 s on 8 cores), the
noise figures from an earlier `signoff run` before limiter1's layout was compacted, and the others
from `signoff sim signoff/hemrx.toml BENCH` at the five corners of this tree (run rows3).

| Figure | tt | Limit | Worst of the five corners |
|---|---|---|---|
| Bandwidth, photodiode to buffer output | 1.06 GHz | at least 1.0 GHz | 0.81 GHz at ss_hot, missed |
| Mid-band transimpedance, differential | 38.7 kOhm | | 25.6 kOhm at ff_hot, 51.3 kOhm at ss_cold |
| Vertical eye, PRBS7 at 1.25 Gb/s | 332 mV | at least 200 mV | 220 mV at ff_hot |
| Vertical eye, fast devices at 1.08 V | | at least 200 mV | 103.7 mV at ff, 1.08 V, 0 C (166.9 mV at 100 C), missed |
| Horizontal eye | 0.95 UI | at least 0.6 UI | 0.91 UI at ss_hot |
| Bit errors after wake-up | 0 | 0 | 0 |
| Wake-up, enable to a settled eye | 423 ns | at most 500 ns | never within 5 mV at ss_cold (-6.8 mV), missed |
| Input-referred noise, 1 kHz to 1 GHz | 0.14 uA | at most 0.3 uA | 0.16 uA at ff_hot |
| Supply power | 8.9 mW | at most 15 mW | |
| Power-down current | | at most 5 uA at ff_hot | 2.24 uA at ff_hot |
| Offset loop time constant | 67 ns | 53 to 88 ns | 45 ns at ff_cold and 129 ns at ss_hot, missed |
| Offset loop phase margin, normal and fast phase | 87 and 85 deg | at least 60 deg | 82.8 deg at ff_cold |
| Offset loop peaking over the open chain | 0.51 and 0.84 dB | at most 1 dB | 0.94 dB at ff_cold |
| TIA phase margin | 57 deg | at least 45 deg | 56.9 deg at ff_cold |
| Ringing at Q setting 3 | 5.1% | at most 10% | 9.3% at ff_hot |
| Bias start-up, from enable and from a supply ramp | 39 and 39 ns | at most 100 ns | 63 ns at ss_cold |
| Largest limiter load drop | 248 mV | at most 250 mV at ss_cold | 230 mV at ss_cold |
| Smallest limiter load drop | 248 mV | at least 100 mV | 225 mV at ss_hot |
| Load Vsd - Vdsat, limiter1 and limiter2 | 74 and 75 mV | at least 30 mV | 35 mV at ff_hot |
| Q range, setting 3 less setting 0 | 0.22 and 0.18 dB | at least 1 dB at tt | missed |

The row for fast devices at 1.08 V runs the burst bench at ff_hot and ff_cold with the supply at
1.08 V, in the same CI run. The design notes give its cause and the attempts on it.

Each drawn stage alone (`signoff/limiters.toml`) passes DRC and LVS, and its largest load drop at
ss_cold is 230 mV (limiter1) and 229 mV (limiter2) against 250 mV. The wake-up with mismatch, the
wake-up with a three-sigma integrator offset, limiter2's tail saturation and a limit cycle of
limiter2's drop servo while it is held switched are missed too. Every missed figure is listed
with its reason in `signoff/pending`, which CI prints after every run. The offset loop's time
constant is not trimmed.

The plots `doc/ac_tt.png`, `doc/eye_tt.png` and `doc/wake_tt.png` come from `make plots` on an
earlier tree, with the first cut of the offset loop and the limiters on their schematics, and are
not redrawn yet. The layout pictures are drawn by `make layout_plots` from this tree.

![Eye at tt](doc/eye_tt.png)

## Running it

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (OSDI models built), Magic
8.3 with the kit's magicrc, Tcl 8.6, GNU make and `signoff`, the sign-off command that runs and
judges every bench, DRC, LVS and extraction. `.ci/run` installs the Debian packages that are
missing and stops if ngspice, Magic, signoff or the kit is absent.

The receiver at tt, printing its eye and wake-up time:

    make burst

The tests that CI runs (the measurement scripts' tests, the layouts built from their scripts into
`build/layout`, `signoff run` on `signoff/limiters.toml` and `signoff/hemrx.toml`, then the pending
list):

    make test

`signoff` is a tool that this project needs, and its last line is its verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Outside CI, `make corners` runs the ac bench at the five corners, `make crossings` runs each block's
bench at the eight crossing corners (doc/corners.rst), `make plots` redraws the plots in `doc/`, and
`make layout_plots` draws each layout as a PNG (it needs gnuplot).

## Files

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file, and the top cell hemrx.spice that wires them |
| layout/ | Magic Tcl scripts for limiter1 and limiter2 |
| bench/ | ngspice decks, one per receiver bench and one per block, and the crossing configuration |
| scripts/ | PRBS7 source generator, burst eye measurement, plots, layout pictures |
| signoff/ | configurations, the locked specification tables, the pending list |
| tests/ | script tests, their cases, and the planted faults |
| doc/ | design review, design notes, crossing corners, plots |
